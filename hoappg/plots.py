"""Datasheet curves of the chain, drawn from the runs of signoff sim."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

from matplotlib.figure import Figure
from matplotlib.ticker import EngFormatter, FuncFormatter, NullFormatter

from . import acdata, chain, trim

CORNERS = ["tt", "slow_cold", "slow_hot", "fast"]
# slow_cold and slow_hot trim to the same code and their transimpedance
# curves nearly meet, so slow_cold is dashed and drawn on top.
STYLES = {"tt": dict(color="black"), "slow_cold": dict(color="tab:blue", linestyle="--", zorder=3),
          "slow_hot": dict(color="tab:red"), "fast": dict(color="tab:green")}
SIZE_IN = (6.4, 4.0)
DPI = 100       # 640 x 400 px
NETLISTS = "Schematic TIA, ALC and references, core from its extraction, after trim, 1 uA of DC."
BODIES = "Device noise from .noise, with the thermal noise of Rf and of the xhigh_po pieces of G1, G2 and G3 added."
RUNS_SOURCE = "signoff sim runs"
SPECTRUM_HEADER = ["frequency", "total_a_rthz", "devices_a_rthz"]
TRIM_MAP_HEADER = ["corner", "code", "model_f0_khz", "transistor_f0_khz"]
# The last figure that each bench prints, so that a run cut short is caught.
LAST_FIGURE = {"trim": "gain_sign", "noise": "shares_rss_pa"}


class PlotError(RuntimeError):
    pass


def _read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from error


def run_folder(runs, bench, corner):
    """The run folder of a bench at a corner and the trimmed code that its log prints."""
    folder = runs / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder}: no run of {bench} at {corner}")
    log = _read(folder / "command.log")
    codes = re.findall(r"(?m)^\s*code\s*=\s*(\d+)\s*$", log)
    if len(codes) != 1:
        raise PlotError(f"{folder}/command.log: {len(codes)} 'code = N' lines, expected one")
    if not re.search(rf"(?m)^\s*{LAST_FIGURE[bench]}\s*=", log):
        raise PlotError(f"{folder}/command.log: no {LAST_FIGURE[bench]} line; the run did not finish")
    return folder, int(codes[0])


def read_spectrum(path):
    """[(Hz, total A/rtHz, devices A/rtHz)] of a noise_CODE_spectrum.txt."""
    lines = [(number, line.split()) for number, line in enumerate(_read(path).splitlines(), start=1)
             if line.strip() and not line.startswith("#")]
    if not lines or lines[0][1] != SPECTRUM_HEADER:
        raise PlotError(f"{path}: header is not {' '.join(SPECTRUM_HEADER)}")
    data = []
    for number, fields in lines[1:]:
        try:
            row = tuple(float(field) for field in fields)
        except ValueError as error:
            raise PlotError(f"{path}:{number}: {error}") from error
        if len(row) != 3 or not all(math.isfinite(value) and value > 0 for value in row):
            raise PlotError(f"{path}:{number}: not three positive numbers")
        data.append(row)
    points = chain.sweep_points(chain.NOISE_POINTS_PER_DECADE)
    if len(data) != points:
        raise PlotError(f"{path}: {len(data)} points, expected {points}")
    if not (math.isclose(data[0][0], chain.AC_START, rel_tol=1e-6)
            and math.isclose(data[-1][0], chain.AC_STOP, rel_tol=1e-6)):
        raise PlotError(f"{path}: sweep is not {chain.AC_START:g} to {chain.AC_STOP:g} Hz")
    return data


def read_trim_map(path):
    """{corner: [(code, model kHz, transistor kHz)]} for codes 0 to 31 at each corner."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from error
    if not rows or rows[0] != TRIM_MAP_HEADER:
        raise PlotError(f"{path}: header is not {','.join(TRIM_MAP_HEADER)}")
    points = {corner: {} for corner in CORNERS}
    for number, fields in enumerate(rows[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(TRIM_MAP_HEADER):
            raise PlotError(f"{path}:{number}: {len(fields)} fields, expected {len(TRIM_MAP_HEADER)}")
        corner = fields[0]
        if corner not in points:
            raise PlotError(f"{path}:{number}: unknown corner {corner}")
        try:
            code = int(fields[1])
            model, transistors = float(fields[2]), float(fields[3])
        except ValueError as error:
            raise PlotError(f"{path}:{number}: {error}") from error
        if code not in trim.CODES or code in points[corner]:
            raise PlotError(f"{path}:{number}: code {code} is out of range or repeated at {corner}")
        if not (math.isfinite(model) and math.isfinite(transistors)):
            raise PlotError(f"{path}:{number}: f0 is not finite")
        points[corner][code] = (model, transistors)
    for corner, codes in points.items():
        if len(codes) != len(trim.CODES):
            raise PlotError(f"{path}: {len(codes)} codes at {corner}, expected {len(trim.CODES)}")
    return {corner: [(code, *codes[code]) for code in trim.CODES] for corner, codes in points.items()}


def _figure(title, caption, source=RUNS_SOURCE):
    figure = Figure(figsize=SIZE_IN, dpi=DPI)
    axes = figure.subplots()
    figure.subplots_adjust(left=0.11, right=0.95, top=0.92, bottom=0.25)
    axes.set_title(title, fontsize=11)
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    figure.text(0.5, 0.015, f"{caption}\nDrawn by hoappg.plots from {source}.", ha="center", va="bottom", fontsize=7.5)
    return figure, axes


def _frequency_axis(axes):
    axes.set_xscale("log")
    axes.set_xlim(chain.AC_START, chain.AC_STOP)
    axes.xaxis.set_major_formatter(EngFormatter(unit="Hz"))
    axes.xaxis.set_minor_formatter(NullFormatter())
    axes.set_xlabel("Frequency")
    axes.axvline(trim.TARGET_HZ, color="grey", linestyle=":", linewidth=1)
    axes.annotate("f0 target", (trim.TARGET_HZ, 1), xycoords=("data", "axes fraction"),
                  xytext=(3, -11), textcoords="offset points", fontsize=8, color="grey")


def _one_two_five(value, _):
    """Log axis labels on 1, 2 and 5 only, as plain numbers."""
    mantissa = round(value / 10 ** math.floor(math.log10(value)))
    return f"{value:g}" if mantissa in (1, 2, 5) else ""


def _save(figure, path):
    figure.savefig(path, dpi=DPI, metadata={"Software": "hoappg.plots with matplotlib"})
    print(f"plots: {path}")


def transimpedance_curves(runs):
    """{corner: (code, [(Hz, complex ohm)])} from the trim bench's AC run at the trimmed code."""
    curves = {}
    points = chain.sweep_points(chain.AC_POINTS_PER_DECADE)
    for corner in CORNERS:
        folder, code = run_folder(runs, "trim", corner)
        data = acdata.read_wrdata(folder / f"ac_corner_{code}.txt", points, chain.AC_START, chain.AC_STOP)
        curves[corner] = code, data
    return curves


def noise_curves(runs):
    """{corner: (code, spectrum)} from the noise bench."""
    curves = {}
    for corner in CORNERS:
        folder, code = run_folder(runs, "noise", corner)
        curves[corner] = code, read_spectrum(folder / f"noise_{code}_spectrum.txt")
    return curves


def plot_transimpedance(curves, path):
    figure, axes = _figure("Transimpedance OUT/Iph after trim", NETLISTS)
    for corner, (code, data) in curves.items():
        axes.plot([hertz for hertz, _ in data], [20 * math.log10(abs(value)) for _, value in data],
                  linewidth=1.2, label=f"{corner} (code {code})", **STYLES[corner])
    axes.margins(y=0.12)
    _frequency_axis(axes)
    axes.set_ylabel("|OUT/Iph| (dBohm)")
    axes.legend(fontsize=8, loc="lower center")
    _save(figure, path)


def plot_noise(curves, path):
    figure, axes = _figure("Input-referred current noise after trim", f"{BODIES}\n{NETLISTS}")
    for corner, (code, data) in curves.items():
        axes.plot([hertz for hertz, _, _ in data], [total * 1e12 for _, total, _ in data],
                  linewidth=1.2, label=f"{corner} (code {code})", **STYLES[corner])
    axes.set_yscale("log")
    axes.yaxis.set_major_formatter(FuncFormatter(_one_two_five))
    axes.yaxis.set_minor_formatter(FuncFormatter(_one_two_five))
    _frequency_axis(axes)
    axes.set_ylabel("Noise at IN (pA/rtHz)")
    axes.legend(fontsize=8, loc="upper right")
    _save(figure, path)


def plot_trim_map(curves, path, source):
    figure, axes = _figure("f0 against trim code",
                           "Lines are the fitted model, markers the transistors, each at its corner.", source)
    for corner, rows in curves.items():
        codes = [code for code, _, _ in rows]
        axes.plot(codes, [model for _, model, _ in rows], linewidth=1.2, label=corner, **STYLES[corner])
        axes.plot(codes, [transistors for _, _, transistors in rows], color=STYLES[corner]["color"],
                  linestyle="none", marker="o", markersize=3.5)
    axes.axhline(trim.TARGET_HZ / 1e3, color="grey", linestyle=":", linewidth=1)
    axes.set_xlim(-0.5, trim.CODES[-1] + 0.5)
    axes.set_xlabel("Trim code")
    axes.set_ylabel("f0 (kHz)")
    axes.legend(fontsize=8, loc="upper left")
    _save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hoappg.plots")
    parser.add_argument("runs", type=Path, help="--out folder of signoff sim with trim and noise at every corner")
    parser.add_argument("doc", type=Path, help="folder for the PNG files")
    parser.add_argument("--trim-map", type=Path, metavar="CSV",
                        help="f0 at every code and corner; without it trim_map.png is not drawn")
    arguments = parser.parse_args(argv)

    # Every input is read before the first PNG is written, so a failed run
    # leaves the old figures as they were.
    try:
        if not arguments.doc.is_dir():
            raise PlotError(f"{arguments.doc}: no such folder")
        transimpedance = transimpedance_curves(arguments.runs)
        noise = noise_curves(arguments.runs)
        trim_map = None if arguments.trim_map is None else read_trim_map(arguments.trim_map)
    except (PlotError, acdata.AcDataError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    plot_transimpedance(transimpedance, arguments.doc / "transimpedance.png")
    plot_noise(noise, arguments.doc / "noise.png")
    if trim_map is None:
        print("plots: no --trim-map given, trim_map.png not drawn")
    else:
        plot_trim_map(trim_map, arguments.doc / "trim_map.png", arguments.trim_map.name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
