"""Decks of the whole chain, photocurrent in and OUT against VCM out."""

import math
import re
import sys
from pathlib import Path
from typing import NamedTuple

from . import acdata, biquad, noise, simulate, spectrum, trim

ROOT = simulate.ROOT
# The macro above its drawn blocks, with the estimated loads of its routes.
# A run of the whole macro's extraction has both in its netlist already.
PARENT = "spice/hoappg.sp"
ROUTES = "Xroutes xchip.tia_out VCM IN OUT xchip.ib_core 0 hoappg_routes"
MACRO = re.compile(r"^\.subckt\s+hoappg\s", re.IGNORECASE | re.MULTILINE)
INNER = re.compile(r"\bxchip\.((?:x\w+\.)+\w+)")
FIXTURE = ROOT / "benches" / "chain_fixture.sp"

AC_POINTS_PER_DECADE = 100
AC_START = 10e3
AC_STOP = 1e6
NOISE_POINTS_PER_DECADE = 20
TONE_HZ = 100e3
OUT_PEAK_V = 0.2     # 0.4 Vpp at OUT
PHOTO_DC = 1e-6     # A, unless the corner's header sets .param photo_dc
START_CODE = 16
START_S = 1.2e-3
# Without a largest step, ngspice takes the smaller of tstep and a fiftieth
# of the saved span, which held the start ramp to 80 ns. Every transient here
# therefore names its own.
START_STEP_S = 2e-6
# At 2 us the poly resistors' voltage laws can carry IN or the joints of the
# array units to hundreds of volts, so the ramp integrates by Gear's method,
# which damps that where the trapezoidal rule rang (slow_cold with the ALC).
# A ramp that still ends outside START_WINDOW_V on any node runs again at the
# 80 ns step that ngspice took before the step was named.
START_FINE_STEP_S = 80e-9
START_WINDOW_V = (-0.5, 2.5)
VCM_TOLERANCE = 0.025
ALC_GATE = "xchip.alc_gate"
VREF = "xchip.xfront.vref"
# Open at the operating point, and a short to VDD at any frequency of an AC run
ALC_HOLD_F = 1.0


PROBE_V = 5e-3
PROBE_VCM = 0.55     # G1 and G2 sit at VCM
PROBE_TOP = 1.07     # Rf and G3 sit near VREF
# The arrays are drawn inside bpcore, so their probe copies come from the
# schematics that its layout matches.
PROBE_FILES = ["spice/garray_n.sp", "spice/garray_tg.sp"]
BODY_PARTS = ["rf", "g1", "g2", "g3"]


def _rf_device():
    """Rf's device line of the TIA, so that its probe copy is the same device."""
    for line in (ROOT / "spice" / "tia.sp").read_text().splitlines():
        fields = line.split(";")[0].split()
        if fields and fields[0].upper() == "XRF":
            return " ".join(fields[4:])
    raise simulate.SimulationError("spice/tia.sp has no XRF line")


INJECTION_LINES = """
* BODY NOISE INJECTION
Iinj_rf IN xchip.tia_out dc 0 ac 0
Iinj_g1 xchip.xcore.w VCM dc 0 ac 0
Iinj_g2 xchip.xcore.x VCM dc 0 ac 0
Iinj_g3 xchip.tia_out xchip.xcore.z dc 0 ac 0
"""


def _probe_lines():
    """Copies of Rf and the arrays, biased at the code, to read each G."""
    bits = "".join(
        f"Vprobe_s{bit} probe_s{bit} 0 {{vdd*(floor(code/{2 ** bit})-2*floor(code/{2 ** (bit + 1)}))}}\n"
        f"Vprobe_sb{bit} probe_sb{bit} 0 {{vdd*(1-floor(code/{2 ** bit})+2*floor(code/{2 ** (bit + 1)}))}}\n"
        for bit in range(trim.BITS))
    gates = " ".join(f"probe_s{bit}" for bit in range(trim.BITS))
    inverse = " ".join(f"probe_sb{bit}" for bit in range(trim.BITS))
    return f"""Vdd VDD 0 {{vdd}}
{bits}Xprobe_rf probe_rf_a probe_rf_b 0 {_rf_device()}
Vprobe_rf_a probe_rf_a 0 {PROBE_TOP + PROBE_V}
Vprobe_rf_b probe_rf_b 0 {PROBE_TOP}
Xprobe_g1 probe_g1_a probe_g1_b {gates} VDD 0 garray_n
Vprobe_g1_a probe_g1_a 0 {PROBE_VCM + PROBE_V}
Vprobe_g1_b probe_g1_b 0 {PROBE_VCM}
Xprobe_g2a probe_g2_a probe_g2_b {gates} VDD 0 garray_n
Xprobe_g2b probe_g2_a probe_g2_b {gates} VDD 0 garray_n
Vprobe_g2_a probe_g2_a 0 {PROBE_VCM + PROBE_V}
Vprobe_g2_b probe_g2_b 0 {PROBE_VCM}
Xprobe_g3 probe_g3_a probe_g3_b {gates} {inverse} VDD 0 garray_tg
Vprobe_g3_a probe_g3_a 0 {PROBE_TOP + PROBE_V}
Vprobe_g3_b probe_g3_b 0 {PROBE_TOP}
"""


def macro_drawn(netlist_path):
    """Whether the run's netlist holds the whole macro's extraction."""
    return MACRO.search(Path(netlist_path).read_text(errors="replace")) is not None


def flattened(deck):
    """A chain deck for the macro's flat extraction, whose inner nets are
    named like xcore_z rather than xcore.z."""
    return INNER.sub(lambda match: "xchip." + match.group(1).replace(".", "_"), deck)


def _head(title, header_path, netlist_path, code, start=None, fixtures=()):
    lines = [f"* {title}", f".include {header_path}", f".include {netlist_path}"]
    lines += [f".include {ROOT / path}" for path in fixtures]
    if not macro_drawn(netlist_path):
        lines += [f".include {ROOT / PARENT}", ROUTES]
    lines += [f".param code={code}", f".include {FIXTURE}"]
    if start is not None:
        lines.append(f".include {start}")
    return "\n".join(lines) + "\n"


def read_last_voltages(path):
    """Node voltages at the last point of an ngspice ASCII raw file."""
    text = Path(path).read_text(errors="replace").splitlines()
    try:
        count = int(next(line.split(":")[1] for line in text if line.startswith("No. Variables:")))
        first = text.index("Variables:") + 1
        values = text.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise simulate.SimulationError(f"{path}: not an ASCII raw file") from error
    names = []
    for line in text[first:first + count]:
        fields = line.split()
        if len(fields) < 3:
            raise simulate.SimulationError(f"{path}: bad variable line {line!r}")
        name = fields[1]
        if name.lower().startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        names.append((name, fields[2]))
    numbers = [line.split()[-1] for line in text[values:] if line.strip()]
    if len(numbers) < count or len(numbers) % count:
        raise simulate.SimulationError(f"{path}: {len(numbers)} values for {count} variables")
    last = [float(number) for number in numbers[-count:]]
    return {name: value for (name, kind), value in zip(names, last)
            if kind == "voltage" and "#" not in name and name != "time"}


def ramp_lines(step, name):
    """The control block of a supply ramp that writes its end state to NAME.raw."""
    return f"""
.option method=gear
.control
tran {step:g} {START_S} {START_S - 2 * step} {step:g} uic
set filetype=ascii
write {name}.raw
echo "run_done = 1"
.endc
"""


def ramp_state(deck, run, raw):
    """Node voltages at the end of a supply ramp.

    deck gives the ramp's deck at a step, and run runs it. A ramp that ends
    outside START_WINDOW_V on any node runs again at the fine step.
    """
    low, high = START_WINDOW_V
    for step in (START_STEP_S, START_FINE_STEP_S):
        run(deck(step))
        voltages = read_last_voltages(raw)
        wild = {node: level for node, level in voltages.items() if not low <= level <= high}
        if not wild:
            return voltages
        print(f"{Path(raw).stem}: the ramp at a {step:g} s step ends with {wild}", file=sys.stderr)
    raise simulate.SimulationError(f"{Path(raw).stem}: the supply ramp ends outside {low} to {high} V")


def write_nodesets(voltages, path):
    """A .nodeset file of node voltages, such as a supply ramp's end state."""
    lines = [f".nodeset v({node})={level:.6g}" for node, level in sorted(voltages.items())]
    Path(path).write_text("* state after a supply ramp, written by hoappg\n" + "\n".join(lines) + "\n")


def sweep_points(per_decade):
    """Points of a decade sweep from AC_START to AC_STOP."""
    return round(math.log10(AC_STOP / AC_START) * per_decade) + 1


def header_param(header, name, default):
    """A .param of the corner's header, as a DC sweep of signoff sets it."""
    match = re.search(rf"(?im)^\.param\s+{name}\s*=\s*(\S+)\s*$", header)
    return float(match.group(1)) if match else default


CORE_NODES = ["x", "y", "z", "w"]


class NoiseResult(NamedTuple):
    total: float       # A/rtHz at IN
    parts: dict        # body part: (G, transfer against the photocurrent)
    bodies: dict       # body part: A/rtHz at IN of its res_xhigh_po bodies
    devices: dict      # instance: A/rtHz at IN, from .noise


def read_input_noise(path, points):
    """ngspice's input-referred density at each point of a noise1 plot file,
    as [(Hz, A/rtHz)]."""
    header, rows = acdata.read_rows(path, "frequency", simulate.SimulationError)
    if "inoise_spectrum" not in header:
        raise simulate.SimulationError(f"{path}: no inoise_spectrum column")
    column = header.index("inoise_spectrum")
    data = []
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(header):
            raise simulate.SimulationError(f"{path}:{number}: {len(fields)} columns for {len(header)} names")
        try:
            point = (float(fields[0]), float(fields[column]))
        except ValueError as error:
            raise simulate.SimulationError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in point):
            raise simulate.SimulationError(f"{path}:{number}: value is not finite")
        data.append(point)
    if len(data) != points:
        raise simulate.SimulationError(f"{path}: {len(data)} points, expected {points}")
    return data


def operating_point_lines(suffix=""):
    lines = "op\nlet vcm_op = v(VCM)\nlet out_op = v(OUT)\nlet tia_out_op = v(xchip.tia_out)\n"
    lines += f"let vref_op = v({VREF})\nlet alc_gate_op = v({ALC_GATE})\n"
    lines += (f'echo "vcm_v{suffix} = $&vcm_op"\necho "out_v{suffix} = $&out_op"\n'
              f'echo "tia_out_v{suffix} = $&tia_out_op"\n'
              f'echo "vref_v{suffix} = $&vref_op"\necho "alc_gate_v{suffix} = $&alc_gate_op"\n')
    for node in CORE_NODES:
        lines += f'let {node}_op = v(xchip.xcore.{node})\necho "core_{node}_v{suffix} = $&{node}_op"\n'
    return lines


OPERATING_POINT_NAMES = ["vcm_v", "out_v", "tia_out_v", "vref_v", "alc_gate_v"] + [f"core_{node}_v" for node in CORE_NODES]


def check_operating_point(figures, where):
    """The solver can settle on a false point, with core nodes beyond the
    rails, that no supply ramp reaches; such a run has no figures."""
    vcm, out = figures.get("vcm_v"), figures.get("out_v")
    if vcm is None or out is None or not 0.3 < vcm < 0.75 or abs(out - vcm) > 0.15:
        raise simulate.SimulationError(f"{where}: implausible operating point (VCM {vcm}, OUT {out})")
    for node in CORE_NODES:
        level = figures.get(f"core_{node}_v")
        if level is None or not 0.1 < level < 1.5:
            raise simulate.SimulationError(f"{where}: implausible operating point (core {node.upper()} at {level} V)")


class Chain:
    """One corner and sample of the chain: its header, cells and run folder."""

    def __init__(self, header, netlist, folder, fixtures=()):
        self.folder = Path(folder)
        self.fixtures = tuple(fixtures)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.netlist = netlist
        self.corner_header = self.folder / "corner_header.spice"
        self.corner_header.write_text(header)
        self.search_header = self.folder / "search_header.spice"
        self.search_header.write_text(trim.search_header(header))
        self.photo_dc = header_param(header, "photo_dc", PHOTO_DC)
        self.flat = macro_drawn(netlist)
        self._starts = {}

    def run(self, deck, name):
        """Run a deck of this chain in its folder, its probes named for its netlist."""
        return simulate.run(flattened(deck) if self.flat else deck, self.folder, name)

    def at_photocurrent(self, current):
        """The same corner and sample with another DC photocurrent, in a subfolder."""
        header = self.corner_header.read_text()
        line = f".param photo_dc={current:.6g}"
        header, count = re.subn(r"(?im)^\.param\s+photo_dc\s*=\s*\S+[ \t]*$", line, header)
        if count == 0:
            header = header.rstrip("\n") + "\n" + line + "\n"
        return Chain(header, self.netlist, self.folder / f"photo_dc_{current * 1e6:.6g}ua", self.fixtures)

    def at_search_conditions(self):
        return self.corner_header.read_text() == self.search_header.read_text()

    def start(self, search=False):
        """A .nodeset file of the state the chain reaches after a supply ramp.

        Newton from zero fails on the chain, and gmin stepping can settle on
        a false point, with core nodes beyond the rails, that no supply ramp
        reaches. Every operating point therefore starts from the end of a
        ramp at the same header, START_S on. VCM is then still settling
        through its filter, but the state is near enough for Newton to
        converge from it. The code is the middle one; the state moves little
        with it. A search at the corner's own supply and temperature (tt)
        shares the corner's ramp.
        """
        key = "search" if search and not self.at_search_conditions() else "corner"
        if key in self._starts:
            return self._starts[key]
        header = self.search_header if key == "search" else self.corner_header
        name = f"start_{key}"

        def deck(step):
            return _head(f"hoappg chain start from a supply ramp, {key} header", header, self.netlist,
                         START_CODE, fixtures=self.fixtures) + f"""Vdd VDD 0 pwl(0 0 20u {{vdd}})
Iph IN 0 dc {self.photo_dc}
{ramp_lines(step, name)}.end
"""
        voltages = ramp_state(deck, lambda text: self.run(text, name), self.folder / f"{name}.raw")
        path = self.folder / f"{name}.spice"
        write_nodesets(voltages, path)
        self._starts[key] = path
        return path

    def head(self, title, code, search=False):
        """The start of a deck of this chain at the code, from its ramp state."""
        header = self.search_header if search else self.corner_header
        return _head(title, header, self.netlist, code, self.start(search), fixtures=self.fixtures)

    def response(self, code, search=False):
        """Transimpedance OUT/photocurrent as [(Hz, complex ohm)]."""
        data, figures, _ = self.ac_run(code, search)
        check_operating_point(figures, f"AC at code {code}")
        return data

    def ac_run(self, code, search=False, core=False, load=True, tia=False, hold_alc=False):
        """One AC run, the operating point it printed, unchecked, and with
        tia the TIA's own response, TIA_OUT/photocurrent (else None).

        With core, the response is the band-pass core's own, OUT/TIA_OUT,
        both against VCM, as the TIA drives it and the references bias it.
        Without load, the 2 pF on OUT is taken off. With hold_alc, ALC_HOLD_F
        from the ALC's gate to VDD holds the gate at its operating point in
        AC and leaves the operating point itself alone.
        """
        header = self.search_header if search else self.corner_header
        name = (f"ac_{'search' if search else 'corner'}_{code}{'_core' if core else ''}{'' if load else '_open'}"
                f"{'_held' if hold_alc else ''}")
        quantity = "(v(OUT) - v(VCM)) / (v(xchip.tia_out) - v(VCM))" if core else "v(OUT) - v(VCM)"
        unload = "" if load else "alter cload 1e-18\n"
        tia_lines = f"let t = v(xchip.tia_out)\nwrdata {name}_tia_out.txt t\n" if tia else ""
        hold = f"Calc_hold {ALC_GATE} VDD {ALC_HOLD_F:g}\n" if hold_alc else ""
        deck = _head(f"hoappg chain AC, code {code}", header, self.netlist, code, self.start(search),
                     fixtures=self.fixtures)
        deck += f"""Vdd VDD 0 {{vdd}}
Iph IN 0 dc {self.photo_dc} ac 1
{hold}.control
{operating_point_lines()}{unload}ac dec {AC_POINTS_PER_DECADE} {AC_START} {AC_STOP}
let h = {quantity}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt h
{tia_lines}echo "run_done = 1"
.endc
.end
"""
        figures = self.run(deck, name)
        points = sweep_points(AC_POINTS_PER_DECADE)
        data = acdata.read_wrdata(self.folder / f"{name}.txt", points, AC_START, AC_STOP)
        tia_data = acdata.read_wrdata(self.folder / f"{name}_tia_out.txt", points, AC_START, AC_STOP) if tia else None
        return data, figures, tia_data

    def responses(self, codes, search=False):
        """Transimpedance at each code, {code: [(Hz, complex ohm)]}, from one run.

        alterparam and reset move the trim pins from code to code, so the
        netlist and the kit's models are read once. Each code's operating
        point is checked as in response().
        """
        header = self.search_header if search else self.corner_header
        name = f"ac_{'search' if search else 'corner'}_codes"
        deck = _head(f"hoappg chain AC, codes {codes[0]} to {codes[-1]}", header, self.netlist, codes[0],
                     self.start(search), fixtures=self.fixtures)
        deck += f"Vdd VDD 0 {{vdd}}\nIph IN 0 dc {self.photo_dc} ac 1\n.control\n"
        deck += "set wr_singlescale\nset wr_vecnames\n"
        for code in codes:
            deck += f"alterparam code={code}\nreset\n{operating_point_lines(f'_code{code}')}"
            deck += f"ac dec {AC_POINTS_PER_DECADE} {AC_START} {AC_STOP}\nlet h = v(OUT) - v(VCM)\n"
            deck += f"wrdata {name}_{code}.txt h\ndestroy all\n"
        deck += 'echo "run_done = 1"\n.endc\n.end\n'
        figures = self.run(deck, name)
        points = sweep_points(AC_POINTS_PER_DECADE)
        data = {}
        for code in codes:
            level = {key: figures[f"{key}_code{code}"] for key in OPERATING_POINT_NAMES if f"{key}_code{code}" in figures}
            check_operating_point(level, f"AC at code {code}")
            data[code] = acdata.read_wrdata(self.folder / f"{name}_{code}.txt", points, AC_START, AC_STOP)
        return data

    def bandpass(self, code, search=False):
        return biquad.measure_bandpass(self.response(code, search))

    def trim(self):
        return trim.search(lambda c: self.bandpass(c, search=True).f0)

    def conductances(self, code):
        """{"g_rf": S, "g_g1": S, ...} of copies of Rf and the arrays biased at the code."""
        deck = f"* hoappg conductance of Rf and the arrays at code {code}\n"
        deck += f".include {self.corner_header}\n.include {self.netlist}\n.param code={code}\n"
        deck += "".join(f".include {ROOT / path}\n" for path in PROBE_FILES)
        deck += _probe_lines() + ".control\nop\n"
        for part in BODY_PARTS:
            deck += f"let g_{part} = abs(i(Vprobe_{part}_a)) / {PROBE_V}\necho \"g_{part} = $&g_{part}\"\n"
        deck += 'echo "run_done = 1"\n.endc\n.end\n'
        return simulate.run(deck, self.folder, f"noise_probe_{code}")

    def noise_at(self, code, xhigh_share, frequency=TONE_HZ):
        """Input-referred photocurrent noise in A/rtHz, with its shares.

        The body of res_xhigh_po is an expression-valued resistor, which
        ngspice's .noise treats as silent. Its thermal noise is therefore
        added here for Rf and the three arrays: each part's noise current
        4kT G is injected across it in AC runs at the same operating point,
        with G read from a copy of the part biased at the same code. An
        array unit holds xhigh_share of its resistance in res_xhigh_po and
        the rest in res_high_po, whose body ngspice does make noisy, so the
        arrays' injection is 4kT G xhigh_share. The other devices' shares
        come from ngspice's own device noise.

        The injections are also swept over the .noise grid, and the spectrum
        with the bodies added at every point goes to noise_CODE_spectrum.txt.
        """
        conductance = self.conductances(code)

        name = f"noise_{code}"
        deck = _head(f"hoappg chain noise, code {code}", self.corner_header, self.netlist, code,
                     self.start(), fixtures=self.fixtures)
        deck += f"Vdd VDD 0 {{vdd}}\nIph IN 0 dc {self.photo_dc} ac 1\n" + INJECTION_LINES
        deck += f"""
.control
{operating_point_lines()}noise v(OUT,VCM) Iph dec {NOISE_POINTS_PER_DECADE} {AC_START} {AC_STOP} 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata {name}_devices.txt all
let point = -1
let index = 0
while index < length(frequency)
  if abs(frequency[index] / {frequency} - 1) < 1e-6
    let point = index
  end
  let index = index + 1
end
let input_noise = inoise_spectrum[point]
echo "input_noise = $&input_noise"
"""
        sources = ["Iph"] + [f"Iinj_{part}" for part in BODY_PARTS]
        for source in sources:
            deck += "".join(f"alter @{other}[acmag]={1 if other == source else 0}\n" for other in sources)
            deck += f"ac lin 1 {frequency} {frequency}\nlet z = mag(v(OUT) - v(VCM))\n"
            deck += f"echo \"z_{source.lower()} = $&z\"\n"
        for source in sources:
            deck += "".join(f"alter @{other}[acmag]={1 if other == source else 0}\n" for other in sources)
            deck += f"ac dec {NOISE_POINTS_PER_DECADE} {AC_START} {AC_STOP}\nlet h = v(OUT) - v(VCM)\n"
            deck += f"wrdata {name}_{source.lower()}.txt h\n"
        deck += 'echo "run_done = 1"\n.endc\n.end\n'
        figures = self.run(deck, name)
        check_operating_point(figures, name)
        silent = {part: conductance[f"g_{part}"] * (1 if part == "rf" else xhigh_share) for part in BODY_PARTS}
        parts = {part: (conductance[f"g_{part}"], figures[f"z_iinj_{part}"] / figures["z_iph"])
                 for part in BODY_PARTS}
        injected = {part: (silent[part], ratio) for part, (_, ratio) in parts.items()}
        temperature = self.temperature()
        self._write_spectrum(name, sources, silent, temperature)
        return NoiseResult(
            total=noise.with_body_noise(figures["input_noise"], temperature, injected),
            parts=parts,
            bodies=noise.body_shares(temperature, injected),
            devices=noise.device_shares(self.folder / f"{name}_devices.txt", frequency, figures["z_iph"]))

    def _write_spectrum(self, name, sources, silent, temperature):
        points = sweep_points(NOISE_POINTS_PER_DECADE)
        transfers = {source: acdata.read_wrdata(self.folder / f"{name}_{source.lower()}.txt", points,
                                                AC_START, AC_STOP)
                     for source in sources}
        lines = ["# input-referred noise of the chain with the resistor bodies, written by hoappg.chain",
                 "frequency total_a_rthz devices_a_rthz"]
        for index, (hertz, devices) in enumerate(read_input_noise(self.folder / f"{name}_devices.txt", points)):
            gains = {source: data[index] for source, data in transfers.items()}
            if not all(math.isclose(point, hertz, rel_tol=1e-6) for point, _ in gains.values()):
                raise simulate.SimulationError(f"{name}: AC and noise points differ at {hertz:g} Hz")
            photo = abs(gains["Iph"][1])
            parts = {part: (silent[part], abs(gains[f"Iinj_{part}"][1]) / photo) for part in BODY_PARTS}
            total = noise.with_body_noise(devices, temperature, parts)
            lines.append(f"{hertz:.10e} {total:.10e} {devices:.10e}")
        (self.folder / f"{name}_spectrum.txt").write_text("\n".join(lines) + "\n")

    def temperature(self):
        match = re.search(r"(?im)^\.temp\s+(\S+)", self.corner_header.read_text())
        if not match:
            raise simulate.SimulationError("corner header has no .temp line")
        return float(match.group(1))

    def transient(self, name, code, photocurrent, stop, start, step, ramp=False, probes=(), waves=()):
        """v(OUT) - v(VCM) after start, sampled every step, and the probes' extremes.

        step is also the largest time step that ngspice may take. Each of
        waves, a (label, node) pair, is written as sampled to NAME_LABEL.txt.
        """
        supply = ("Vdd VDD 0 pwl(0 0 20u {vdd})" if ramp else "Vdd VDD 0 {vdd}")
        deck = _head(f"hoappg chain transient {name}, code {code}", self.corner_header, self.netlist, code,
                     None if ramp else self.start(), fixtures=self.fixtures)
        deck += f"{supply}\nIph IN 0 {photocurrent}\n.control\n"
        # From a ramp the whole run is kept, so that the start-up of VCM can
        # be timed against its level after start, where the figures below
        # come from.
        deck += f"tran {step:g} {stop} {0 if ramp else start} {step:g}{' uic' if ramp else ''}\n"
        deck += f"meas tran vcm_v avg v(VCM) from={start}\necho \"vcm_v = $&vcm_v\"\n"
        if ramp:
            deck += (f"let vcm_off = abs(v(VCM) - vcm_v) - {VCM_TOLERANCE}\n"
                     "meas tran vcm_start when vcm_off=0 cross=last\n"
                     "let vcm_start_us = 1e6 * vcm_start\n"
                     "echo \"vcm_start_us = $&vcm_start_us\"\n")
        deck += "linearize\nlet vo = v(OUT) - v(VCM)\nset wr_singlescale\nset wr_vecnames\n"
        deck += f"wrdata {name}.txt vo\n"
        for label, node in waves:
            deck += f"let {label} = {node}\nwrdata {name}_{label}.txt {label}\n"
        for label, node in probes:
            deck += f"meas tran {label}_max max {node}\necho \"{label}_max = $&{label}_max\"\n"
            deck += f"meas tran {label}_min min {node}\necho \"{label}_min = $&{label}_min\"\n"
        deck += "echo \"run_done = 1\"\n.endc\n.end\n"
        figures = self.run(deck, name)
        return spectrum.read_wave(self.folder / f"{name}.txt"), figures
