"""Benches of the ambient-light cancellation loop: TIA_OUT on its target over the DC photocurrent, and its settling."""

import math
import os

from . import biquad, chain, simulate, spectrum
from .simulate import show

RF_CURRENT_A = 1e-6     # the loop holds this current in Rf
TOLERANCE_V = 0.025
TOP_DC_A = 10e-6     # the top of the ALC's range
DC_POINTS_A = (0.0, 1e-6, TOP_DC_A)
GOAL_DC_A = 20e-6
GOAL_CORNERS = ("tt",)
STEP_EDGE_S = 1e-6
STEP_AT_S = 0.1e-3
# The hold is twice the row's 2 ms. A settling time is accepted only if
# TIA_OUT then stays within the band for DWELL_S before the next edge or
# the end of the run, so a loop still creeping into the band fails.
STEP_HOLD_S = 4e-3
DWELL_S = 1e-3
# At 1 and 0.5 us the settling times at tt move by less than 0.02 us. The
# run integrates by Gear's method, because at this step the trapezoidal rule
# let the step down at slow_hot run away to TIA_OUT above VDD, as it did the
# chain's start ramp.
STEP_MAX_S = 2e-6


class SettleError(ValueError):
    pass



def dc_label(amperes):
    return f"{round(amperes * 1e6)}ua"


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)


def worsts(results):
    """The row figures over [(offset in mV, band-pass)] at each DC photocurrent."""
    offsets = [offset for offset, _ in results]
    filters = [bandpass for _, bandpass in results]
    return {
        "tia_out_offset_worst_mv": worst(offsets),
        "f0_low_khz": min(bandpass.f0 for bandpass in filters) / 1e3,
        "f0_high_khz": max(bandpass.f0 for bandpass in filters) / 1e3,
        "q_low": min(bandpass.q for bandpass in filters),
        "q_high": max(bandpass.q for bandpass in filters),
        "gain_low_dbohm": min(bandpass.gain_db for bandpass in filters),
        "gain_high_dbohm": max(bandpass.gain_db for bandpass in filters),
    }


# SETTLING


def check_wave(wave):
    if len(wave) < 2:
        raise SettleError(f"{len(wave)} samples")
    for time, value in wave:
        if not (math.isfinite(time) and math.isfinite(value)):
            raise SettleError(f"sample ({time}, {value}) is not finite")
    for (before, _), (after, _) in zip(wave, wave[1:]):
        if after < before:
            raise SettleError(f"time runs back from {before:g} to {after:g} s")


def settled_at(wave, start, stop, tolerance, dwell=0.0):
    """The time after which the wave stays within +-tolerance up to stop.

    wave is [(s, error)] against the target. The wave must cover start to
    stop. The crossing is interpolated between samples. A wave that is
    still outside the band at stop, or that enters it less than dwell
    before stop, has not settled and fails.
    """
    check_wave(wave)
    if wave[0][0] > start or wave[-1][0] < stop * (1 - 1e-9):
        raise SettleError(f"the wave covers {wave[0][0]:g} to {wave[-1][0]:g} s, not {start:g} to {stop:g} s")
    span = [(time, value) for time, value in wave if start <= time <= stop]
    if len(span) < 2:
        raise SettleError(f"{len(span)} samples from {start:g} to {stop:g} s")
    outside = [index for index, (_, value) in enumerate(span) if abs(value) > tolerance]
    if not outside:
        return start
    last = outside[-1]
    if last == len(span) - 1:
        raise SettleError(f"still {span[-1][1] * 1e3:.4g} mV off at {stop:g} s")
    (time_out, value_out), (time_in, value_in) = span[last], span[last + 1]
    edge = math.copysign(tolerance, value_out)
    crossing = time_out + (time_in - time_out) * (value_out - edge) / (value_out - value_in)
    if stop - crossing < dwell:
        raise SettleError(f"within {tolerance * 1e3:g} mV only from {crossing:g} s, less than "
                          f"{dwell:g} s before {stop:g} s")
    return crossing


def period_mean(wave, period):
    """The mean over the period that ends at each sample, from evenly spaced samples."""
    check_wave(wave)
    step = wave[1][0] - wave[0][0]
    for (before, _), (after, _) in zip(wave, wave[1:]):
        if not math.isclose(after - before, step, rel_tol=1e-3):
            raise SettleError("samples are not evenly spaced")
    count = round(period / step)
    if count < 2 or count > len(wave):
        raise SettleError(f"a period of {period:g} s is {count} samples of {len(wave)}")
    total = sum(value for _, value in wave[:count])
    means = [(wave[count - 1][0], total / count)]
    for index in range(count, len(wave)):
        total += wave[index][1] - wave[index - count][1]
        means.append((wave[index][0], total / count))
    return means


def tone_start(path, start, stop, frequency):
    """When TIA_OUT, averaged over each period of the tone, settles within
    TOLERANCE_V of its level from start to stop, in seconds from the ramp.

    The tone itself is +-50 mV at TIA_OUT, more than the band, so only the
    mean over each period is compared.
    """
    try:
        wave = spectrum.read_wave(path)
    except spectrum.SpectrumError as error:
        raise SettleError(str(error)) from error
    means = period_mean(wave, 1 / frequency)
    window = [value for time, value in wave if time >= start]
    if not window:
        raise SettleError(f"{path}: no samples after {start:g} s")
    level = sum(window) / len(window)
    return settled_at([(time, value - level) for time, value in means], means[0][0], stop, TOLERANCE_V)


# CHAIN AT A DC PHOTOCURRENT


def rf_ohm(line, code):
    """Rf from its biased copy, as the noise bench reads it."""
    conductance = line.conductances(code)["g_rf"]
    if not conductance > 0:
        raise simulate.SimulationError(f"Rf probe reads {conductance} S")
    return 1 / conductance


def offset_mv(levels, rf):
    return 1e3 * (levels["tia_out_v"] - levels["vref_v"] - RF_CURRENT_A * rf)


# BENCHES


def bench_dc_range(line, code):
    rf = rf_ohm(line, code)
    show("rf_kohm", rf / 1e3)
    goal = os.environ.get("SIGNOFF_CORNER") in GOAL_CORNERS
    results = {}
    for amperes in DC_POINTS_A + ((GOAL_DC_A,) if goal else ()):
        label = dc_label(amperes)
        held = line.at_photocurrent(amperes)
        data, levels, _ = held.ac_run(code)
        chain.check_operating_point(levels, f"AC at code {code}, {label}")
        bandpass = biquad.measure_bandpass(data)
        results[amperes] = (offset_mv(levels, rf), bandpass)
        show(f"tia_out_offset_mv_{label}", results[amperes][0])
        show(f"alc_gate_v_{label}", levels["alc_gate_v"])
        show(f"f0_khz_{label}", bandpass.f0 / 1e3)
        show(f"q_{label}", bandpass.q)
        show(f"gain_dbohm_{label}", bandpass.gain_db)

    for name, value in worsts([results[amperes] for amperes in DC_POINTS_A]).items():
        show(name, value)


def bench_alc_step(line, code):
    rf = rf_ohm(line, code)
    show("rf_kohm", rf / 1e3)
    dark = line.at_photocurrent(0.0)
    up = STEP_AT_S
    down = up + STEP_HOLD_S
    stop = down + STEP_HOLD_S
    source = (f"pwl(0 0 {up:g} 0 {up + STEP_EDGE_S:g} {TOP_DC_A:g} "
              f"{down:g} {TOP_DC_A:g} {down + STEP_EDGE_S:g} 0)")
    name = f"alc_step_{code}"
    deck = dark.head(f"hoappg ALC step of {TOP_DC_A * 1e6:g} uA, code {code}", code)
    deck += f"Vdd VDD 0 {{vdd}}\nIph IN 0 {source}\n.option method=gear\n.control\n"
    deck += f"save xchip.tia_out {chain.VREF} {chain.ALC_GATE}\n"
    deck += f"tran {STEP_MAX_S:g} {stop:g} 0 {STEP_MAX_S:g}\n"
    deck += f"let error = v(xchip.tia_out) - v({chain.VREF}) - {RF_CURRENT_A * rf:.9g}\n"
    for label, node in (("tia_out", "v(xchip.tia_out)"), ("alc_gate", f"v({chain.ALC_GATE})")):
        deck += f"meas tran {label}_max max {node}\necho \"{label}_max_v = $&{label}_max\"\n"
        deck += f"meas tran {label}_min min {node}\necho \"{label}_min_v = $&{label}_min\"\n"
    deck += f"set wr_singlescale\nset wr_vecnames\nwrdata {name}.txt error\n"
    deck += 'echo "run_done = 1"\n.endc\n.end\n'
    figures = simulate.run(deck, dark.folder, name)

    try:
        wave = spectrum.read_wave(dark.folder / f"{name}.txt")
    except spectrum.SpectrumError as error:
        raise SettleError(str(error)) from error
    before = [value for time, value in wave if time <= up]
    if not before:
        raise SettleError("no samples before the step up")
    if abs(worst(before)) > TOLERANCE_V:
        raise SettleError(f"TIA_OUT is {1e3 * worst(before):.4g} mV off its target before the step up")
    rise = settled_at(wave, up, down, TOLERANCE_V, DWELL_S) - up
    fall = settled_at(wave, down, stop, TOLERANCE_V, DWELL_S) - down
    for label in ("tia_out", "alc_gate"):
        show(f"{label}_max_v", figures[f"{label}_max_v"])
        show(f"{label}_min_v", figures[f"{label}_min_v"])
    show("settle_up_ms", rise * 1e3)
    show("settle_down_ms", fall * 1e3)
    show("settle_ms", max(rise, fall) * 1e3)
