"""Conversion gain, noise figure and cross-modulation of the Peplex receiver from its block parameters.

The noise figure follows the noise-cancelling expression of "Low-Noise Active Cancellation of
Transmitter Leakage and Transmitter Noise in Broadband Wireless Receivers for FDD/Co-Existence",
Section III-B, equation (9), and the triple beat follows Section III-C, equations (12) and (13).
Two things differ from the paper's receiver.  Our canceller injects its current at RFIN, not at
the CG gate, so its noise reaches both paths as the antenna's does and is never cancelled.  And
RFIN has 2 pF or so on it, so every transfer below is complex and is taken at the frequency of
each band that folds onto baseband, where the paper uses one real constant K_Fold.
"""

import json
import math
from dataclasses import dataclass, fields

BOLTZMANN = 1.380649e-23
T0 = 290.0
# baseband over RF current amplitude of a 25% mixer into a virtual ground, 0.45
CONVERSION = math.sqrt(2) / math.pi
# share of the baseband impedance that a 4-phase mixer shows at RF
HARMONIC_FRACTION = 2 / math.pi ** 2


class ModelError(ValueError):
    pass


# 4-phase folding

def weights(highest=7):
    """{n: weight} for odd n up to `highest`; the rest of the series is put on `highest`.

    The I path sees LO0 - LO2, two 25% pulse trains half a period apart.  Only odd harmonics
    survive, each with 1/n of the fundamental's conversion, so noise at n f_LO +/- f_IF
    reaches baseband with weight 1/n^2.  The weights sum to pi^2/8, the paper's K_Fold.
    """
    if not isinstance(highest, int) or highest < 1 or highest % 2 == 0:
        raise ModelError(f"the highest harmonic must be odd and positive, not {highest!r}")
    table = {n: 1.0 / n ** 2 for n in range(1, highest + 1, 2)}
    table[highest] += math.pi ** 2 / 8 - sum(table.values())
    return table


def _density(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise ModelError(f"{name} must be a finite, non-negative density, not {value!r}")
    return float(value)


def noise_factor(rf_total, rf_source, baseband, temperature):
    """DSB noise factor at baseband.

    rf_total: {(n, side): output noise density of the RF stage at n f_LO + side f_IF},
              side in (-1, +1), every source included, for each odd n of weights().
    rf_source: {side: the part of rf_total[(1, side)] that is the antenna's own noise}.
    baseband: output noise density of the baseband stages, in the same output units,
              with the conversion already applied (TIAs, combiner).
    temperature: bench temperature in kelvin; the antenna noise is referred to 290 K.
    """
    table = weights(max(n for n, _ in rf_total) if rf_total else 1)
    total = 0.0
    for n, weight in table.items():
        for side in (-1, 1):
            if (n, side) not in rf_total:
                raise ModelError(f"no RF noise at harmonic {n}, side {side:+d}")
            total += weight * _density(rf_total[(n, side)], f"noise at {n}, {side:+d}")
    total *= CONVERSION ** 2
    source = CONVERSION ** 2 * sum(_density(rf_source.get(side, -1), f"source noise, side {side:+d}")
                                   for side in (-1, 1))
    if source <= 0:
        raise ModelError("the antenna contributes no noise")
    if not temperature > 0:
        raise ModelError("temperature must be in kelvin")
    added = total + _density(baseband, "baseband noise") - source
    return 1.0 + added / (source * T0 / temperature)


def figure_db(factor):
    if not factor >= 1:
        raise ModelError(f"a noise factor below 1 ({factor}) means a broken input")
    return 10 * math.log10(factor)


# parameters

# a load's fitted capacitance is negative where the load turns inductive
SIGNED = {"c_cg", "c_cs", "k2_canceller", "k2_cg", "k3_cg", "k2_cs", "k3_cs", "leak_dbm"}


@dataclass(frozen=True)
class Parameters:
    """One corner's bench conditions and block figures, SI units; every figure comes from a
    block simulation at that corner."""

    temperature: float      # K
    f_lo: float
    f_if: float
    r_source: float

    # RFIN: admittance of everything but the source, g_input + j w c_input
    g_input: float
    c_input: float

    # LNTA: device currents per volt at RFIN, and their drain noise over 4 k T g
    g_cg: float
    g_cs: float             # CS gate coupling included
    gm_cs: float            # the CS device's own gm, which sets its noise
    gamma_cg: float
    gamma_cs: float

    # drain loads as the device current sees them (R parallel C), the poly load resistors
    # alone for their noise, and each mixer's switch on resistance
    r_cg: float
    c_cg: float
    r_cs: float
    c_cs: float
    r_load_cg: float
    r_load_cs: float
    r_switch_cg: float
    r_switch_cs: float

    # TIAs and combiner: I output per unit of a path's differential baseband current at the
    # trim code, each TIA's differential input impedance, and their own output noise density
    z_cg: float
    z_cs: float
    z_in_cg: float
    z_in_cs: float
    v_baseband: float

    # noise current densities at RFIN: DC return sink, and canceller at its test code
    i_shunt: float
    i_canceller: float

    # cross-modulation: RFIN over open-circuit source voltage for the jammer and for the
    # leakage under cancellation; replica over leakage amplitude; power-series coefficients
    # of the canceller's output current in its gate voltage, of the CG drain current in
    # V_GS and of the CS drain current in V(RFIN)
    alpha_jammer: float
    alpha_leak: float
    replica_ratio: float
    k2_canceller: float
    k2_cg: float
    k3_cg: float
    k2_cs: float
    k3_cs: float
    leak_dbm: float         # average power of the two-tone leakage at the antenna

    @classmethod
    def from_dict(cls, values):
        if not isinstance(values, dict):
            raise ModelError(f"the parameters must be a mapping, not {type(values).__name__}")
        names = [field.name for field in fields(cls)]
        missing = [name for name in names if name not in values]
        if missing:
            raise ModelError("missing parameters: " + ", ".join(missing))
        unknown = sorted(set(values) - set(names))
        if unknown:
            raise ModelError("unknown parameters: " + ", ".join(unknown))
        checked = {}
        for name in names:
            value = values[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"parameter {name} is {value!r}, not a finite number")
            if name not in SIGNED and value < 0:
                raise ModelError(f"parameter {name} is negative ({value!r})")
            checked[name] = float(value)
        for name in ("temperature", "f_lo", "f_if", "r_source", "g_cg", "g_cs", "gm_cs", "r_cg", "r_cs",
                     "r_load_cg", "r_load_cs", "z_cg", "z_cs", "alpha_jammer"):
            if checked[name] == 0:
                raise ModelError(f"parameter {name} is zero")
        return cls(**checked)

    @classmethod
    def load(cls, path):
        try:
            with open(path) as handle:
                values = json.load(handle)
        except (OSError, ValueError) as error:
            raise ModelError(f"cannot read the parameters in {path}: {error}") from error
        return cls.from_dict(values)


# small-signal transfers at frequency f

def _kt4(p):
    return 4 * BOLTZMANN * p.temperature


def input_node(p, f):
    """Impedance at RFIN with the source: a current into RFIN gives this voltage there."""
    return 1 / (1 / p.r_source + p.g_input + 2j * math.pi * f * p.c_input)


def load(p, path, f):
    r, c = (p.r_cg, p.c_cg) if path == "cg" else (p.r_cs, p.c_cs)
    return 1 / (1 / r + 2j * math.pi * f * c)


def _switch_and_baseband(p, path):
    """The switch, and 2/pi^2 of each TIA input's half as a 4-phase mixer shows it at RF."""
    if path == "cg":
        return p.r_switch_cg, p.z_in_cg / math.pi ** 2
    return p.r_switch_cs, p.z_in_cs / math.pi ** 2


def harmonic_shunt(p, path, f):
    """R_sh of a 4-phase mixer: the switches send the signal's harmonics back into the
    load and the switch, which costs what a shunt of 4 g / (1 - 4 g) (|Z_load| + R_switch)
    beside the baseband term would, g = 2/pi^2."""
    switch, _ = _switch_and_baseband(p, path)
    return 4 * HARMONIC_FRACTION / (1 - 4 * HARMONIC_FRACTION) * (abs(load(p, path, f)) + switch)


def mixer(p, path, f):
    """RF impedance of a 4-phase mixer: its switch, then the baseband term beside R_sh."""
    switch, baseband = _switch_and_baseband(p, path)
    shunt = harmonic_shunt(p, path, f)
    return switch + baseband * shunt / (baseband + shunt)


def to_baseband(p, path, f):
    """Share of a mixer's RF current that reaches its TIAs rather than R_sh."""
    _, baseband = _switch_and_baseband(p, path)
    shunt = harmonic_shunt(p, path, f)
    return shunt / (baseband + shunt)


def split(p, path, f):
    """Share of a drain current that its mixer carries to baseband."""
    z = load(p, path, f)
    return z / (z + mixer(p, path, f)) * to_baseband(p, path, f)


def path_weights(p, f):
    """Output per unit of CG and of CS drain current: transimpedance times split."""
    return p.z_cg * split(p, "cg", f), p.z_cs * split(p, "cs", f)


def balance(p, f=None):
    """delta of equation (9): 1 where the CG device's noise cancels at the output."""
    f = p.f_lo + p.f_if if f is None else f
    a_cg, a_cs = path_weights(p, f)
    return abs(a_cg / (a_cs * p.g_cs * p.r_source))


def transfers(p, f, canceller=True):
    """{source: (output per unit of its noise quantity, its density)}.

    The output is Z_cg i_cg - Z_cs i_cs, the CS polarity being swapped in the combiner.  A
    current i_n inside the CG device, drain to source, puts i_n Z_in on RFIN and leaves
    i_n (1 - g_cg Z_in) in its drain, which is the paper's cancellation when
    Z_cg g_cg = Z_cs g_cs R_s and Z_in = R_s / (1 + g_cg R_s).
    """
    kt4 = _kt4(p)
    z_in = input_node(p, f)
    a_cg, a_cs = path_weights(p, f)
    from_rfin = -(a_cg * p.g_cg + a_cs * p.g_cs) * z_in
    table = {
        "source": (from_rfin, kt4 / p.r_source),
        "cg": (a_cg * (1 - p.g_cg * z_in) - a_cs * p.g_cs * z_in, kt4 * p.gamma_cg * p.g_cg),
        "cs": (-a_cs, kt4 * p.gamma_cs * p.gm_cs),
        "load_cg": (a_cg, kt4 / p.r_load_cg),
        "load_cs": (-a_cs, kt4 / p.r_load_cs),
        "switch_cg": (p.z_cg * to_baseband(p, "cg", f) / (load(p, "cg", f) + mixer(p, "cg", f)),
                      kt4 * p.r_switch_cg),
        "switch_cs": (p.z_cs * to_baseband(p, "cs", f) / (load(p, "cs", f) + mixer(p, "cs", f)),
                      kt4 * p.r_switch_cs),
        "shunt": (from_rfin, p.i_shunt),
    }
    if canceller:
        table["canceller"] = (from_rfin, p.i_canceller)
    return table


def output_noise(p, f, canceller=True):
    return {name: abs(gain) ** 2 * density for name, (gain, density) in transfers(p, f, canceller).items()}


def bands(p, highest=7):
    return {(n, side): n * p.f_lo + side * p.f_if for n in range(1, highest + 1, 2) for side in (-1, 1)}


# figures

def conversion_gain_db(p):
    """I output over the available source voltage, at f_LO + f_IF."""
    f = p.f_lo + p.f_if
    a_cg, a_cs = path_weights(p, f)
    v_rfin = input_node(p, f) / p.r_source
    return 20 * math.log10(2 * CONVERSION * abs((a_cg * p.g_cg + a_cs * p.g_cs) * v_rfin))


def noise_figure_db(p, canceller=True, highest=7):
    rf_total, source = {}, {}
    for key, f in bands(p, highest).items():
        densities = output_noise(p, f, canceller)
        rf_total[key] = sum(densities.values())
        if key[0] == 1:
            source[key[1]] = densities["source"]
    return figure_db(noise_factor(rf_total, source, p.v_baseband, p.temperature))


def shares(p, canceller=True):
    """Each source's noise over the antenna's, at the fundamental."""
    densities = output_noise(p, p.f_lo + p.f_if, canceller)
    return {name: value / densities["source"] for name, value in densities.items() if name != "source"}


def canceller_penalty_db(p):
    """Noise figure with the canceller at its code over the figure with it off."""
    return noise_figure_db(p, canceller=True) - noise_figure_db(p, canceller=False)


def triple_beat(gm_rs, n_delta, alpha_1s, alpha_1t, alpha_2t2, alpha_2ts, alpha_3t2s,
                g1_cs, g2_cs, r_source, amplitude):
    """Cross-modulation tone over jammer at the output, equation (12) as printed.

    gm_rs is g_m,CS R_S; n_delta the output's weight on the CG current over its weight on
    the CS current; g1_cs and g2_cs the first and second derivatives of the CS current in its
    input voltage; amplitude that of each leakage tone.  The three terms are added in
    magnitude, the worst case of their phases.
    """
    terms = (abs((gm_rs - n_delta) * alpha_3t2s),
             abs(g1_cs * (alpha_2t2 * alpha_1s + alpha_2ts * alpha_1t) * r_source),
             abs(0.5 * g2_cs * alpha_1t ** 2 * alpha_1s * r_source))
    jammer = 2 * alpha_1s * gm_rs + 2 * (1 - alpha_1s) * n_delta
    if jammer <= 0:
        raise ModelError("the jammer does not reach the output")
    return sum(terms) * amplitude ** 2 / jammer


def cross_modulation(p):
    """Equation (12)'s coefficients for our receiver, and the triple beat in dB.

    The canceller's second-order current and the CG device's own distortion reach RFIN
    through R_s / (1 + g_cg R_s), the memoryless node that the paper assumes.  The CG device
    sees V_GS = -V(RFIN), which carries the jammer and what is left of the leakage.
    """
    node = p.r_source / (1 + p.g_cg * p.r_source)
    alpha_2t2 = p.k2_canceller * p.replica_ratio ** 2 * node
    alpha_2ts = 2 * p.k2_cg * p.alpha_leak * p.alpha_jammer * node
    alpha_3t2s = 3 * p.k3_cg * p.alpha_leak ** 2 * p.alpha_jammer * node
    a_cg, a_cs = path_weights(p, p.f_lo + p.f_if)
    tone = 2 * math.sqrt(2 * p.r_source * 10 ** ((p.leak_dbm - 3 - 30) / 10))
    ratio = triple_beat(p.g_cs * p.r_source, abs(a_cg / a_cs), p.alpha_jammer, p.alpha_leak, alpha_2t2,
                        alpha_2ts, alpha_3t2s, 2 * p.k2_cs, 6 * p.k3_cs, p.r_source, tone)
    if ratio <= 0:
        raise ModelError("no cross-modulation: every nonlinear coefficient is zero")
    return {"alpha_2t2": alpha_2t2, "alpha_2ts": alpha_2ts, "alpha_3t2s": alpha_3t2s,
            "triple_beat_db": -20 * math.log10(ratio)}


def iip3_effective_dbm(p):
    """Equation (13): the IIP3 a receiver without cancellation needs for the same triple beat."""
    return cross_modulation(p)["triple_beat_db"] / 2 + p.leak_dbm


def gain_error_db(model_db, transistor_db):
    for name, value in (("model gain", model_db), ("transistor gain", transistor_db)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"the {name} is {value!r}, not a finite number")
    return abs(model_db - transistor_db)
