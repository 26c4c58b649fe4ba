"""Range of DC photocurrent over which the filter and THD rows hold, from a signoff sweep."""

import math
import re
import sys
import tomllib
from pathlib import Path

from . import chain, simulate, trim

LIMITS = simulate.ROOT / "signoff" / "hoappg.limits.toml"
RECORD = simulate.ROOT / "doc" / "dc_range.md"
DEFAULT_OUT = "build/dc_range"
ROWS = ["f0", "q", "gain", "thd"]
DIGITS = {"f0": 2, "q": 3, "gain": 2, "thd": 1}
CORNERS = ["slow_cold", "slow_hot"]
RUN_FOLDER = re.compile(r"^(?P<corner>.+)_photo_dc_(?P<value>[-+0-9.eE]+)$")
TONE_SOURCE = re.compile(r"(?im)^Iph\s+IN\s+0\s+dc\s+\S+\s+sin\(\s*\S+\s+(\S+)\s+\S+\s*\)")
EXTRA = {"trim": ["code"], "thd": ["code", "tone_peak", "tia_out_max", "tia_out_min", "z_max", "z_min"]}


# READING THE SWEEP


def read_rows():
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    limits = {}
    for name in ROWS:
        row = rows[name]
        bench, figure = row["figure"].split(".", 1)
        limits[name] = {"bench": bench, "figure": figure, "unit": row.get("unit", ""),
                        "min": row.get("min", -math.inf), "max": row.get("max", math.inf)}
    return limits


def read_figures(log):
    return simulate.figures_in(log.read_text(errors="replace"))


def last_words(log):
    """The run's own error line, or else its last line that is not a figure, to name a failure."""
    lines = [line.strip() for line in log.read_text(errors="replace").splitlines()
             if line.strip() and not simulate.FIGURE.match(line)]
    errors = [line for line in lines if "error" in line.lower()]
    return (errors or lines or ["nothing else in its log"])[-1]


def spoken(items):
    items = list(items)
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def dc_label(amperes):
    return f"{amperes * 1e6:g}"


def collect(out, limits):
    """Every run of the sweep, as {(bench, corner, DC): figures or None}, the swept DC values
    and a line for each failed run."""
    benches = sorted({row["bench"] for row in limits.values()})
    runs, failures = {}, []
    for bench in benches:
        folder = out / "spec" / bench
        for run in sorted(folder.iterdir()) if folder.is_dir() else []:
            match = RUN_FOLDER.match(run.name)
            if not match or match.group("corner") not in CORNERS:
                continue
            photo_dc = float(match.group("value"))
            key = (bench, match.group("corner"), photo_dc)
            log = run / "command.log"
            header = run / "header.spice"
            if header.is_file() and chain.header_param(header.read_text(), "photo_dc", None) != photo_dc:
                failures.append((key, "the run's header does not set this photo_dc"))
                runs[key] = None
                continue
            if not log.is_file():
                failures.append((key, "no command.log"))
                runs[key] = None
                continue
            figures = read_figures(log)
            if not figures:
                failures.append((key, f"printed no figures ({last_words(log)})"))
                runs[key] = None
                continue

            # The tone's peak current is the thd deck's own, not a figure that the bench prints.
            deck = run / "thd.sp"
            tone = TONE_SOURCE.search(deck.read_text()) if deck.is_file() else None
            if tone:
                figures["tone_peak"] = float(tone.group(1))

            needed = [row["figure"] for row in limits.values() if row["bench"] == bench] + EXTRA[bench]
            missing = [name for name in needed if name not in figures]
            if missing:
                failures.append((key, f"printed no {spoken(missing)} ({last_words(log)})"))
            runs[key] = figures

    # A run that signoff never started counts as failed.
    sweep = sorted({photo_dc for _, _, photo_dc in runs})
    for bench in benches:
        for corner in CORNERS:
            for photo_dc in sweep:
                if (bench, corner, photo_dc) not in runs:
                    failures.append(((bench, corner, photo_dc), "no run folder"))
                    runs[(bench, corner, photo_dc)] = None
    return runs, sweep, [f"{bench} at {corner}, {dc_label(photo_dc)} uA: {reason}"
                         for (bench, corner, photo_dc), reason in sorted(failures)]


# JUDGING
def judge(runs, limits, corner, photo_dc):
    """Each row's figure and verdict at one corner and DC; None where no figure."""
    verdicts = {}
    for name, row in limits.items():
        figures = runs.get((row["bench"], corner, photo_dc)) or {}
        value = figures.get(row["figure"])
        verdicts[name] = None if value is None else (value, row["min"] <= value <= row["max"])
    return verdicts


def holds(runs, limits, photo_dc):
    return all(verdict is not None and verdict[1]
               for corner in CORNERS
               for verdict in judge(runs, limits, corner, photo_dc).values())


def held_range(runs, limits, sweep):
    """Indices of the contiguous stretch of the sweep around the default DC where every row holds."""
    if chain.PHOTO_DC not in sweep:
        return None
    centre = sweep.index(chain.PHOTO_DC)
    if not holds(runs, limits, sweep[centre]):
        return None
    low = high = centre
    while low > 0 and holds(runs, limits, sweep[low - 1]):
        low -= 1
    while high < len(sweep) - 1 and holds(runs, limits, sweep[high + 1]):
        high += 1
    return low, high


# RECORD
def number(value, digits):
    return "none" if value is None else f"{value:.{digits}f}"


def limit_text(row):
    if math.isinf(row["min"]):
        return f"at most {row['max']:g} {row['unit']}".strip()
    if math.isinf(row["max"]):
        return f"at least {row['min']:g} {row['unit']}".strip()
    return f"{row['min']:g} to {row['max']:g} {row['unit']}".strip()


def corner_table(runs, limits, sweep, corner):
    lines = ["| DC (uA) | Code | f0 (kHz) | Q | Gain (dBohm) | THD (dBc) | Tone peak (uA) | Peak > DC "
             "| TIA_OUT (V) | Z (V) | Rows |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for photo_dc in sweep:
        trim = runs.get(("trim", corner, photo_dc)) or {}
        thd = runs.get(("thd", corner, photo_dc)) or {}
        verdicts = judge(runs, limits, corner, photo_dc)
        cells = {name: number(None if verdict is None else verdict[0], DIGITS[name])
                 for name, verdict in verdicts.items()}
        peak = thd.get("tone_peak")
        swing = {node: (f"{thd[node + '_min']:.3f} to {thd[node + '_max']:.3f}"
                        if node + "_min" in thd and node + "_max" in thd else "none")
                 for node in ("tia_out", "z")}
        missed = [name for name, verdict in verdicts.items() if verdict is not None and not verdict[1]]
        absent = [name for name, verdict in verdicts.items() if verdict is None]
        status = []
        if missed:
            status.append(f"missed {', '.join(missed)}")
        if absent:
            status.append(f"no figure for {', '.join(absent)}")
        codes = sorted({int(run["code"]) for run in (trim, thd) if "code" in run})
        lines.append(
            f"| {dc_label(photo_dc)} | {', '.join(map(str, codes)) or 'none'} | {cells['f0']} | {cells['q']} "
            f"| {cells['gain']} | {cells['thd']} | {number(None if peak is None else peak * 1e6, 3)} "
            f"| {'none' if peak is None else 'yes' if peak > photo_dc else 'no'} "
            f"| {swing['tia_out']} | {swing['z']} | {' and '.join(status) or 'met'} |")
    return "\n".join(lines)


def edge_text(runs, limits, photo_dc):
    """What ends the range at one DC: the rows missed and those without a figure, by corner."""
    missed, absent = {}, {}
    for corner in CORNERS:
        for name, verdict in judge(runs, limits, corner, photo_dc).items():
            if verdict is None:
                absent.setdefault(name, []).append(corner)
            elif not verdict[1]:
                missed.setdefault(name, []).append(corner)
    parts = [f"{name} is missed at {spoken(corners)}" for name, corners in missed.items()]
    parts += [f"{name} has no figure at {spoken(corners)}" for name, corners in absent.items()]
    return f"At {dc_label(photo_dc)} uA {spoken(parts)}."


def range_text(runs, limits, sweep):
    span = held_range(runs, limits, sweep)
    if span is None:
        text = (f"The rows do not all hold at {dc_label(chain.PHOTO_DC)} uA at both corners, "
                "so the sweep gives no range around it.")
        return text + (f" {edge_text(runs, limits, chain.PHOTO_DC)}" if chain.PHOTO_DC in sweep else "")
    low, high = span
    if low == high:
        text = f"All four rows hold at both corners only at {dc_label(sweep[low])} uA of the sweep."
    else:
        text = (f"All four rows hold at both corners from {dc_label(sweep[low])} uA to "
                f"{dc_label(sweep[high])} uA of DC photocurrent.")
    if low == 0:
        text += f" The range reaches the lowest swept DC, {dc_label(sweep[0])} uA."
    else:
        text += (f" The lower edge lies between {dc_label(sweep[low - 1])} and {dc_label(sweep[low])} uA."
                 f" {edge_text(runs, limits, sweep[low - 1])}")
    if high == len(sweep) - 1:
        text += f" The range reaches the highest swept DC, {dc_label(sweep[-1])} uA."
    else:
        text += (f" The upper edge lies between {dc_label(sweep[high])} and {dc_label(sweep[high + 1])} uA."
                 f" {edge_text(runs, limits, sweep[high + 1])}")
    return text


def negative_text(runs, sweep):
    below = []
    for photo_dc in sweep:
        peaks = [runs.get(("thd", corner, photo_dc), None) or {} for corner in CORNERS]
        if any(peak.get("tone_peak", 0) > photo_dc for peak in peaks):
            below.append(dc_label(photo_dc))
    if not below:
        return "The THD tone's peak stays below the DC at every swept value."
    return (f"At {spoken(below)} uA the THD tone's peak exceeds the DC, so the bench's current source "
            "swings below zero, which a photodiode cannot do. THD at these values is that of the circuit "
            "driven by an ideal source.")


def failure_lines(failures):
    return [f"- {line}" for line in failures] or ["Every run printed its figures."]


def write_record(out, limits, runs, sweep, failures):
    values = ",".join(f"{dc_label(photo_dc)}e-6" for photo_dc in sweep)
    command = (f"signoff sim signoff/hoappg.toml trim thd --corner {','.join(CORNERS)} "
               f"--at photo_dc={values} -j 3 --out {out}")
    limits_list = ", ".join(f"{name} {limit_text(row)}" for name, row in limits.items())
    parts = [
        "# DC photocurrent range",
        "",
        f"The chain's DC photocurrent is {dc_label(chain.PHOTO_DC)} uA by default. This record was made by "
        f"`make dc-range`, which runs `{command}` and then `python3 -m hoappg.dcrange {out}`. "
        "The TIA, the ALC, the bias and the VCM buffer come from their schematics, and bpcore from the "
        "extraction of build/layout/bpcore.gds. The ALC is on, so Rf and G3 keep the operating point of 1 uA whatever the DC. "
        f"Every figure is read after the trim, which searches the code at {trim.SEARCH_VDD:g} V and "
        f"{trim.SEARCH_TEMP:g} C and holds it at the corner. The trim bench gives f0, Q and gain, and the thd "
        f"bench gives THD with a tone of {2 * chain.OUT_PEAK_V:g} Vpp at OUT, its peak current and the swing "
        "of TIA_OUT and Z.",
        "",
        f"The limits come from signoff/hoappg.limits.toml ({limits_list}).",
        "",
        "## Range",
        "",
        range_text(runs, limits, sweep),
        "",
        negative_text(runs, sweep),
    ]
    for corner in CORNERS:
        parts += ["", f"## {corner}", "", corner_table(runs, limits, sweep, corner)]
    parts += ["", "## Failed runs", "", *failure_lines(failures), ""]
    RECORD.write_text("\n".join(parts))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    out = argv[0] if argv else DEFAULT_OUT
    folder = Path(out) if Path(out).is_absolute() else simulate.ROOT / out
    limits = read_rows()
    runs, sweep, failures = collect(folder, limits)
    if not sweep:
        failures.append(f"no runs under {folder / 'spec'}")
    write_record(out, limits, runs, sweep, failures)
    print(f"dc-range: {RECORD}")
    for line in failures:
        print(f"dc-range: failed {line}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
