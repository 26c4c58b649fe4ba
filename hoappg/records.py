"""Records made on the model from its fits: the trim map, the yield and f0 over temperature."""

import argparse
import math
import os
import random
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import model, simulate, trim, units
from .bench import row_limits

ROOT = simulate.ROOT
CORNERS = ["tt", "slow_cold", "slow_hot", "fast"]
# The search runs at 1.8 V and 27 C on the corner's process, which for tt
# is the corner itself.
SEARCH_RUNS = {"tt": "tt", "slow_cold": "slow_cold_temp_27.0_vdd_1.8",
               "slow_hot": "slow_cold_temp_27.0_vdd_1.8", "fast": "fast_temp_27.0_vdd_1.8"}
TEMPERATURES = [0, 27, 70]
TEMPERATURE_CORNERS = ["tt", "slow_cold", "fast"]
YIELD_SAMPLES = 500
YIELD_SEED = 20261225
YIELD_BATCH = 10
# Set, not fitted, so no mismatch is drawn for them
FIXED = {"cpd", "a0"}


class RecordError(RuntimeError):
    pass


# FITS

def read_figures(path):
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    return simulate.figures_in(path.read_text(errors="replace"))


def read_fit(folder):
    """The model's parameters and the bench's other figures from one model run."""
    figures = read_figures(folder / "command.log")
    params = {}
    for name in model.PARAMETERS:
        key = model.figure_name(name)
        if key not in figures:
            raise RecordError(f"{folder}: no {key} printed")
        params[name] = figures[key] / model.SCALES[name][1]
    return params, figures


def run_folder(out, run):
    return Path(out) / "spec" / "model" / run


# KIT RESISTOR TEMPERATURE LAW

def kit_law(folder, figures):
    """res_xhigh_po's coefficients at a fit's corner, on the share of the units that its run found."""
    header = folder / "header.spice"
    if not header.is_file():
        raise RecordError(f"{header} is missing")
    for name in ("x_xhigh", "units_compensated"):
        if name not in figures:
            raise RecordError(f"{folder}: no {name} printed")
    return units.kit_law(header.read_text(), figures["x_xhigh"])


# MODEL RUNS

def _map(task):
    folder, name, instances, temp = task
    return [(bandpass.f0, bandpass.q, bandpass.gain_db)
            for bandpass in model.bandpasses(Path(folder), name, instances, temp)]


def run_batches(folder, tasks, jobs):
    """Model decks in parallel, one run folder a worker, in the order given."""
    folder = Path(folder)
    work = [(folder / f"worker{index % jobs}", name, instances, temp)
            for index, (name, instances, temp) in enumerate(tasks)]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(_map, work))


def trimmed_code(f0_by_code):
    code, _ = trim.search(lambda c: f0_by_code[c])
    return code


# TRIM MAP

def trim_map(fits, maps, folder, jobs):
    """The model's f0 at every code at each corner, beside the transistors'."""
    tasks, transistors = [], {}
    for corner in CORNERS:
        params, _ = read_fit(run_folder(fits, corner))
        tasks.append((f"map_{corner}", [(params, code) for code in trim.CODES], 27))
        figures = read_figures(Path(maps) / "spec" / "trim_map" / corner / "command.log")
        try:
            transistors[corner] = [figures[f"f0_khz_code{code}"] for code in trim.CODES]
        except KeyError as error:
            raise RecordError(f"trim_map at {corner}: no {error} printed") from error
    results = dict(zip(CORNERS, run_batches(folder, tasks, jobs)))
    return {corner: [(code, results[corner][code][0] / 1e3, transistors[corner][code]) for code in trim.CODES]
            for corner in CORNERS}


def write_trim_map(table, command, markdown, csv):
    lines = ["corner,code,model_f0_khz,transistor_f0_khz"]
    for corner, rows in table.items():
        lines += [f"{corner},{code},{model_f0:.4f},{transistor_f0:.4f}" for code, model_f0, transistor_f0 in rows]
    csv.write_text("\n".join(lines) + "\n")

    text = ["# Trim map on the model", "",
            f"Made by `{command}`. The model is fitted at each corner from the transistor chain, with the core "
            "from its extraction and the TIA, references and bias from their schematics, at the nominal code. "
            "It is then run at all 32 codes and set beside the transistors' own map (the trim_map bench at the "
            "same corner). Every f0 is before trim at that corner. The figures are also in trim_map.csv.", "",
            "| corner | f0 code 0 (kHz) | f0 code 13 | f0 code 31 | span low | span high | largest step | worst model error |",
            "|---|---|---|---|---|---|---|---|"]
    for corner, rows in table.items():
        f0 = [row[1] for row in rows]
        nominal = f0[trim.NOMINAL_CODE]
        step = max(100 * abs(b - a) / nominal for a, b in zip(f0, f0[1:]))
        error = max((100 * (row[1] / row[2] - 1) for row in rows), key=abs)
        text.append(f"| {corner} | {f0[0]:.2f} | {nominal:.2f} | {f0[-1]:.2f} | {100 * (f0[0] / nominal - 1):+.1f} % "
                    f"| {100 * (f0[-1] / nominal - 1):+.1f} % | {step:.2f} % | {error:+.2f} % |")
    text += ["", "## Every code", "",
             "| code | " + " | ".join(f"{corner} model | {corner} transistors" for corner in table) + " |",
             "|---" * (1 + 2 * len(table)) + "|"]
    for code in trim.CODES:
        cells = " | ".join(f"{table[corner][code][1]:.2f} | {table[corner][code][2]:.2f}" for corner in table)
        text.append(f"| {code} | {cells} |")
    markdown.write_text("\n".join(text) + "\n")


# YIELD

def mismatch_deviations(out, corner):
    """Each transistor sample's fitted parameters, relative to the samples' mean."""
    folders = sorted(run_folder(out, "").glob(f"{corner}_sample_*"),
                     key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(folders) < 2:
        raise RecordError(f"{out}: fewer than two mismatch samples at {corner}")
    samples = [read_fit(folder)[0] for folder in folders]
    names = [name for name in model.PARAMETERS if name not in FIXED]
    mean = {name: sum(sample[name] for sample in samples) / len(samples) for name in names}
    return [{name: sample[name] / mean[name] - 1 for name in names} for sample in samples]


def draw(deviations, rng):
    """One relative deviation with the samples' covariance: a normal mix of them."""
    weights = [rng.gauss(0, 1) for _ in deviations]
    scale = 1 / math.sqrt(len(deviations) - 1)
    names = deviations[0].keys()
    return {name: scale * sum(w * d[name] for w, d in zip(weights, deviations)) for name in names}


def apply(params, deviation):
    return {name: value * (1 + deviation.get(name, 0)) for name, value in params.items()}


def estimate_yield(fits, search, mismatch, folder, jobs):
    limits = row_limits(["f0", "q", "gain"])
    deviations = mismatch_deviations(mismatch, "slow_hot")
    rng = random.Random(YIELD_SEED)
    drawn = [draw(deviations, rng) for _ in range(YIELD_SAMPLES)]
    spreads = {name: math.sqrt(sum(d[name] ** 2 for d in deviations) / (len(deviations) - 1))
               for name in deviations[0]}

    results = {}
    for corner in CORNERS:
        corner_params, _ = read_fit(run_folder(fits, corner))
        search_folder = run_folder(fits if SEARCH_RUNS[corner] == corner else search, SEARCH_RUNS[corner])
        search_params, _ = read_fit(search_folder)
        tasks = []
        for start in range(0, YIELD_SAMPLES, YIELD_BATCH):
            instances = []
            for deviation in drawn[start:start + YIELD_BATCH]:
                instances += [(apply(search_params, deviation), code) for code in trim.CODES]
                instances += [(apply(corner_params, deviation), code) for code in trim.CODES]
            tasks.append((f"yield_{corner}_{start}", instances, 27))
        outcomes = [point for batch in run_batches(folder, tasks, jobs) for point in batch]
        samples = []
        for index in range(YIELD_SAMPLES):
            block = outcomes[index * 64:(index + 1) * 64]
            code = trimmed_code({c: block[c][0] for c in trim.CODES})
            f0, q, gain = block[32 + code]
            figures = {"f0": f0 / 1e3, "q": q, "gain": gain}
            met = all(low <= figures[name] <= high for name, (low, high) in limits.items())
            samples.append((code, figures, met))
        results[corner] = samples
    return results, spreads, len(deviations), limits


def write_yield(results, spreads, transistor_samples, limits, command, markdown):
    text = ["# Yield on the model", "",
            f"Made by `{command}`. Each corner's model is fitted from the transistor chain (core from its "
            "extraction, TIA, references and bias from their schematics) at the nominal code, once at the "
            "corner and once at the trim conditions (1.8 V, 27 C, the corner's process). The mismatch of every "
            f"fitted parameter comes from {transistor_samples} transistor mismatch samples at slow_hot, each "
            f"fitted by the same bench, and {YIELD_SAMPLES} samples are drawn with the same covariance (seed "
            f"{YIELD_SEED}). Each sample is trimmed by the production search on its model at the trim "
            "conditions, and its f0, Q and gain at the corner, after trim, are held to the rows f0, q and gain. "
            "The kit's temperature coefficient of res_xhigh_po is left out, as in the transistor runs.", "",
            "| corner | met | f0 min (kHz) | f0 max | Q min | Q max | gain min (dBohm) | gain max | codes |",
            "|---|---|---|---|---|---|---|---|---|"]
    failures = []
    for corner, samples in results.items():
        met = sum(1 for _, _, ok in samples if ok)
        column = {name: [figures[name] for _, figures, _ in samples] for name in ("f0", "q", "gain")}
        codes = sorted({code for code, _, _ in samples})
        text.append(f"| {corner} | {met} of {len(samples)} | {min(column['f0']):.2f} | {max(column['f0']):.2f} "
                    f"| {min(column['q']):.3f} | {max(column['q']):.3f} | {min(column['gain']):.2f} "
                    f"| {max(column['gain']):.2f} | {codes[0]} to {codes[-1]} |")
        failures += [(corner, index, code, figures) for index, (code, figures, ok) in enumerate(samples) if not ok]
    text += ["", "Limits: " + ", ".join(f"{name} {low:g} to {high:g}" for name, (low, high) in limits.items()) + ".",
             "", "## Missed samples", ""]
    if failures:
        text += ["| corner | sample | code | f0 (kHz) | Q | gain (dBohm) |", "|---|---|---|---|---|---|"]
        text += [f"| {corner} | {index} | {code} | {figures['f0']:.2f} | {figures['q']:.3f} | {figures['gain']:.2f} |"
                 for corner, index, code, figures in failures]
    else:
        text.append("None.")
    text += ["", "## Mismatch of the fitted parameters", "",
             "Relative standard deviation over the transistor samples at slow_hot.", "",
             "| parameter | sigma |", "|---|---|"]
    text += [f"| {name} | {100 * sigma:.3f} % |" for name, sigma in spreads.items()]
    markdown.write_text("\n".join(text) + "\n")


# F0 OVER TEMPERATURE

def temperature_run(search, temps, folder, jobs):
    """f0 from 0 to 70 C with the kit's coefficients, the code held from the trim at 27 C.

    Every fit is run twice with the law: with the units that its run found
    (new) and as single xhigh_po units (old, x = 1).
    """
    rows = {}
    for corner in TEMPERATURE_CORNERS:
        search_folder = run_folder(search, SEARCH_RUNS[corner])
        if corner == "tt":
            search_folder = run_folder(temps, "tt_temp_27.0")
        search_params, search_figures = read_fit(search_folder)
        new = kit_law(search_folder, search_figures)
        old = {**new, "x_xhigh": 1.0}
        tasks = [(f"temp_{corner}_search", [({**search_params, **law}, code) for law in (new, old)
                                             for code in trim.CODES], trim.SEARCH_TEMP)]
        fits = {}
        for temp in TEMPERATURES:
            fit_folder = run_folder(temps, f"{corner}_temp_{float(temp)}")
            params, figures = read_fit(fit_folder)
            law = kit_law(fit_folder, figures)
            fits[temp] = (figures, law)
            tasks.append((f"temp_{corner}_{temp}",
                          [({**params, **law}, code) for code in trim.CODES] +
                          [({**params, **law, "x_xhigh": 1.0}, code) for code in trim.CODES] +
                          [(params, code) for code in trim.CODES], temp))
        results = run_batches(folder / corner, tasks, jobs)
        code_new = trimmed_code({c: results[0][c][0] for c in trim.CODES})
        code_old = trimmed_code({c: results[0][32 + c][0] for c in trim.CODES})
        points = []
        for temp, result in zip(TEMPERATURES, results[1:]):
            figures, law = fits[temp]
            points.append({"temp": temp, "units": int(figures["units_compensated"]), "x": law["x_xhigh"],
                           "f0_new": result[code_new][0] / 1e3, "f0_old": result[32 + code_old][0] / 1e3,
                           "f0_without": result[64 + code_new][0] / 1e3, "q_new": result[code_new][1],
                           "gain_new": result[code_new][2], "gain_old": result[32 + code_old][2]})
        rows[corner] = {"tc1": new["tc1"], "tc2": new["tc2"], "tnom": new["tnom_res"],
                        "code_new": code_new, "code_old": code_old, "points": points}
    return rows


def write_temperature(rows, command, markdown):
    low, high = row_limits(["f0"])["f0"]
    text = ["# f0 over temperature with the kit's resistor coefficients", "",
            f"Made by `{command}`. ngspice drops the body coefficients of res_xhigh_po and keeps those of "
            "res_high_po, so no transistor row sees the whole of the resistors' drift. Here the model is fitted "
            "from the transistor chain at each temperature at the corner's supply and process, and then run with "
            "xhigh_po's tc1 and tc2 on Rf and on the xhigh_po share x of every G1, G2 and G3 unit. The new units "
            "are those of the netlist that the runs simulated, with x from ngspice's own pieces; the old ones "
            "are single xhigh_po units (x = 1) on the same fits. The code is trimmed on the same model at 1.8 V "
            "and 27 C and held, each kind of unit with its own code. Figures are after trim, from the model. "
            "Note that the old columns reuse fits in which ngspice has already applied res_high_po's coefficient "
            "to the high_po share of every unit, so at 70 C they read about 1.3 % lower, and at 0 C about 0.6 % "
            "higher, than fits of single xhigh_po units would.", "",
            "| corner | tc1 (1/K) | units found | code new | code old | temperature (C) | x | f0 new (kHz) "
            "| f0 old (kHz) | f0 without coefficients (kHz) | Q new | gain new (dBohm) | gain old (dBohm) "
            "| f0 row, new | f0 row, old |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]

    def verdict(f0):
        return "met" if low <= f0 <= high else "missed"

    for corner, row in rows.items():
        for point in row["points"]:
            text.append(f"| {corner} | {row['tc1']:.3e} | {point['units']} | {row['code_new']} | {row['code_old']} "
                        f"| {point['temp']} | {point['x']:.3f} | {point['f0_new']:.2f} | {point['f0_old']:.2f} "
                        f"| {point['f0_without']:.2f} | {point['q_new']:.3f} | {point['gain_new']:.2f} "
                        f"| {point['gain_old']:.2f} | {verdict(point['f0_new'])} | {verdict(point['f0_old'])} |")
    first = next(iter(rows.values()))
    text += ["", f"The f0 row holds from {low:g} to {high:g} kHz. xhigh_po's tc2 is {first['tc2']:.2e} per K2 about "
             f"its card's tnom of {first['tnom']:g} C, where ngspice's value holds. With no units found, every unit "
             "is a single xhigh_po piece and the new columns repeat the old."]
    markdown.write_text("\n".join(text) + "\n")


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hoappg.records")
    parser.add_argument("record", choices=["trim-map", "yield", "temperature"])
    parser.add_argument("--fits", default="build/records/fits", help="model runs at the four corners")
    parser.add_argument("--search", default="build/records/search", help="model runs at the trim conditions")
    parser.add_argument("--mismatch", default="build/records/mismatch", help="model runs of mismatch samples")
    parser.add_argument("--temps", default="build/records/temps", help="model runs from 0 to 70 C")
    parser.add_argument("--maps", default="build/records/maps", help="the transistors' trim_map runs")
    parser.add_argument("--command", required=True, help="the make command, for the record")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--doc", default=ROOT / "doc", type=Path, help="folder the record is written to")
    arguments = parser.parse_args(argv)
    folder = ROOT / "build" / "records" / f"model_{arguments.record}"
    doc = arguments.doc
    markdown = doc / {"trim-map": "trim_map.md", "yield": "yield.md", "temperature": "f0_temperature.md"}[arguments.record]
    try:
        if arguments.record == "trim-map":
            table = trim_map(arguments.fits, arguments.maps, folder, arguments.jobs)
            write_trim_map(table, arguments.command, markdown, doc / "trim_map.csv")
        elif arguments.record == "yield":
            results = estimate_yield(arguments.fits, arguments.search, arguments.mismatch, folder, arguments.jobs)
            write_yield(*results, arguments.command, markdown)
        else:
            rows = temperature_run(arguments.search, arguments.temps, folder, arguments.jobs)
            write_temperature(rows, arguments.command, markdown)
    except (RecordError, simulate.SimulationError, ValueError) as error:
        # A failed record is kept as well, with what stopped it.
        markdown.write_text(f"# {arguments.record} on the model\n\nMade by `{arguments.command}`, which failed:\n\n"
                            f"    {error}\n\nNo figures were recorded by this run.\n")
        print(f"records: {arguments.record}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
