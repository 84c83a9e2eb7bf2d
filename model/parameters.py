# ============================================================================
# parameters.py  parameter file of the modulator model
# ============================================================================

import dataclasses
import json
import math
import numbers

REQUIRED = ("k", "vfs", "gain_a", "gain_b", "cross", "gain_state_v", "swing_v", "offset_v", "noise_v", "source")
OPTIONAL = ("gain_curve", "clip_v", "dither_fraction")


class ParameterError(ValueError):
    pass


def peak_state_v(k, vfs):
    """Nominal peak state k (VFS + |x|) at -6 dBFS, the scale of the dither."""
    return 1.5 * k * vfs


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

    @property
    def clip(self):
        """State limit in V: clip_v, else the end of the gain table, else none."""
        if self.clip_v is not None:
            return self.clip_v
        if self.gain_curve is not None:
            return self.gain_curve[-1][0]
        return math.inf

    @property
    def peak_state_v(self):
        return peak_state_v(self.k, self.vfs)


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


def from_mapping(values):
    """Checked Parameters from a mapping of the parameter file's keys."""
    if not isinstance(values, dict):
        raise ParameterError("the parameter file must hold one JSON object")
    missing = [name for name in REQUIRED if name not in values]
    if missing:
        raise ParameterError(f"missing key {', '.join(missing)}")
    unknown = sorted(set(values) - set(REQUIRED) - set(OPTIONAL))
    if unknown:
        raise ParameterError(f"unknown key {', '.join(unknown)}")
    if not isinstance(values["source"], str) or not values["source"].strip():
        raise ParameterError("source: must say where the values came from")

    fields = {
        "k":            _number(values, "k", 0.0, low_open=True),
        "vfs":          _number(values, "vfs", 0.0, low_open=True),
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
