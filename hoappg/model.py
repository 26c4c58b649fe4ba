"""The channel's Verilog-A model: its fit from block runs at one corner, and its runs."""

import cmath
import math
import re

from . import acdata, biquad, chain, simulate, trim

OSDI = simulate.ROOT / "build" / "model" / "hoappg_channel.osdi"

FIT_HZ = 100e3
# The op-amp's DC gain moves the TIA's response by less than the fit
# resolves, so it is set, not fitted.
OPAMP_GAIN = 1e4
# The ALC is read across its unity-gain frequency and its sense filter's
# pole. 10 kHz is left out because a further pole there turns the phase by
# several degrees more than a single pole allows.
ALC_FIT_HZ = [100, 200, 500, 1e3, 2e3, 5e3]
ALC_TOLERANCE = 0.03       # on the free TIA's response at each of ALC_FIT_HZ
HELD_TOLERANCE_V = 1e-6    # operating point with the ALC's gate held, against free

PARAMETERS = ["rf", "cf", "cpd", "a0", "wt", "c1", "c2", "cx", "cw", "g1nom", "g2nom", "g3nom",
              "alpha1", "alpha2", "beta1", "beta2", "beta_out", "rx", "lx", "rw", "lw", "tau1", "tau2", "gy", "gz",
              "alc_fu", "alc_fl", "alc_fp"]
SCALES = {"rf": ("kohm", 1e-3), "cf": ("pf", 1e12), "cpd": ("pf", 1e12), "a0": ("", 1),
          "wt": ("mrad_s", 1e-6), "c1": ("pf", 1e12), "c2": ("pf", 1e12), "cx": ("pf", 1e12),
          "cw": ("pf", 1e12), "g1nom": ("us", 1e6), "g2nom": ("us", 1e6), "g3nom": ("us", 1e6),
          "alpha1": ("", 1), "alpha2": ("", 1), "beta1": ("", 1), "beta2": ("", 1), "beta_out": ("", 1),
          "rx": ("ohm", 1), "lx": ("uh", 1e6), "rw": ("ohm", 1), "lw": ("uh", 1e6),
          "tau1": ("ns", 1e9), "tau2": ("ns", 1e9), "gy": ("us", 1e6), "gz": ("us", 1e6),
          "alc_fu": ("hz", 1), "alc_fl": ("hz", 1), "alc_fp": ("hz", 1)}


class FitError(ValueError):
    pass


SPICE_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def figure_name(parameter):
    unit = SCALES[parameter][0]
    return f"{parameter}_{unit}" if unit else parameter


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise simulate.SimulationError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SPICE_SUFFIX.get(match.group(2), 1)


def photodiode_capacitance():
    """The bench photodiode's capacitance, from the chain's fixture."""
    for line in chain.FIXTURE.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0].lower() == "cdiode":
            return spice_number(fields[3])
    raise simulate.SimulationError(f"{chain.FIXTURE} has no Cdiode line")


def law(code):
    """G(code) over Gnom, for G1, G2 and G3 alike."""
    return (29 + code) / 42


# FIT FROM BLOCK RUNS

FORCED = {"vcm": "VCM", "tia": "xchip.tia_out", "y": "xchip.xcore.y", "z": "xchip.xcore.z"}
INJECTED = {"x": "xchip.xcore.x", "w": "xchip.xcore.w"}
PROBES = {"x": "v(xchip.xcore.x)", "w": "v(xchip.xcore.w)", "out": "v(OUT)",
          "iy": "i(Vforce_y)", "iz": "i(Vforce_z)"}
STIMULI = ["y", "x", "z", "w", "tia"]


def _forced_run(line, code, levels, search=False):
    """The core with VCM, TIA_OUT, Y and Z held at their operating levels.

    Each AC run drives one of Y, Z and TIA_OUT, or injects a current into X
    or W, with the others held, so the followers, the copies and each
    node's load are read one at a time in the circuit's own bias.
    """
    name = f"model_forced_{'search_' if search else ''}{code}"
    deck = line.head(f"hoappg core held at its operating point, code {code}", code, search)
    deck += f"Vdd VDD 0 {{vdd}}\nIph IN 0 dc {line.photo_dc}\n"
    for key, node in FORCED.items():
        deck += f"Vforce_{key} {node} 0 dc {levels[key]:.10g} ac 0\n"
    for key, node in INJECTED.items():
        deck += f"Iinject_{key} 0 {node} dc 0 ac 0\n"
    sources = {key: f"Vforce_{key}" for key in ("y", "z", "tia")}
    sources.update({key: f"Iinject_{key}" for key in INJECTED})
    deck += ".control\nop\n"
    for key in FORCED:
        deck += f"let dc_{key} = i(Vforce_{key})\necho \"held_{key}_a = $&dc_{key}\"\n"
    for stimulus in STIMULI:
        deck += "".join(f"alter @{source}[acmag]={1 if key == stimulus else 0}\n"
                        for key, source in sources.items())
        deck += f"ac lin 1 {FIT_HZ} {FIT_HZ}\n"
        for probe, vector in PROBES.items():
            deck += (f"let re_{probe} = real({vector})\nlet im_{probe} = imag({vector})\n"
                     f"echo \"{stimulus}_{probe}_re = $&re_{probe}\"\necho \"{stimulus}_{probe}_im = $&im_{probe}\"\n")
    deck += 'echo "run_done = 1"\n.endc\n.end\n'
    figures = simulate.run(deck, line.folder, name)

    def value(stimulus, probe):
        return complex(figures[f"{stimulus}_{probe}_re"], figures[f"{stimulus}_{probe}_im"])

    return value, {key: figures[f"held_{key}_a"] for key in FORCED}


def conveyor(driven_v, driven_i, injected_v, injected_i):
    """One follower and its copy, from two runs with the input and output held.

    In the first run the follower's input is driven with 1 V and its terminal
    reaches driven_v, and the copy gives driven_i. In the second, 1 A is
    injected into the terminal, which moves by injected_v, and the copy gives
    injected_i. The copy's current over the terminal voltage is alpha times
    the terminal's load, and the injection gives alpha alone. The follower's
    own impedance is what the injection sees less the load, and its gain
    unloaded is beta. Returns alpha, the load admittance, the follower's
    output impedance and beta, all complex.
    """
    path = driven_i / driven_v
    alpha = path * injected_v - injected_i
    load = path / alpha
    port = 1 / (1 / injected_v - load)
    return alpha, load, port, driven_v * (1 + load * port)


def _tracking(gain, voltage_gain):
    """alpha and tau of a copy whose path, with its follower's phase, is gain."""
    path = gain * cmath.exp(1j * cmath.phase(voltage_gain))
    inverse = 1 / path
    alpha = 1 / inverse.real
    return alpha, inverse.imag * alpha / (2 * math.pi * FIT_HZ)


def _tia(tia, diode):
    """Rf, Cf and the op-amp's unity-gain frequency from the TIA's response,
    at the first and last points of the sweep.

    With an integrating op-amp, 1/H = 1/Rf + jw Cf + jw (1/Rf + jw (Cf + Cpd)) / wt,
    so the real part falls with w squared over wt and the imaginary part over w
    is constant.
    """
    low, high = tia[0], tia[-1]
    w_low, w_high = (2 * math.pi * point[0] for point in (low, high))
    u_low, u_high = 1 / low[1], 1 / high[1]
    feedback = u_low.imag / w_low
    for _ in range(20):
        wt = (w_high ** 2 - w_low ** 2) * (feedback + diode) / (u_low.real - u_high.real)
        conductance = u_low.real + w_low ** 2 * (feedback + diode) / wt
        feedback = u_low.imag / w_low - conductance / wt
    return 1 / conductance, feedback, wt


def _alc_run(line, code, search=False):
    """The TIA's response at ALC_FIT_HZ with the ALC's gate free, then held,
    both as [(Hz, complex ohm)], from one operating point. The held gate must
    not move.
    """
    name = f"model_alc_{'search_' if search else ''}{code}"
    deck = line.head(f"hoappg ALC free and held, code {code}", code, search)
    deck += f"Vdd VDD 0 {{vdd}}\nIph IN 0 dc {line.photo_dc} ac 1\nCalc_hold {chain.ALC_GATE} VDD 1e-18\n"
    deck += ".control\nop\n"
    for state in ("free", "held"):
        if state == "held":
            deck += f"alter Calc_hold {chain.ALC_HOLD_F:g}\n"
        for index, hertz in enumerate(ALC_FIT_HZ):
            deck += f"ac lin 1 {hertz:g} {hertz:g}\n"
            for probe, node in (("tia", "xchip.tia_out"), ("gate", chain.ALC_GATE)):
                key = f"{state}_{probe}_{index}"
                deck += (f"let re = real(v({node}))\nlet im = imag(v({node}))\n"
                         f"echo \"{key}_re = $&re\"\necho \"{key}_im = $&im\"\n")
    deck += 'echo "run_done = 1"\n.endc\n.end\n'
    figures = simulate.run(deck, line.folder, name)

    def sweep(state, probe):
        return [(hertz, complex(figures[f"{state}_{probe}_{index}_re"], figures[f"{state}_{probe}_{index}_im"]))
                for index, hertz in enumerate(ALC_FIT_HZ)]

    for (hertz, free), (_, held) in zip(sweep("free", "gate"), sweep("held", "gate")):
        if not abs(held) < 1e-6 * abs(free):
            raise FitError(f"{name}: the ALC's gate moves by {abs(held):.3g} V/A at {hertz:g} Hz when held, "
                           f"against {abs(free):.3g} free")
    return sweep("free", "tia"), sweep("held", "tia")


def _alc(free, held, rf):
    """The ALC's unity-gain frequency, integrator pole and sense filter pole,
    all in Hz, from the TIA's response with its gate free and held.

    The ALC feeds IN with Y v(TIA_OUT), so 1/H free less 1/H held is Y,
    which for an integrator with a leak and one filter pole is
    wu / (rf (s + wl) (1 + s/wp)). rf Y is then 1/(c0 + c1 s + c2 s^2),
    fitted on each point's relative error, and wu is the smaller root of
    c0 c2 wu^2 - c1 wu + 1 = 0.
    """
    if len(free) < 3 or len(free) != len(held):
        raise FitError(f"{len(free)} free and {len(held)} held points, need 3 or more of each")
    rows = []
    for (hertz, h_free), (other, h_held) in zip(free, held):
        if not math.isclose(hertz, other, rel_tol=1e-9):
            raise FitError(f"free point at {hertz:g} Hz against held at {other:g} Hz")
        if not all(math.isfinite(value) for value in (hertz, h_free.real, h_free.imag, h_held.real, h_held.imag)):
            raise FitError(f"response at {hertz:g} Hz is not finite")
        if h_free == 0 or h_held == 0:
            raise FitError(f"no response at {hertz:g} Hz")
        admittance = 1 / h_free - 1 / h_held
        if admittance == 0:
            raise FitError(f"the ALC has no effect at {hertz:g} Hz")
        rows.append((2 * math.pi * hertz, 1 / (rf * admittance), h_free, h_held))

    # Im = c1 w, then Re = c0 - c2 w^2, each point weighted by 1/|1/(rf Y)|^2
    imag_sum = imag_norm = 0.0
    moments = [0.0, 0.0, 0.0]    # weights times w^0, w^2, w^4
    real_sums = [0.0, 0.0]       # weights times Re and w^2 Re
    for omega, inverse, _, _ in rows:
        weight = 1 / abs(inverse) ** 2
        imag_sum += weight * omega * inverse.imag
        imag_norm += weight * omega ** 2
        for n in range(3):
            moments[n] += weight * omega ** (2 * n)
        for n in range(2):
            real_sums[n] += weight * omega ** (2 * n) * inverse.real
    c1 = imag_sum / imag_norm
    determinant = moments[0] * moments[2] - moments[1] ** 2
    if not determinant > 0:
        raise FitError("the points need two frequencies or more")
    c0 = (real_sums[0] * moments[2] - real_sums[1] * moments[1]) / determinant
    c2 = (real_sums[0] * moments[1] - real_sums[1] * moments[0]) / determinant
    discriminant = c1 ** 2 - 4 * c0 * c2
    if c1 <= 0 or c2 <= 0 or discriminant <= 0:
        raise FitError(f"1/(rf Y) = {c0:.4g} + {c1:.4g} s + {c2:.4g} s^2 is no integrator with a filter pole")
    wu = 2 / (c1 + math.sqrt(discriminant))
    wl, wp = c0 * wu, 1 / (c2 * wu)

    for omega, _, h_free, h_held in rows:
        s = 1j * omega
        model_free = 1 / (1 / h_held + wu / (rf * (s + wl) * (1 + s / wp)))
        if abs(model_free / h_free - 1) > ALC_TOLERANCE:
            raise FitError(f"the fitted ALC misses the free TIA by {100 * abs(model_free / h_free - 1):.2g} % "
                           f"at {omega / (2 * math.pi):g} Hz")
    return wu / (2 * math.pi), wl / (2 * math.pi), wp / (2 * math.pi)


def fit(line, code=trim.NOMINAL_CODE, search=False):
    """The model's parameters at the chain's corner, or with search at its
    trim conditions, and the transistors' band-pass at the code.

    The TIA is fitted with the ALC's gate held, and the ALC on its own.
    """
    out, levels, _ = line.ac_run(code, search)
    chain.check_operating_point(levels, f"AC at code {code} for the fit")
    _, held_levels, tia = line.ac_run(code, search, tia=True, hold_alc=True)
    for key, level in levels.items():
        if abs(held_levels.get(key, math.inf) - level) > HELD_TOLERANCE_V:
            raise FitError(f"{key} is {held_levels.get(key)} with the ALC's gate held, {level} free")
    held = {"vcm": levels["vcm_v"], "tia": levels["tia_out_v"], "y": levels["core_y_v"], "z": levels["core_z_v"]}
    value, currents = _forced_run(line, code, held, search)
    omega = 2 * math.pi * FIT_HZ

    # Y and X: Y driven, then a current into X
    load_y = -value("y", "iy")
    alpha1, load_x, port_x, beta1 = conveyor(value("y", "x"), value("y", "iz"), value("x", "x"), value("x", "iz"))

    # Z and W: Z driven, then a current into W. The Y copy flows the other
    # way, so its current enters with the sign turned.
    load_z = -value("z", "iz")
    alpha2, load_w, port_w, beta2 = conveyor(value("z", "w"), -value("z", "iy"), value("w", "w"), -value("w", "iy"))

    g3 = value("tia", "iz")
    diode = photodiode_capacitance()
    rf, cf, wt = _tia(tia, diode)
    alc_fu, alc_fl, alc_fp = _alc(*_alc_run(line, code, search), rf)
    alpha1_dc, tau1 = _tracking(alpha1, beta1)
    alpha2_dc, tau2 = _tracking(alpha2, beta2)
    params = {
        "rf": rf, "cf": cf, "cpd": diode, "a0": OPAMP_GAIN, "wt": wt,
        "c1": load_y.imag / omega, "c2": load_z.imag / omega, "cx": load_x.imag / omega, "cw": load_w.imag / omega,
        "g1nom": load_w.real / law(code), "g2nom": load_x.real / law(code), "g3nom": g3.real / law(code),
        "alpha1": alpha1_dc, "alpha2": alpha2_dc, "beta1": abs(beta1), "beta2": abs(beta2),
        "beta_out": abs(value("z", "out")), "rx": port_x.real, "lx": port_x.imag / omega,
        "rw": port_w.real, "lw": port_w.imag / omega, "tau1": tau1, "tau2": tau2,
        "gy": load_y.real, "gz": load_z.real - g3.real,
        "alc_fu": alc_fu, "alc_fl": alc_fl, "alc_fp": alc_fp,
    }
    return params, biquad.measure_bandpass(out), currents


# MODEL RUNS

def model_card(name, params):
    return f".model {name} hoappg_channel " + " ".join(f"{key}={value:.10g}" for key, value in params.items())


def responses(folder, name, instances, temp=27):
    """AC responses of model instances, each (params, code), at one temperature.

    Returns [(Hz, complex ohm)] for each instance, OUT against the photocurrent.
    """
    deck = [f"* hoappg model, {len(instances)} instances", f".temp {temp}"]
    for index, (params, code) in enumerate(instances):
        deck.append(model_card(f"channel{index}", params))
        deck.append(f"Nchannel{index} in{index} tia{index} x{index} y{index} z{index} w{index} out{index} "
                    f"channel{index} code={code}")
        deck.append(f"Iph{index} in{index} 0 dc 0 ac 1")
    deck.append(".control")
    deck.append(f"ac dec {chain.AC_POINTS_PER_DECADE} {chain.AC_START} {chain.AC_STOP}")
    deck += ["set wr_singlescale", "set wr_vecnames"]
    for index in range(len(instances)):
        deck.append(f"wrdata {name}_{index}.txt v(out{index})")
    deck += ['echo "run_done = 1"', ".endc", ".end", ""]
    simulate.run("\n".join(deck), folder, name, osdi=[OSDI])
    points = chain.sweep_points(chain.AC_POINTS_PER_DECADE)
    return [acdata.read_wrdata(folder / f"{name}_{index}.txt", points, chain.AC_START, chain.AC_STOP)
            for index in range(len(instances))]


def bandpasses(folder, name, instances, temp=27):
    return [biquad.measure_bandpass(data) for data in responses(folder, name, instances, temp)]
