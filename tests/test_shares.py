import math

import pytest

from peplex.shares import ShareError, device_name, grouped, largest, mixer_source, rf_shares

CORE = {"xlnta.xcore.x12": "xlnta.xcore.xcs", "xlnta.xcore.x3": "xlnta.xcore.xrcg*"}


@pytest.mark.parametrize("name, expected", [
    ("onoise_m.xlnta.xcore.xcs.msky130_fd_pr__nfet_01v8", "xlnta.xcore.xcs"),
    ("onoise_m.xdut.xtcgi.xota.xcore.xmp1.msky130_fd_pr__pfet_01v8", "xtcgi.xota.xcore.xmp*"),
    ("onoise_m.xlnta.xcore.x12.msky130_fd_pr__nfet_01v8", "xlnta.xcore.xcs"),
    ("onoise_r.xlnta.xcore.x3.x0.r0", "xlnta.xcore.xrcg*"),
    ("onoise.m.xbias.xmn1.msky130_fd_pr__nfet_01v8", "xbias.xmn*"),
    ("onoise_rsrc", "rsrc"),
])
def test_device_names(name, expected):
    assert device_name(name, CORE) == expected


@pytest.mark.parametrize("name", ["rsrc", "onoise_", "onoise_m..", 3])
def test_garbled_names_fail(name):
    with pytest.raises(ShareError):
        device_name(name)


def test_units_are_summed():
    parts = {"onoise_r.xlnta.xrsk1.r0": 1.0, "onoise_r.xlnta.xrsk2.r0": 2.0, "onoise_rsrc": 4.0}
    assert grouped(parts) == {"xlnta.xrsk*": 3.0, "rsrc": 4.0}


def test_shares_known_answer():
    # fundamental: a device at 0.5 of a source of 2 on each side; third harmonic at weight 1/9
    parts = {(1, -1): {"onoise_rsrc": 1.0, "onoise_m.xa.m0": 0.5},
             (1, 1): {"onoise_rsrc": 1.0, "onoise_m.xa.m0": 0.5},
             (3, -1): {"onoise_m.xa.m0": 9.0}, (3, 1): {"onoise_m.xa.m0": 9.0}}
    fundamental, folded = rf_shares(parts, 2.0, {1: 1.0, 3: 1 / 9})
    assert fundamental == {"xa": pytest.approx(0.5)}
    assert folded == {"xa": pytest.approx(0.5 + 1.0)}


def test_twice_the_noise_twice_the_share():
    single = rf_shares({(1, 1): {"onoise_m.xa.m0": 1.0}}, 4.0, {1: 1.0})[0]["xa"]
    double = rf_shares({(1, 1): {"onoise_m.xa.m0": 2.0}}, 4.0, {1: 1.0})[0]["xa"]
    assert double == pytest.approx(2 * single)


@pytest.mark.parametrize("source, density", [(0.0, 1.0), (float("nan"), 1.0), (1.0, -1.0), (1.0, "x")])
def test_garbled_densities_fail(source, density):
    with pytest.raises(ShareError):
        rf_shares({(1, 1): {"onoise_m.xa.m0": density}}, source, {1: 1.0})


def test_missing_weight_fails():
    with pytest.raises(ShareError):
        rf_shares({(5, 1): {"onoise_m.xa.m0": 1.0}}, 1.0, {1: 1.0, 3: 1 / 9})


def test_largest_in_both_orders():
    assert largest({"a": 0.1, "b": 0.3, "c": 0.2}, 2) == ["b", "c"]
    assert largest({"c": 0.2, "b": 0.3, "a": 0.1}, 2) == ["b", "c"]
    assert largest({"a": 0.3, "b": 0.1}, 5) == ["a", "b"]


def test_mixer_source_known_answer():
    # 50 ohm switch to a held pin and 150 ohm into the LNTA: 37.5 ohm at the node, 3/4 in the switch
    assert mixer_source(37.5, 0.75) == pytest.approx(4 * (50 + 150))
    assert mixer_source(37.5, 0.25) == pytest.approx(4 * (150 + 50))
    assert mixer_source(complex(0, 37.5), 0.75) == pytest.approx(800)


@pytest.mark.parametrize("voltage, current", [(1.0, 0.0), (1.0, 1.0), (0.0, 0.5), (math.nan, 0.5)])
def test_mixer_source_garbled_fails(voltage, current):
    with pytest.raises(ShareError):
        mixer_source(voltage, current)
