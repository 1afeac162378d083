import json
import math
from dataclasses import replace
from pathlib import Path

import pytest

from peplex import model
from peplex.model import CONVERSION, ModelError, Parameters

CASE = json.loads((Path(__file__).parent / "cases" / "nc_known_answer.json").read_text())
SOURCE = 1e-18


def known():
    return Parameters.from_dict(CASE["parameters"])


def flat(level, highest=7):
    return {(n, side): level for n in range(1, highest + 1, 2) for side in (-1, 1)}


# folding

def test_weights_sum_to_pi_squared_over_8():
    table = model.weights(7)
    assert table[1] == 1 and table[3] == pytest.approx(1 / 9) and table[5] == pytest.approx(1 / 25)
    assert sum(table.values()) == pytest.approx(math.pi ** 2 / 8)
    assert model.weights(1) == {1: pytest.approx(math.pi ** 2 / 8)}


def test_noiseless_stage_folds_the_antenna_alone():
    factor = model.noise_factor(flat(SOURCE), {-1: SOURCE, 1: SOURCE}, 0.0, 290.0)
    assert factor == pytest.approx(math.pi ** 2 / 8)
    assert model.figure_db(factor) == pytest.approx(0.912, abs=1e-3)


def test_added_noise_at_the_fundamental_counts_fully():
    total = flat(SOURCE)
    total[(1, -1)] += SOURCE
    total[(1, 1)] += SOURCE
    factor = model.noise_factor(total, {-1: SOURCE, 1: SOURCE}, 0.0, 290.0)
    assert factor == pytest.approx(math.pi ** 2 / 8 + 1)


def test_harmonic_noise_counts_one_ninth():
    total = flat(SOURCE)
    total[(3, 1)] += 9 * SOURCE
    factor = model.noise_factor(total, {-1: SOURCE, 1: SOURCE}, 0.0, 290.0)
    assert factor == pytest.approx(math.pi ** 2 / 8 + 0.5)


def test_baseband_noise_uses_the_conversion():
    baseband = 2 * CONVERSION ** 2 * SOURCE
    factor = model.noise_factor(flat(SOURCE), {-1: SOURCE, 1: SOURCE}, baseband, 290.0)
    assert factor == pytest.approx(math.pi ** 2 / 8 + 1)


def test_hot_bench_refers_the_antenna_to_290_kelvin():
    hot = model.noise_factor(flat(SOURCE * 2), {-1: SOURCE, 1: SOURCE}, 0.0, 358.15)
    cold = model.noise_factor(flat(SOURCE * 2), {-1: SOURCE, 1: SOURCE}, 0.0, 290.0)
    assert hot - 1 == pytest.approx((cold - 1) * 358.15 / 290)


def test_missing_or_garbled_folding_input_fails():
    total = flat(SOURCE)
    del total[(5, -1)]
    with pytest.raises(ModelError, match="harmonic 5"):
        model.noise_factor(total, {-1: SOURCE, 1: SOURCE}, 0.0, 290.0)
    with pytest.raises(ModelError, match="side -1"):
        model.noise_factor(flat(SOURCE), {1: SOURCE}, 0.0, 290.0)
    with pytest.raises(ModelError):
        model.noise_factor(flat(float("nan")), {-1: SOURCE, 1: SOURCE}, 0.0, 290.0)
    with pytest.raises(ModelError, match="baseband"):
        model.noise_factor(flat(SOURCE), {-1: SOURCE, 1: SOURCE}, -1.0, 290.0)
    with pytest.raises(ModelError, match="odd"):
        model.weights(6)
    with pytest.raises(ModelError):
        model.figure_db(0.5)


# the noise-cancelling expression

def test_known_answer_with_the_canceller_off_and_on():
    p = known()
    assert model.balance(p) == pytest.approx(CASE["balance"])
    assert model.noise_figure_db(p, canceller=False) == pytest.approx(CASE["nf_off_db"], abs=1e-5)
    assert model.noise_figure_db(p) == pytest.approx(CASE["nf_on_db"], abs=1e-5)
    assert model.canceller_penalty_db(p) == pytest.approx(CASE["penalty_db"], abs=1e-5)
    assert model.conversion_gain_db(p) == pytest.approx(CASE["gain_db"], abs=1e-4)


def test_cg_noise_cancels_at_balance_and_either_side_costs():
    p = known()
    balanced = replace(p, z_cg=p.z_cs * p.g_cs * p.r_source)
    assert model.balance(balanced) == pytest.approx(1)
    assert model.shares(balanced)["cg"] == pytest.approx(0, abs=1e-20)
    low = replace(p, z_cg=0.8 * balanced.z_cg)
    high = replace(p, z_cg=1.2 * balanced.z_cg)
    assert model.shares(low)["cg"] > 0 and model.shares(high)["cg"] > 0


def test_input_capacitance_breaks_the_cancellation():
    p = replace(known(), z_cg=1600.0)
    assert model.shares(replace(p, c_input=2e-12))["cg"] > 100 * model.shares(p)["cg"] + 1e-6


def test_canceller_noise_adds_like_the_antennas():
    p = known()
    assert model.shares(p)["canceller"] == pytest.approx(0.5, rel=1e-6)
    assert "canceller" not in model.shares(p, canceller=False)


def test_switch_and_tia_input_take_signal_from_the_load():
    p = replace(known(), r_switch_cg=25.0, z_in_cg=130.0, c_cg=2e-12)
    share = model.split(p, "cg", 525e6)
    assert abs(share) < 1
    assert model.conversion_gain_db(p) < model.conversion_gain_db(known())


def test_harmonic_shunt_known_answer():
    # R_sh = 4 g / (1 - 4 g) (100 + 25) = 534.87 ohm, g = 2/pi^2; the TIA input shows
    # 130/pi^2 = 13.172 ohm, so 534.87 / 548.04 of the mixer's current reaches baseband
    p = replace(known(), r_switch_cs=25.0, z_in_cs=130.0, r_cs=100.0, c_cs=0.0)
    assert model.harmonic_shunt(p, "cs", 525e6) == pytest.approx(534.87, rel=1e-4)
    assert model.to_baseband(p, "cs", 525e6) == pytest.approx(0.97597, rel=1e-4)
    assert model.mixer(p, "cs", 525e6) == pytest.approx(37.855, rel=1e-4)
    assert model.to_baseband(replace(p, z_in_cs=0.0), "cs", 525e6) == 1.0


def test_harmonic_bands_see_the_input_capacitance():
    p = replace(known(), c_input=2e-12)
    fundamental = model.output_noise(p, 525e6)["source"]
    third = model.output_noise(p, 1525e6)["source"]
    assert third < fundamental


# cross-modulation

def test_triple_beat_reduces_to_the_papers_simple_form():
    g, slope, alpha, amplitude = 0.08, 1.1, 0.7, 0.045
    ratio = model.triple_beat(gm_rs=g * 50, n_delta=g * 50, alpha_1s=0.5, alpha_1t=0.0, alpha_2t2=alpha,
                              alpha_2ts=0.3, alpha_3t2s=5.0, g1_cs=slope, g2_cs=9.0, r_source=50.0,
                              amplitude=amplitude)
    assert ratio == pytest.approx(slope * alpha * amplitude ** 2 / (4 * g))


def test_effective_iip3_is_half_the_triple_beat_above_the_leakage():
    p = known()
    beat = model.cross_modulation(p)["triple_beat_db"]
    assert model.iip3_effective_dbm(p) == pytest.approx(beat / 2 + p.leak_dbm)
    assert model.iip3_effective_dbm(replace(p, leak_dbm=-10)) == pytest.approx(model.iip3_effective_dbm(p))


def test_less_canceller_distortion_raises_the_effective_iip3():
    p = known()
    assert model.iip3_effective_dbm(replace(p, k2_canceller=p.k2_canceller / 10)) > model.iip3_effective_dbm(p)


def test_no_distortion_at_all_fails():
    p = replace(known(), k2_canceller=0.0, k2_cg=0.0, k3_cg=0.0, k2_cs=0.0, k3_cs=0.0)
    with pytest.raises(ModelError, match="no cross-modulation"):
        model.cross_modulation(p)


# comparison with the transistors

@pytest.mark.parametrize("first, second", [(25.1, 24.6), (24.6, 25.1)])
def test_gain_error_is_the_same_in_both_orders(first, second):
    assert model.gain_error_db(first, second) == pytest.approx(0.5)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, "24.6", True])
def test_gain_error_refuses_a_garbled_figure(value):
    with pytest.raises(ModelError):
        model.gain_error_db(value, 24.6)
    with pytest.raises(ModelError):
        model.gain_error_db(24.6, value)


# parameters

def test_missing_parameter_is_named():
    values = dict(CASE["parameters"])
    del values["gamma_cs"]
    with pytest.raises(ModelError, match="missing parameters: gamma_cs"):
        Parameters.from_dict(values)


@pytest.mark.parametrize("value", ["0.08", None, float("nan"), float("inf"), True, [0.08]])
def test_garbled_parameter_is_named(value):
    values = dict(CASE["parameters"], g_cs=value)
    with pytest.raises(ModelError, match="g_cs"):
        Parameters.from_dict(values)


def test_unknown_negative_or_zero_parameter_fails():
    with pytest.raises(ModelError, match="unknown parameters: g_cx"):
        Parameters.from_dict(dict(CASE["parameters"], g_cx=0.08))
    with pytest.raises(ModelError, match="r_switch_cs is negative"):
        Parameters.from_dict(dict(CASE["parameters"], r_switch_cs=-15.0))
    with pytest.raises(ModelError, match="z_cs is zero"):
        Parameters.from_dict(dict(CASE["parameters"], z_cs=0))


def test_garbled_file_fails_with_its_path(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text('{"temperature": 300.15, "f_lo": 5e8,')
    with pytest.raises(ModelError, match="model_parameters.json"):
        Parameters.load(path)
    with pytest.raises(ModelError, match="cannot read"):
        Parameters.load(tmp_path / "absent.json")
