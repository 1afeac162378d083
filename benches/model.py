"""Model of gain and noise: its parameters from block simulations, and its conversion gain
against one transistor transient of the whole receiver at the same corner."""

import cmath
import json
import math
from dataclasses import fields

import frontend as fe
import nf
from peplex import model
from peplex.session import Session
from peplex.shares import grouped, mixer_source
from peplex.tone import db, tone

LEAK_DBM = -20
# power sweeps at the leakage's frequency: two periods from the operating point, then three
SWEEP_SETTLE = 10e-9 / 3
SWEEP_WINDOW = 5e-9
SWEEP_STEP = 20e-12
SWEEP_LEVELS = (fe.open_circuit(-20), fe.open_circuit(-10))


def device_values(session, paths, names):
    """Sums over the fingers of one device of the named operating-point values."""
    totals = dict.fromkeys(names, 0.0)
    for path in paths:
        values = fe.read_values(session, [f"@m.{path}.msky130_fd_pr__nfet_01v8[{name}]" for name in names])
        for name, value in zip(names, values):
            totals[name] += value
    return totals


def ac(session, frequency, expressions):
    session.command(f"ac lin 1 {frequency:g} {frequency:g}")
    return [complex(*value) for value in fe.read_complex(session, expressions)]


def noise_at(session, output, frequency, core):
    _, parts = nf.spot_noise(session, output, "vrf", frequency)
    return grouped(parts, core)


def sweep(session, params, vectors, frequency):
    """Fundamental and second harmonic of each vector after one short transient."""
    fe.set_params(session, params)
    time, waves = fe.transient(session, SWEEP_SETTLE + SWEEP_WINDOW, vectors, step=SWEEP_STEP)
    window = (SWEEP_SETTLE, SWEEP_SETTLE + SWEEP_WINDOW)
    return {name: (tone(time, waves[name], frequency, *window), tone(time, waves[name], 2 * frequency, *window))
            for name in vectors}


def lnta_block(env, workdir):
    """LNTA and canceller with each mixer holding LO0 on, at f_RF and at the leakage's frequency."""
    f = fe.F_RF
    omega = 2 * math.pi * f
    kt4 = 4 * model.BOLTZMANN * (env["temp"] + 273.15)
    core = nf.core_names(env)
    values = {}
    with Session(nf.lnta_deck(env, (0, 0)), workdir, name="model_lnta") as session:
        code, residual = nf.cancel(session)
        values["alpha_leak"] = residual / fe.LEAK

        # operating point
        session.command("op")
        cg = device_values(session, fe.core_devices(env, "cgg", "dcg", "rfin"), ("gm", "gds", "id"))
        cs = device_values(session, fe.core_devices(env, "csg", "ncas", "vss"), ("gm",))
        cascode = device_values(session, fe.core_devices(env, "casg", "dcs", "ncas"), ("id",))
        drain_cg, drain_cs = fe.read_values(session, ["v(xlnta.dcg)", "v(xlnta.dcs)"])
        values["g_cg"] = cg["gm"] + cg["gds"]
        values["gm_cs"] = cs["gm"]
        values["r_load_cg"] = (env["vdd"] - drain_cg) / abs(cg["id"])
        values["r_load_cs"] = (env["vdd"] - drain_cs) / abs(cascode["id"])

        # input node, CS gate coupling and the signal currents into the mixers
        v_rfin, v_gate, i_cg, i_cs = ac(session, f, ["v(rfin)", "v(xlnta.cs_gate)", "i(vmmgip)", "i(vmmsip)"])
        z_in = v_rfin * fe.RS
        admittance = 1 / z_in - 1 / fe.RS
        values["g_input"] = admittance.real
        values["c_input"] = admittance.imag / omega
        values["g_cs"] = values["gm_cs"] * abs(v_gate / v_rfin)
        values["alpha_jammer"] = abs(v_rfin)
        currents = {"cg": abs(i_cg), "cs": abs(i_cs)}

        # each drain's load and switch, from a current into the mixer's RF node: the switch
        # carries v/Z_switch, and by reciprocity a drain current reaches the switch in the
        # ratio v(drain) / Z_switch
        readings = nf.mixer_readings(session)
        sources = nf.mixer_sources(readings)
        splits = {}
        for path, (v_out, v_drain, i_switch) in readings.items():
            r_switch = abs(v_out / i_switch)
            share = v_drain * i_switch / v_out
            z_load = share * r_switch / (1 - share)
            values[f"r_switch_{path}"] = r_switch
            values[f"r_{path}"] = 1 / (1 / z_load).real
            values[f"c_{path}"] = (1 / z_load).imag / omega
            splits[path] = share
            print(f"{path}: load {abs(z_load):.1f} ohm at {math.degrees(cmath.phase(z_load)):.0f} deg, "
                  f"split {abs(share):.3f}")

        # noise currents: at RFIN for the CG device, the canceller and the rest, and at the CS
        # mixer's switch for the CS device
        at_rfin = noise_at(session, "v(rfin)", f, core)
        node = abs(z_in) ** 2
        canceller = sum(value for key, value in at_rfin.items() if key.startswith("xcanc") or key == "rrep")
        # a gate resistance's noise drives its device as the channel's own noise does
        device_cg = at_rfin.get("xlnta.xcore.xcg", 0.0) + at_rfin.get("xlnta.xrgcg", 0.0)
        if device_cg <= 0 or canceller <= 0:
            raise fe.BenchError("no noise listed at RFIN for the CG device or the canceller")
        shunt = sum(at_rfin.values()) - at_rfin.get("rsrc", 0.0) - device_cg - canceller
        if shunt <= 0:
            raise fe.BenchError("no noise listed at RFIN for the DC return sink and the other shunts")
        values["gamma_cg"] = device_cg / node / (kt4 * values["g_cg"])
        values["i_canceller"] = canceller / node
        values["i_shunt"] = shunt / node
        fe.set_params(session, {"g_cg": 0, "g_cs": -1})
        at_cs = noise_at(session, "v(comb)", f, core)
        if at_cs.get("xlnta.xcore.xcs", 0.0) <= 0:
            raise fe.BenchError("no noise listed for the CS device")
        device_cs = at_cs["xlnta.xcore.xcs"] + at_cs.get("xlnta.xrgcs", 0.0)
        values["gamma_cs"] = device_cs / abs(splits["cs"]) ** 2 / (kt4 * values["gm_cs"])

        # power sweep of the antenna tone, then the replica alone, at the leakage's frequency
        vectors = ["rfin", "i(vmmgip)", "i(vmmsip)"]
        levels = [sweep(session, {"a_tone": level, "f_tone": fe.F_LEAK}, vectors, fe.F_LEAK)
                  for level in SWEEP_LEVELS]
        replica = sweep(session, {"a_tone": 0, "a_rep": fe.REPLICA}, ["i(vmc)"], fe.F_LEAK)
    values.update(coefficients(values, levels))
    values["k2_canceller"] = 2 * abs(replica["i(vmc)"][1]) / fe.REPLICA ** 2
    # the canceller enters the model by its noise and its second-order current, because
    # it injects at RFIN, so its transconductance is only printed
    print(f"canceller: {abs(replica['i(vmc)'][0]) / fe.REPLICA * 1e3:.2f} mS at the test code, "
          f"second harmonic {abs(replica['i(vmc)'][1] / replica['i(vmc)'][0]):.4f} of the fundamental")
    return code, values, sources, currents


def coefficients(values, levels):
    """Power-series coefficients of the CG and CS drain currents from the two sweep levels.

    The fundamental's transconductance falls by 3/4 k3 V^2 between the levels, and the second
    harmonic, less the linear response to the second harmonic at RFIN, is k2 V^2 / 2.  Drain
    currents are the switch currents over the model's split at each frequency.
    """
    parameters = loads_only(values)
    found = {}
    for path, vector, gain in (("cg", "i(vmmgip)", -values["g_cg"]), ("cs", "i(vmmsip)", values["g_cs"])):
        ratios = []
        for level in levels:
            v1, v2 = level["rfin"]
            i1 = level[vector][0] / model.split(parameters, path, fe.F_LEAK)
            ratios.append((i1 / v1, abs(v1)))
        (low, v_low), (high, v_high) = ratios
        found[f"k3_{path}"] = 4 / 3 * ((high - low) / low).real * abs(gain) / (v_high ** 2 - v_low ** 2)
        v1, v2 = levels[0]["rfin"]
        i2 = levels[0][vector][1] / model.split(parameters, path, 2 * fe.F_LEAK)
        found[f"k2_{path}"] = 2 * abs(i2 - gain * v2) / abs(v1) ** 2
    return found


def loads_only(values):
    """A Parameters with the loads and switches found so far, for the splits alone.

    The LNTA deck holds the mixers' baseband on ideal sources, so the switches show no TIA
    input; the other figures are not used by a split.
    """
    filled = dict.fromkeys((field.name for field in fields(model.Parameters)), 1.0)
    filled.update({key: value for key, value in values.items() if key in filled})
    filled.update(z_in_cg=0.0, z_in_cs=0.0)
    return model.Parameters.from_dict(filled)


def transistor_gain(env, workdir, code, trim_code):
    params = {"a_rf": fe.TONE, "a_rep": 0.0}
    params.update(fe.code_params(*code))
    params.update(fe.trim_params(trim_code))
    with Session(fe.receiver(env, "model: receiver transient", params), workdir, name="model_rx") as session:
        time, waves = fe.transient(session, fe.SIGNAL_SETTLE + fe.SHORT_WINDOW, ["outip", "outin"])
    window = (fe.SIGNAL_SETTLE, fe.SIGNAL_SETTLE + fe.SHORT_WINDOW)
    return db(abs(fe.tones(time, waves, fe.IQ[:1], fe.F_IF, *window)[0]) / (fe.TONE / 2))


def main(trim_code=None):
    """The model against the transistors; a given trim code (a part trimmed at another LO)
    skips the search."""
    env = fe.environment()
    workdir = fe.Path(env["dir"])
    code, values, sources, currents = lnta_block(env, workdir)
    trim_code, gains, baseband, _, inputs = nf.baseband(env, workdir, sources, currents, trim_code)
    for path, impedance in inputs.items():
        print(f"{path} TIA input {abs(impedance):.1f} ohm at {math.degrees(cmath.phase(impedance)):.0f} deg")
    values.update({
        "temperature": env["temp"] + 273.15,
        "f_lo": fe.F_LO,
        "f_if": fe.F_IF,
        "r_source": fe.RS,
        "z_cg": gains["cg"],
        "z_cs": gains["cs"],
        "z_in_cg": abs(inputs["cg"]),
        "z_in_cs": abs(inputs["cs"]),
        "v_baseband": sum(baseband.values()),
        "replica_ratio": fe.REPLICA / fe.LEAK,
        "leak_dbm": LEAK_DBM,
    })
    (workdir / "model_parameters.json").write_text(json.dumps(values, indent=1, sort_keys=True) + "\n")
    parameters = model.Parameters.from_dict(values)

    for name, value in sorted(values.items()):
        print(f"parameter {name} {value:.6g}")
    for name, value in sorted(model.shares(parameters).items(), key=lambda item: -item[1]):
        print(f"model share {name} {value:.3f}")
    crossing = model.cross_modulation(parameters)

    model_db = model.conversion_gain_db(parameters)
    transistor_db = transistor_gain(env, workdir, code, trim_code)
    fe.emit("trim_code", trim_code)
    fe.emit("balance", model.balance(parameters))
    fe.emit("model_gain_db", model_db)
    fe.emit("transistor_gain_db", transistor_db)
    fe.emit("gain_error_db", model.gain_error_db(model_db, transistor_db))
    fe.emit("model_nf_db", model.noise_figure_db(parameters))
    fe.emit("model_nf_off_db", model.noise_figure_db(parameters, canceller=False))
    fe.emit("canceller_penalty_db", model.canceller_penalty_db(parameters))
    fe.emit("triple_beat_db", crossing["triple_beat_db"])
    fe.emit("iip3_eff_dbm", model.iip3_effective_dbm(parameters))
    fe.emit_cpu()
    return 0


if __name__ == "__main__":
    fe.run(main, "model")
