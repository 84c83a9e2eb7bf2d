# ============================================================================
# parameters.py  parameter file of the modulator model
# ============================================================================

import dataclasses
import json
import math
import numbers

REQUIRED = ("k", "vfs", "gain_a", "gain_b", "cross", "gain_state_v", "swing_v", "offset_v", "noise_v", "source")
OPTIONAL = ("gain_curve", "clip_v", "dither_fraction", "resonator2")

# resonator 2 of the fourth-order mode, an object of its own in the file
SECOND_REQUIRED = ("k", "dac_v", "gain_a", "gain_b", "cross", "gain_state_v", "swing_v", "offset_v", "noise_v",
                   "source")
SECOND_OPTIONAL = ("gain_curve", "clip_v", "dither_fraction")


class ParameterError(ValueError):
    pass


def peak_state_v(k, vfs):
    """Nominal peak state k (VFS + |x|) at -6 dBFS, the scale of the dither."""
    return 1.5 * k * vfs


def clip_of(clip_v, gain_curve):
    """State limit in V: clip_v, else the end of the gain table, else none."""
    if clip_v is not None:
        return clip_v
    if gain_curve is not None:
        return gain_curve[-1][0]
    return math.inf


@dataclasses.dataclass(frozen=True)
class Resonator:
    """Resonator 2 of the fourth-order mode.

    dac_v is its DAC level referred to its input, k1 VFS by design. Its
    comparator decides in that mode, so offset_v and dither_fraction belong
    to comparator 2, the dither scaled to peak_state_v(k, vfs) as for
    resonator 1.
    """
    k:               float
    dac_v:           float
    gain_a:          float
    gain_b:          float
    cross:           float
    gain_state_v:    float
    swing_v:         float
    offset_v:        float
    noise_v:         float
    source:          str
    gain_curve:      tuple | None = None
    clip_v:          float | None = None
    dither_fraction: float = 0.0

    @property
    def clip(self):
        return clip_of(self.clip_v, self.gain_curve)


@dataclasses.dataclass(frozen=True)
class Parameters:
    k:               float
    vfs:             float
    gain_a:          float
    gain_b:          float
    cross:           float
    gain_state_v:    float
    swing_v:         float
    offset_v:        float
    noise_v:         float
    source:          str
    gain_curve:      tuple | None = None
    clip_v:          float | None = None
    dither_fraction: float = 0.0
    resonator2:      Resonator | None = None

    @property
    def clip(self):
        return clip_of(self.clip_v, self.gain_curve)

    @property
    def peak_state_v(self):
        return peak_state_v(self.k, self.vfs)

    @property
    def fourth_order(self):
        return self.resonator2 is not None


# -- checks ------------------------------------------------------------------

def _number(values, name, low=-math.inf, high=math.inf, low_open=False):
    value = values[name]
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ParameterError(f"{name}: {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ParameterError(f"{name}: {value} is not finite")
    if value < low or (low_open and value == low) or value > high:
        raise ParameterError(f"{name} = {value} is outside {'(' if low_open else '['}{low}, {high}]")
    return value


def _gain_curve(table, gain_state_v):
    if not isinstance(table, (list, tuple)) or len(table) < 2:
        raise ParameterError("gain_curve: need a list of at least two [v, A] pairs")
    points = []
    for index, pair in enumerate(table):
        if not isinstance(pair, (list, tuple)) or len(pair) != 2:
            raise ParameterError(f"gain_curve[{index}]: {pair!r} is not a [v, A] pair")
        row = {"v": pair[0], "A": pair[1]}
        points.append((_number(row, "v", 0.0), _number(row, "A", 0.0, low_open=True)))
    levels = [level for level, _ in points]
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise ParameterError("gain_curve: the output levels must rise")
    if not levels[0] <= gain_state_v <= levels[-1]:
        raise ParameterError(f"gain_state_v = {gain_state_v} lies outside the gain table")
    return tuple(points)


def _keys(values, required, optional, prefix=""):
    missing = [name for name in required if name not in values]
    if missing:
        raise ParameterError(f"missing key {', '.join(prefix + name for name in missing)}")
    unknown = sorted(set(values) - set(required) - set(optional))
    if unknown:
        raise ParameterError(f"unknown key {', '.join(prefix + name for name in unknown)}")
    if not isinstance(values["source"], str) or not values["source"].strip():
        raise ParameterError(f"{prefix}source: must say where the values came from")


def _leak_terms(values):
    """Leak, clip and comparator terms that both resonators carry, checked alike."""
    fields = {
        "gain_a":       _number(values, "gain_a", 0.0, 1.5, low_open=True),
        "gain_b":       _number(values, "gain_b", 0.0, 1.5, low_open=True),
        "cross":        _number(values, "cross", -0.5, 0.5),
        "gain_state_v": _number(values, "gain_state_v", 0.0, low_open=True),
        "swing_v":      _number(values, "swing_v", 0.0, low_open=True),
        "offset_v":     _number(values, "offset_v"),
        "noise_v":      _number(values, "noise_v", 0.0),
        "source":       values["source"],
    }
    if values.get("clip_v") is not None:
        fields["clip_v"] = _number(values, "clip_v", 0.0, low_open=True)
    if values.get("dither_fraction") is not None:
        fields["dither_fraction"] = _number(values, "dither_fraction", 0.0, 1.0)
    if values.get("gain_curve") is not None:
        fields["gain_curve"] = _gain_curve(values["gain_curve"], fields["gain_state_v"])
    return fields


def _resonator2(values):
    prefix = "resonator2."
    if not isinstance(values, dict):
        raise ParameterError("resonator2: must be an object of the same keys as resonator 1 and dac_v")
    _keys(values, SECOND_REQUIRED, SECOND_OPTIONAL, prefix)
    try:
        fields = _leak_terms(values)
        fields["k"] = _number(values, "k", 0.0, low_open=True)
        fields["dac_v"] = _number(values, "dac_v", 0.0, low_open=True)
    except ParameterError as error:
        raise ParameterError(f"{prefix}{error}") from None
    return Resonator(**fields)


def from_mapping(values):
    """Checked Parameters from a mapping of the parameter file's keys."""
    if not isinstance(values, dict):
        raise ParameterError("the parameter file must hold one JSON object")
    _keys(values, REQUIRED, OPTIONAL)

    fields = {
        "k":   _number(values, "k", 0.0, low_open=True),
        "vfs": _number(values, "vfs", 0.0, low_open=True),
        **_leak_terms(values),
    }
    if values.get("resonator2") is not None:
        fields["resonator2"] = _resonator2(values["resonator2"])
    return Parameters(**fields)


def _no_repeats(pairs):
    names = [name for name, _ in pairs]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ParameterError(f"key {', '.join(repeated)} given twice")
    return dict(pairs)


def load(path):
    """Checked Parameters from a JSON parameter file."""
    try:
        with open(path) as handle:
            values = json.load(handle, object_pairs_hook=_no_repeats)
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    try:
        return from_mapping(values)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None
