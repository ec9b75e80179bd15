# ---------------------------------------------------------------------------
# fit.py: behavioural block figures at one corner
# ---------------------------------------------------------------------------
"""Figures of the blocks at one corner, as the behavioural plant uses them.
Loaded from and saved to JSON; a missing, unknown or garbled field is an error."""

import json
import math
from dataclasses import asdict, dataclass, fields
from pathlib import Path

BANDS = 16
TAIL_CODES = 32
AMP_CODES = 16
ICP_CODES = 8


class FitError(ValueError):
    pass


@dataclass(frozen=True)
class Fit:
    corner: str
    temperature_c: float
    vdd_v: float
    reference_hz: float
    divide: int
    vctrl_points_v: list
    band_frequency_hz: list       # [band][point], band 0 highest
    band_tail_code: list          # tail code the trim leaves at each band, at which its frequencies hold
    vctrl_drift_v_per_k: float    # locked vctrl move per kelvin at fixed frequency
    tail_amplitude_v: list        # differential peak per tail code, 0 where it does not start
    amp_target_v: list
    comparator_offset_v: float
    icp_a: list
    filter_r_ohm: float
    filter_c1_f: float
    filter_c2_f: float
    varactor_pole_hz: float
    vmid_v: float
    vlo_v: float
    vhi_v: float
    tail_filter_tau_s: float
    bias_settle_s: float
    amplitude_tau_s: float
    leak_a: float
    pfd_reset_s: float
    pump_gain_v: list             # vctrl levels of the charge sweep
    pump_gain_ratio: list         # PFD and pump gain over the DC current at each level
    branch_r_ohm: float           # window comparators' inputs on vctrl
    branch_c_f: float
    source: str

    def __post_init__(self):
        validate(self)

    def frequency(self, band, vctrl):
        """VCO frequency of a band at a varactor control voltage, clamped at the ends."""
        points = self.vctrl_points_v
        curve = self.band_frequency_hz[band]
        if vctrl <= points[0]:
            return curve[0]
        if vctrl >= points[-1]:
            return curve[-1]
        upper = next(k for k, v in enumerate(points) if v >= vctrl)
        share = (vctrl - points[upper - 1]) / (points[upper] - points[upper - 1])
        return curve[upper - 1] + share * (curve[upper] - curve[upper - 1])

    def pump_gain(self, code, vctrl):
        """Effective Icp of a trim code at vctrl: its DC current times the ratio, clamped at the ends."""
        levels, ratios = self.pump_gain_v, self.pump_gain_ratio
        if vctrl <= levels[0]:
            ratio = ratios[0]
        elif vctrl >= levels[-1]:
            ratio = ratios[-1]
        else:
            upper = next(k for k, v in enumerate(levels) if v >= vctrl)
            share = (vctrl - levels[upper - 1]) / (levels[upper] - levels[upper - 1])
            ratio = ratios[upper - 1] + share * (ratios[upper] - ratios[upper - 1])
        return self.icp_a[code] * ratio

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")


# ---- validation ----
POSITIVE = ("reference_hz", "vdd_v", "filter_r_ohm", "filter_c1_f", "filter_c2_f", "varactor_pole_hz",
            "tail_filter_tau_s", "bias_settle_s", "amplitude_tau_s", "pfd_reset_s", "branch_r_ohm", "branch_c_f")
REAL = ("temperature_c", "vctrl_drift_v_per_k", "comparator_offset_v", "leak_a", "vmid_v", "vlo_v", "vhi_v")


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FitError(f"{name} = {value!r} is not a finite number")
    return float(value)


def _numbers(name, values, length=None):
    if not isinstance(values, (list, tuple)):
        raise FitError(f"{name} is not a list")
    if length is not None and len(values) != length:
        raise FitError(f"{name} holds {len(values)} values, not {length}")
    return [_number(f"{name}[{k}]", v) for k, v in enumerate(values)]


def validate(fit):
    for name in ("corner", "source"):
        if not isinstance(getattr(fit, name), str) or not getattr(fit, name).strip():
            raise FitError(f"{name} must be a non-empty string")
    for name in POSITIVE:
        if _number(name, getattr(fit, name)) <= 0:
            raise FitError(f"{name} must be positive")
    for name in REAL:
        _number(name, getattr(fit, name))
    if isinstance(fit.divide, bool) or not isinstance(fit.divide, int) or fit.divide <= 0:
        raise FitError(f"divide = {fit.divide!r} is not a positive integer")

    points = _numbers("vctrl_points_v", fit.vctrl_points_v)
    if len(points) < 2 or any(b <= a for a, b in zip(points, points[1:])):
        raise FitError("vctrl_points_v must rise strictly and hold two points or more")
    if not isinstance(fit.band_frequency_hz, (list, tuple)) or len(fit.band_frequency_hz) != BANDS:
        raise FitError(f"band_frequency_hz must hold {BANDS} bands")
    means = []
    for band, curve in enumerate(fit.band_frequency_hz):
        values = _numbers(f"band_frequency_hz[{band}]", curve, len(points))
        if min(values) <= 0:
            raise FitError(f"band_frequency_hz[{band}] must be positive")
        means.append(sum(values) / len(values))
    if any(b >= a for a, b in zip(means, means[1:])):
        raise FitError("band_frequency_hz must fall from band 0 to band 15")

    codes = fit.band_tail_code
    if not isinstance(codes, (list, tuple)) or len(codes) != BANDS:
        raise FitError(f"band_tail_code must hold {BANDS} codes")
    for band, code in enumerate(codes):
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < TAIL_CODES:
            raise FitError(f"band_tail_code[{band}] = {code!r} is not a tail code")

    if min(_numbers("tail_amplitude_v", fit.tail_amplitude_v, TAIL_CODES)) < 0:
        raise FitError("tail_amplitude_v must not be negative")
    # a target of 0 V is an amp code below the detector's floor: the comparator always reads high
    if min(_numbers("amp_target_v", fit.amp_target_v, AMP_CODES)) < 0:
        raise FitError("amp_target_v must not be negative")
    if min(_numbers("icp_a", fit.icp_a, ICP_CODES)) <= 0:
        raise FitError("icp_a must be positive")
    levels = _numbers("pump_gain_v", fit.pump_gain_v)
    ratios = _numbers("pump_gain_ratio", fit.pump_gain_ratio, len(levels))
    if len(levels) < 2 or any(b <= a for a, b in zip(levels, levels[1:])):
        raise FitError("pump_gain_v must rise strictly and hold two levels or more")
    if not all(0 < ratio <= 1.5 for ratio in ratios):
        raise FitError("pump_gain_ratio must lie above 0 and at most 1.5")
    if not fit.vlo_v < fit.vmid_v < fit.vhi_v < fit.vdd_v:
        raise FitError("vlo_v < vmid_v < vhi_v < vdd_v must hold")


def load(path):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise FitError(f"{path}: {error}") from error
    if not isinstance(data, dict):
        raise FitError(f"{path}: not a JSON object")
    names = {f.name for f in fields(Fit)}
    missing = sorted(names - data.keys())
    unknown = sorted(data.keys() - names)
    if missing or unknown:
        raise FitError(f"{path}: missing {missing}, unknown {unknown}")
    try:
        return Fit(**data)
    except FitError as error:
        raise FitError(f"{path}: {error}") from error
