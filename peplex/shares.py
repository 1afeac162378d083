"""Noise contributors of the nf bench, grouped by device and given as shares of the antenna's noise."""

import math
import re


class ShareError(ValueError):
    pass


def device_name(name, core=None):
    """onoise_m.xdut.xlnta.xcore.xcs.msky130... -> xlnta.xcore.xcs; numbered units -> xrcg*.

    `core` maps instance paths (such as an extracted finger, xlnta.xcore.x12) to the
    schematic device they belong to.
    """
    if not isinstance(name, str) or not name.startswith(("onoise_", "onoise.")):
        raise ShareError(f"{name!r} is not a noise contribution")
    parts = name[len("onoise_"):].split(".")
    if len(parts) > 2:
        parts = parts[1:-1]
    parts = [part for part in parts if part and part != "xdut"]
    if not parts:
        raise ShareError(f"no device in {name!r}")
    for end in range(len(parts), 1, -1):
        path = ".".join(parts[:end])
        if core and path in core:
            return core[path]
    return ".".join(parts[:-1] + [re.sub(r"\d+$", "*", parts[-1])])


def _density(value, name):
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise ShareError(f"{name} must be a finite, non-negative density, not {value!r}")
    return float(value)


def grouped(parts, core=None):
    groups = {}
    for name, value in parts.items():
        key = device_name(name, core)
        groups[key] = groups.get(key, 0.0) + _density(value, name)
    return groups


def rf_shares(parts, source, weights, core=None, skip=("rsrc",)):
    """Shares of each device at the fundamental and folded over the harmonics.

    parts: {(n, side): {contribution name: output noise density}} at n f_LO + side f_IF.
    source: the antenna's own density at the fundamental, both sides together.
    weights: {n: folding weight}, 1 for the fundamental.
    """
    source = _density(source, "the antenna's noise")
    if source == 0:
        raise ShareError("the antenna contributes no noise")
    fundamental, folded = {}, {}
    for (n, side), contributions in parts.items():
        if n not in weights:
            raise ShareError(f"no folding weight for harmonic {n}")
        for key, value in grouped(contributions, core).items():
            if key in skip:
                continue
            folded[key] = folded.get(key, 0.0) + weights[n] * value / source
            if n == 1:
                fundamental[key] = fundamental.get(key, 0.0) + value / source
    return fundamental, folded


def largest(shares, count):
    """The `count` largest contributors, largest first."""
    return sorted(shares, key=lambda key: (-shares[key], key))[:count]


def mixer_source(voltage, current):
    """4 (R_switch + |Z_LNTA|) from a unit AC current into a mixer's RF node.

    voltage is that node's voltage and current the part of the unit current that the
    switch carries to its held baseband pin; the rest goes into the LNTA side.
    """
    voltage, current = complex(voltage), complex(current)
    if not (math.isfinite(abs(voltage)) and math.isfinite(abs(current))):
        raise ShareError("the AC reading is not finite")
    if abs(current) == 0 or abs(1 - current) == 0 or abs(voltage) == 0:
        raise ShareError(f"no split of the current between switch and LNTA ({voltage}, {current})")
    return 4 * (abs(voltage / current) + abs(voltage / (1 - current)))
