"""Command benches of the chain: all but trim_map, core_ac and model trim it
first; trim_map reads f0 at every code, core_ac the core at the nominal code,
and model fits the model and trims on it."""

import argparse
import cmath
import math
import re
import sys
import tomllib

from . import biquad, chain, model, noise, simulate, spectrum, trim, units
from . import ambient
from .psrr import bench_psrr
from .simulate import show

LIMITS = simulate.ROOT / "signoff" / "hoappg.limits.toml"
TONE_PEAK_A = 0.5e-6
WINDOW_PERIODS = 20
# 100 ns reads the tone's gain within 0.005 dB, and VCM within 0.01 mV, of
# a 20 ns run.
TONE_STEP_S = 100e-9
# THD moves by 0.09 dB between 20 and 50 ns steps, so it keeps 20 ns. It
# reads the same from any window that opens 100 us or more into the tone.
THD_STEP_S = 20e-9
SETTLE_S = 100e-6
# A photodiode's current never goes below zero, so the tone also runs on a DC
# of its peak plus PHYSICAL_MARGIN_A, and at the top of the ALC's range.
PHYSICAL_MARGIN_A = 0.3e-6
# VCM settles through its stack filter with a time constant of about
# 0.12 ms, within 25 mV by 0.45 ms at the slowest corner and within 0.05 mV
# of its level by 1.2 ms, where the tone is read. A VCM still moving then is
# read again from LATE_START_S, the most that the vcm_start row allows.
START_S = 1.2e-3
LATE_START_S = 1.5e-3
DEVICE_FLOOR_A = 0.05e-12
SHARES_TOLERANCE = 0.02
# The high_po pieces of the units must be as noisy in .noise as 4kT G of
# their share, or the injection of the xhigh_po share alone counts too little.
HIGH_PO_TOLERANCE = 0.2
CORE_PATH = "xchip.xcore."
FRONT_PATH = "xchip.xfront."
ALC_PATH = FRONT_PATH + "xalc."
ALC_GROUPS = {"alc_source": r"xmsrc|xrsrc", "alc_sink": r"xns\d+|xrs\d+", "alc": r".+"}
# The front's extraction numbers its devices, so there a device is the ALC's
# by its nets: one of the ALC's own, or its bias input, and none of another
# block's.
ALC_NET_GROUPS = {"alc_source": r"xalc_src", "alc_sink": r"xalc_(ss|rs\d+)", "alc": r"xalc_\w+|ib_alc"}
BLOCK_NET = re.compile(r"(xtia|xalc|xbias|xbuf)_")
ARRAY_PARTS = ("g1", "g2", "g3")



def row_limits(names):
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    return {name: (rows[name].get("min", -math.inf), rows[name].get("max", math.inf)) for name in names}


def filter_figures(bandpass):
    return {"f0": bandpass.f0 / 1e3, "q": bandpass.q, "gain": bandpass.gain_db}


def signed_off_chain(fixtures=()):
    """The chain at the corner and sample that signoff gives this run.

    fixtures are SPICE files of blocks that the run's netlist lacks, such as
    the TIA and the references when only the core is signed off.
    """
    return chain.Chain(*simulate.sign_off_files(), fixtures=fixtures)


def trimmed_chain(fixtures=()):
    line = signed_off_chain(fixtures)
    code, measured = line.trim()
    for searched in sorted(measured):
        show(f"search_f0_khz_code{searched}", measured[searched] / 1e3)
    show("code", code)
    return line, code


def bench_trim(line, code):
    bandpass = line.bandpass(code)
    figures = filter_figures(bandpass)
    show("f0_khz", figures["f0"])
    show("q", figures["q"])
    show("gain_dbohm", figures["gain"])
    show("gain_sign", math.copysign(1, bandpass.gain))
    return figures


def bench_mismatch(line, code):
    figures = bench_trim(line, code)
    limits = row_limits(["f0", "q", "gain"])
    met = all(low <= figures[name] <= high for name, (low, high) in limits.items())
    show("pass", 1 if met else 0)


def bench_noise(line, code):
    found, share = unit_share(line)
    show("units_compensated", share.count)
    show("x_xhigh", share.mean)
    result = line.noise_at(code, share.mean)
    for part, (conductance, ratio) in result.parts.items():
        show(f"{part}_us", conductance * 1e6)
        show(f"{part}_transfer", ratio)
        show(f"{part}_pa", result.bodies[part] * 1e12)
    show("in_noise_pa", result.total * 1e12)

    # high_po pieces of the units, from ngspice's own device noise
    if found.pairs:
        names = {high.name.lower() for _, high, _ in found.pairs}
        pieces = [value for instance, value in result.devices.items()
                  if instance.startswith(CORE_PATH) and instance.rsplit(".", 1)[-1] in names]
        measured = math.sqrt(sum(value ** 2 for value in pieces))
        expected = noise.body_shares(line.temperature(), {
            part: (result.parts[part][0] * (1 - share.mean), result.parts[part][1]) for part in ARRAY_PARTS})
        expected = math.sqrt(sum(value ** 2 for value in expected.values()))
        show("high_po_pieces", len(pieces))
        show("high_po_pa", measured * 1e12)
        show("high_po_expected_pa", expected * 1e12)
        if abs(measured / expected - 1) > HIGH_PO_TOLERANCE:
            raise simulate.SimulationError(
                f"the units' high_po pieces give {measured * 1e12:.4g} pA/rtHz in .noise "
                f"against {expected * 1e12:.4g} from 4kT G")

    for name, share in alc_shares(result.devices, front_nets(line)).items():
        show(f"{name}_pa", share * 1e12)

    listed, rest = noise.ranked(result.devices, DEVICE_FLOOR_A)
    for instance, share in listed:
        show(f"dev_{noise.figure_name(instance)}_pa", share * 1e12)
    show("dev_rest_pa", rest * 1e12)

    # The shares must add up to the total, or the device table is misread.
    shares = [*result.devices.values(), *result.bodies.values()]
    added = math.sqrt(sum(share ** 2 for share in shares))
    show("shares_rss_pa", added * 1e12)
    if abs(added / result.total - 1) > SHARES_TOLERANCE:
        raise simulate.SimulationError(
            f"device shares add to {added * 1e12:.4g} pA/rtHz against {result.total * 1e12:.4g}")


def tone_amplitude(line, code):
    """The photocurrent's peak that gives 0.4 Vpp at OUT at the code."""
    amplitude = chain.OUT_PEAK_V / abs(line.bandpass(code).gain)
    show("tone_peak_ua", 1e6 * amplitude)
    return amplitude


def alc_groups(instance, front_nets):
    """The ALC groups that a device of the chain's noise belongs to.

    front_nets maps each device of the front's extraction to its nets, or is
    None when the front comes from its schematic.
    """
    if instance.startswith(ALC_PATH):
        device = instance[len(ALC_PATH):].split(".")[0]
        return [name for name, pattern in ALC_GROUPS.items() if re.fullmatch(pattern, device)]
    device = instance[len(FRONT_PATH):]
    if front_nets is None or not instance.startswith(FRONT_PATH) or "." in device:
        return []
    if device not in front_nets:
        raise simulate.SimulationError(f"{instance} is no device of the front's netlist")
    nets = front_nets[device]
    if {match.group(1) for match in map(BLOCK_NET.match, nets) if match} - {"xalc"}:
        return []
    return [name for name, pattern in ALC_NET_GROUPS.items()
            if any(re.fullmatch(pattern, net) for net in nets)]


def front_nets(line):
    """Nets of each device of the front's extraction, or None for its schematic."""
    scopes = units.parse([line.netlist, *(simulate.ROOT / path for path in line.fixtures)])
    front = scopes.get("front")
    if front is None:
        raise simulate.SimulationError("the run's netlist has no front")
    devices = {device.name.lower(): device.nodes for device in front.devices}
    return None if "xalc" in devices else devices


def alc_shares(devices, nets=None):
    """The ALC's source, its standing sink and the whole ALC, each added in power.

    The source is its device and degeneration resistor, the sink its devices
    and resistors. A run without them has no ALC, which fails.
    """
    groups = {name: [] for name in ALC_GROUPS}
    for instance, share in devices.items():
        for name in alc_groups(instance, nets):
            groups[name].append(share)
    empty = [name for name, shares in groups.items() if not shares]
    if empty:
        raise simulate.SimulationError(f"no noise from the ALC's {', '.join(empty)} in .noise")
    return {name: math.sqrt(sum(share ** 2 for share in shares)) for name, shares in groups.items()}


def bench_noise_top(line, code):
    """Input noise at the top of the ALC's range, with the ALC's shares."""
    _, share = unit_share(line)
    other = line.at_photocurrent(ambient.TOP_DC_A)
    show("photo_dc_ua", 1e6 * other.photo_dc)
    result = other.noise_at(code, share.mean)
    show("in_noise_pa", result.total * 1e12)
    for name, value in alc_shares(result.devices, front_nets(line)).items():
        show(f"{name}_pa", value * 1e12)


def bench_thd(line, code):
    thd_run(line, code, tone_amplitude(line, code))


def bench_thd_physical(line, code):
    """THD on a DC of the tone's peak plus a margin, so that the photocurrent
    never goes below zero, as a photodiode's never does."""
    amplitude = tone_amplitude(line, code)
    other = line.at_photocurrent(amplitude + PHYSICAL_MARGIN_A)
    show("photo_dc_ua", 1e6 * other.photo_dc)
    thd_run(other, code, amplitude)


def bench_thd_top(line, code):
    """THD at the top of the ALC's range."""
    amplitude = tone_amplitude(line, code)
    other = line.at_photocurrent(ambient.TOP_DC_A)
    show("photo_dc_ua", 1e6 * other.photo_dc)
    thd_run(other, code, amplitude)


def thd_run(line, code, amplitude):
    stop = SETTLE_S + WINDOW_PERIODS / chain.TONE_HZ
    wave, figures = line.transient(
        "thd", code, f"dc {line.photo_dc} sin({line.photo_dc} {amplitude:.6g} {chain.TONE_HZ:g})",
        stop, SETTLE_S, THD_STEP_S, probes=[("tia_out", "v(xchip.tia_out)"), ("z", "v(xchip.xcore.z)")])
    distortion, fundamental = spectrum.thd(wave, chain.TONE_HZ, WINDOW_PERIODS)
    show("out_peak_v", fundamental)
    show("thd_dbc", distortion)
    for name in ("tia_out_max", "tia_out_min", "z_max", "z_min"):
        show(name, figures[name])


def bench_tone(line, code):
    for name, start in (("tone", START_S), ("tone_late", LATE_START_S)):
        stop = start + WINDOW_PERIODS / chain.TONE_HZ
        wave, figures = line.transient(
            name, code, f"dc 0 sin({line.photo_dc} {TONE_PEAK_A:g} {chain.TONE_HZ:g})",
            stop, start, TONE_STEP_S, ramp=True, waves=[("tia_out", "v(xchip.tia_out)")])
        # A TIA_OUT still off its level at the end of the first window is
        # read again from the later one, and fails only there.
        try:
            tia_out_start_us = 1e6 * ambient.tone_start(line.folder / f"{name}_tia_out.txt", start, stop,
                                                        chain.TONE_HZ)
        except ambient.SettleError as error:
            if start == LATE_START_S:
                raise
            print(f"tone: TIA_OUT has not settled by {1e6 * stop:g} us: {error}", file=sys.stderr)
            continue
        if max(figures["vcm_start_us"], tia_out_start_us) < 1e6 * start:
            break
        print(f"tone: VCM settled at {figures['vcm_start_us']:.6g} us and TIA_OUT at {tia_out_start_us:.6g} us, "
              f"one inside the window from {1e6 * start:g} us", file=sys.stderr)
    amplitude = abs(spectrum.harmonic(wave, chain.TONE_HZ, WINDOW_PERIODS))
    show("window_us", 1e6 * start)
    show("vcm_start_us", figures["vcm_start_us"])
    show("tia_out_start_us", tia_out_start_us)
    show("vcm_v", figures["vcm_v"])
    show("out_tone_v", amplitude)
    show("gain_dbohm", 20 * math.log10(amplitude / TONE_PEAK_A))


def bench_core_ac(fixtures=()):
    """The core at the nominal code, driven by the TIA, with 2 pF on OUT and open.

    The DC level of OUT against VCM comes first, from the operating point
    of the same run. A core that has latched shows it there, and has no
    band-pass response to measure, so its Q figures are then left out and
    their rows stay unmeasured.
    """
    line = signed_off_chain(fixtures)
    results = {}
    for load, suffix in ((True, ""), (False, "_open")):
        data, level, _ = line.ac_run(trim.NOMINAL_CODE, core=True, load=load)
        show(f"core_out_offset_mv{suffix}", 1e3 * (level["out_v"] - level["vcm_v"]))
        try:
            bandpass = biquad.measure_bandpass(data)
        except biquad.FitError as error:
            print(f"core_ac: no band-pass response at code {trim.NOMINAL_CODE}{suffix}: {error}", file=sys.stderr)
            continue
        results[suffix] = bandpass
        show(f"core_f0_khz{suffix}", bandpass.f0 / 1e3)
        show(f"core_q{suffix}", bandpass.q)
        show(f"core_gain_db{suffix}", bandpass.gain_db)
        show(f"core_phase_deg{suffix}", math.degrees(cmath.phase(biquad.response_at(data, bandpass.f0))))
    if len(results) == 2:
        show("core_q_shift_pct", 100 * (results[""].q / results["_open"].q - 1))


def bench_trim_map(fixtures=()):
    """f0 at every code against f0 at the nominal code, at the corner itself."""
    line = signed_off_chain(fixtures)
    responses = line.responses(list(trim.CODES))
    f0 = [biquad.measure_bandpass(responses[code]).f0 for code in trim.CODES]
    nominal = f0[trim.NOMINAL_CODE]
    for code, value in enumerate(f0):
        show(f"f0_khz_code{code}", value / 1e3)
    show("f0_nominal_khz", nominal / 1e3)
    show("span_low_pct", 100 * (f0[0] / nominal - 1))
    show("span_high_pct", 100 * (f0[31] / nominal - 1))
    show("step_pct", max(100 * abs(b - a) / nominal for a, b in zip(f0, f0[1:])))


def bench_model(fixtures=()):
    """The model fitted at the corner from block runs, against the transistors.

    The fit is made at the nominal code. Both are then measured at that code
    and at the code that the trim search picks on the transistors.
    """
    line = signed_off_chain(fixtures)
    params, nominal, held = model.fit(line)
    for name in model.PARAMETERS:
        show(model.figure_name(name), params[name] * model.SCALES[name][1])
    for name, current in held.items():
        show(f"held_{name}_ua", current * 1e6)

    code, _ = line.trim()
    show("code", code)
    measured = {trim.NOMINAL_CODE: nominal, code: line.bandpass(code)}
    codes = sorted(measured)
    # The integrator needs a DC path of its own when the ALC is taken out,
    # and any pole gives it one.
    without_alc = {**params, "alc_fu": 0, "alc_fl": 1}
    *found, alone = model.bandpasses(line.folder, "model_codes",
                                     [(params, c) for c in codes] + [(without_alc, code)])
    predicted = dict(zip(codes, found))
    for c in codes:
        suffix = "" if c == code else "_nominal"
        show(f"transistor_f0_khz{suffix}", measured[c].f0 / 1e3)
        show(f"model_f0_khz{suffix}", predicted[c].f0 / 1e3)
        show(f"transistor_q{suffix}", measured[c].q)
        show(f"model_q{suffix}", predicted[c].q)
        show(f"transistor_gain_dbohm{suffix}", measured[c].gain_db)
        show(f"model_gain_dbohm{suffix}", predicted[c].gain_db)
        show(f"f0_error_pct{suffix}", 100 * (predicted[c].f0 / measured[c].f0 - 1))
        show(f"q_error_pct{suffix}", 100 * (predicted[c].q / measured[c].q - 1))
    show("alc_f0_shift_pct", 100 * (predicted[code].f0 / alone.f0 - 1))
    show("alc_q_shift_pct", 100 * (predicted[code].q / alone.q - 1))
    show("alc_gain_shift_db", predicted[code].gain_db - alone.gain_db)

    kit_coefficients(line, params)


def unit_share(line, search=False):
    """The array units that the run simulates, and their xhigh_po share."""
    netlists = [line.netlist, *(simulate.ROOT / path for path in line.fixtures)]
    header = line.search_header if search else line.corner_header
    return units.measure(netlists, header, line.folder, f"unit_pieces_{'search' if search else 'corner'}")


def kit_coefficients(line, params):
    """f0 and gain on the model with res_xhigh_po's coefficients, which the
    transistor runs lack, at the corner's temperature. The code is trimmed
    on the model fitted at 1.8 V and 27 C on the corner's process and held.
    """
    _, share = unit_share(line)
    show("units_compensated", share.count)
    show("x_xhigh", share.mean)
    show("x_xhigh_spread", share.high - share.low)
    law = units.kit_law(line.corner_header.read_text(), share.mean)
    show("xhigh_tc1_ppm", law["tc1"] * 1e6)

    # trim on the model
    if line.at_search_conditions():
        search_params, search_share = params, share
    else:
        search_params, _, _ = model.fit(line, search=True)
        _, search_share = unit_share(line, search=True)
    search_law = units.kit_law(line.search_header.read_text(), search_share.mean)
    codes = model.bandpasses(line.folder, "model_kit_search",
                             [({**search_params, **search_law}, code) for code in trim.CODES], trim.SEARCH_TEMP)
    code, _ = trim.search(lambda c: codes[c].f0)
    show("code_kit_tc", code)

    # held at the corner
    (held,) = model.bandpasses(line.folder, "model_kit_corner", [({**params, **law}, code)], line.temperature())
    show("f0_kit_tc_trim_khz", codes[code].f0 / 1e3)
    show("f0_kit_tc_khz", held.f0 / 1e3)
    show("f0_kit_tc_drift_pct", 100 * (held.f0 / codes[code].f0 - 1))
    show("q_kit_tc", held.q)
    show("gain_kit_tc_dbohm", held.gain_db)


BENCHES = {"trim": bench_trim, "mismatch": bench_mismatch, "noise": bench_noise,
           "thd": bench_thd, "thd_physical": bench_thd_physical, "thd_top": bench_thd_top,
           "noise_top": bench_noise_top, "tone": bench_tone, "psrr": bench_psrr,
           "dc_range": ambient.bench_dc_range, "alc_step": ambient.bench_alc_step}
UNTRIMMED = {"trim_map": bench_trim_map, "core_ac": bench_core_ac, "model": bench_model}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hoappg.bench")
    parser.add_argument("bench", choices=sorted(BENCHES) + sorted(UNTRIMMED))
    parser.add_argument("--fixture", nargs="+", default=[], metavar="FILE",
                        help="SPICE file of a block that the run's netlist lacks")
    arguments = parser.parse_args(argv)
    if arguments.bench in UNTRIMMED:
        UNTRIMMED[arguments.bench](arguments.fixture)
        return 0
    line, code = trimmed_chain(arguments.fixture)
    BENCHES[arguments.bench](line, code)
    return 0


if __name__ == "__main__":
    sys.exit(main())
