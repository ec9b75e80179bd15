# ---------------------------------------------------------------------------
# plant.py: behavioural loop around the logic
# ---------------------------------------------------------------------------
"""The analog side of PATIQ as the logic sees it, stepped once a reference cycle:
tri-state PFD and pump, filter, varactor-node pole, VCO from the fitted band curves,
dividers by 32 (fb) and 128 (fbclk), reference by 4 (clk), comparators and the
wide-pulse detector."""

import math
from dataclasses import dataclass

import numpy as np

# ---- detector and comparator timing ----
PHASE_WIDE_S = 700e-12         # up or dn pulse width that sets phase_wide
PHASE_WIDE_HOLD_S = 20e-9      # phase_wide stays high this long after the pulse
COMPARATOR_DELAY_S = 3e-9      # decision after the falling clk edge
FB_DIVIDE = 32
FBCLK_DIVIDE = 128
CLOCK_DIVIDE = 4

# ---- pump enable ----
# Worst moves of vctrl's cycle mean measured by the bench enable_kick over three corners: pump_en
# rising with the legs already running, and preset falling as pump_en rises (the cold start).
ENABLE_KICK_V = -1.20e-3
RELEASE_KICK_V = -49.0e-3


@dataclass
class Codes:
    band: int = 8
    tail: int = 16
    icp: int = 4
    amp: int = 8
    osc_en: bool = False
    pump_en: bool = False
    preset: bool = True
    settle: bool = False


class Filter:
    """Series R with C1, shunt C2, then the varactor node's pole. State (v1, vctrl, vvar)."""

    def __init__(self, r, c1, c2, pole_hz):
        pole = 2 * math.pi * pole_hz
        matrix = np.array([[-1 / (r * c1), 1 / (r * c1), 0.0],
                           [1 / (r * c2), -1 / (r * c2), 0.0],
                           [0.0, pole, -pole]])
        values, vectors = np.linalg.eig(matrix)
        self.values = values.real
        self.vectors = vectors.real
        self.inverse = np.linalg.inv(self.vectors)
        self.drive = self.inverse @ np.array([0.0, 1 / c2, 0.0])

    def advance(self, state, current, duration):
        """Exact response to a constant current into vctrl over duration."""
        decay = np.exp(self.values * duration)
        gain = np.array([duration if abs(v) * duration < 1e-12 else (d - 1) / v
                         for v, d in zip(self.values, decay)])
        modal = decay * (self.inverse @ state) + gain * self.drive * current
        return self.vectors @ modal


class Plant:
    def __init__(self, fit, temperature_c=None, clock_phase=0, feedback_phase=1, wide_detector=True):
        self.fit = fit
        self.temperature_c = fit.temperature_c if temperature_c is None else temperature_c
        self.reference_hz = fit.reference_hz
        self.reference_on = True
        self.free_run_hz = None
        self.tuning_shift_v = 0.0
        self.leak_a = fit.leak_a
        self.wide_detector = wide_detector
        self.filter = Filter(fit.filter_r_ohm, fit.filter_c1_f, fit.filter_c2_f, fit.varactor_pole_hz)

        self.time = 0.0
        self.ref_count = clock_phase
        self.phase = 0.0
        self.next_fb = float(FB_DIVIDE)
        self.next_toggle = float(FB_DIVIDE * feedback_phase + FBCLK_DIVIDE)
        self.fbclk = 0
        self.state = np.full(3, fit.vmid_v)
        self.drive = 0.0
        self.amplitude = 0.0
        self.frequency = 0.0
        self.up = False
        self.dn = False
        self.pulse_start = 0.0
        self.pumping = False
        self.presetting = False
        self.wide = False
        self.wide_until = -1.0
        self.history = {"time": [], "error": [], "vctrl": [], "frequency": []}

    # ---- analog quantities ----
    @property
    def vctrl(self):
        return float(self.state[1])

    def oscillating(self, codes):
        return (codes.osc_en and self.time >= self.fit.bias_settle_s
                and self.fit.tail_amplitude_v[codes.tail] > 0)

    def vco_frequency(self, codes):
        if not self.oscillating(codes):
            return 0.0
        if self.free_run_hz is not None:
            return self.free_run_hz
        # tuning_shift_v moves every band curve up the vctrl axis, as drift or a count error would
        shift = self.fit.vctrl_drift_v_per_k * (self.temperature_c - self.fit.temperature_c) + self.tuning_shift_v
        return self.fit.frequency(codes.band, float(self.state[2]) - shift)

    def comparators(self, codes):
        fit = self.fit
        offset = fit.comparator_offset_v
        return {
            "amp_hi": int(self.amplitude > fit.amp_target_v[codes.amp] + offset),
            "vctrl_lo": int(self.vctrl < fit.vlo_v + offset),
            "vctrl_hi": int(self.vctrl > fit.vhi_v + offset),
        }

    def phase_error(self, frequency):
        """fb edge time minus reference edge time, for the fb edge nearest the reference edge."""
        since = self.phase - (self.next_fb - FB_DIVIDE)
        if since < FB_DIVIDE / 2:
            return -since / frequency
        return (FB_DIVIDE - since) / frequency

    def settled(self, limit):
        """Start of the last reference cycle from which every recorded phase error stays
        within limit to the end of the record, or None."""
        settled = None
        for time, error in zip(reversed(self.history["time"]), reversed(self.history["error"])):
            if math.isnan(error) or abs(error) > limit:
                break
            settled = time
        return settled

    # ---- one reference cycle ----
    def step(self, codes):
        fit = self.fit
        period = 1 / self.reference_hz
        start = self.time
        end = start + period
        events = []

        # reference and clk = ref / 4
        if self.reference_on:
            count = self.ref_count % CLOCK_DIVIDE
            self.ref_count += 1
            if count == 0:
                events.append((start, "clk", 1))
            elif count == CLOCK_DIVIDE // 2:
                events.append((start, "clk", 0))
                for name, value in self.comparators(codes).items():
                    events.append((start + COMPARATOR_DELAY_S, name, value))

        # oscillator and dividers
        frequency = self.vco_frequency(codes)
        self.frequency = frequency
        record = self.reference_on and frequency > 0 and codes.pump_en
        self.history["time"].append(start)
        self.history["error"].append(self.phase_error(frequency) if record else math.nan)
        self.history["vctrl"].append(self.vctrl)
        self.history["frequency"].append(frequency)
        fb_edges = []
        if frequency > 0:
            final = self.phase + frequency * period
            while self.next_fb <= final:
                fb_edges.append(start + (self.next_fb - self.phase) / frequency)
                self.next_fb += FB_DIVIDE
            while self.next_toggle <= final:
                self.fbclk ^= 1
                events.append((start + (self.next_toggle - self.phase) / frequency, "fbclk", self.fbclk))
                self.next_toggle += FBCLK_DIVIDE // 2
            self.phase = final

        # phase detector and pump
        segments, pulses = self.detect(codes, start, end, fb_edges)
        self.widen(pulses, start, end, events)

        # filter, or vctrl held at vmid
        if codes.pump_en and not self.pumping:
            self.state = self.state + (RELEASE_KICK_V if self.presetting else ENABLE_KICK_V)
        self.pumping = codes.pump_en
        self.presetting = codes.preset
        if codes.preset:
            self.state = np.full(3, fit.vmid_v)
        else:
            icp = fit.pump_gain(codes.icp, self.vctrl)
            for duration, sign in segments:
                self.state = self.filter.advance(self.state, sign * icp + self.leak_a, duration)
            self.state = np.clip(self.state, 0.0, fit.vdd_v)

        # tail drive and amplitude; the tail filter is bypassed while settle is high
        target = fit.tail_amplitude_v[codes.tail] if self.oscillating(codes) else 0.0
        if codes.settle:
            self.drive = target
        else:
            self.drive += (target - self.drive) * (1 - math.exp(-period / fit.tail_filter_tau_s))
        self.amplitude += (self.drive - self.amplitude) * (1 - math.exp(-period / fit.amplitude_tau_s))

        self.time = end
        events.sort(key=lambda event: event[0])
        return events

    def detect(self, codes, start, end, fb_edges):
        """Tri-state PFD. Returns pump segments (duration, +1 up, -1 dn, 0 off) and the
        pulses of this cycle as (start, width, ongoing). The reset pulse drives both
        sides at once and adds no net charge."""
        if not codes.pump_en:
            self.up = self.dn = False
            return [(end - start, 0)], []
        reset = self.fit.pfd_reset_s
        edges = ([(start, "ref")] if self.reference_on else []) + [(t, "fb") for t in fb_edges]
        segments, pulses = [], []
        time = start
        for edge, kind in edges:
            if edge > time:
                segments.append((edge - time, int(self.up) - int(self.dn)))
                time = edge
            leading = self.dn if kind == "ref" else self.up
            if leading:
                pulses.append((self.pulse_start, edge - self.pulse_start + reset, False))
                self.up = self.dn = False
            elif not (self.up or self.dn):
                self.up = kind == "ref"
                self.dn = kind == "fb"
                self.pulse_start = edge
        segments.append((end - time, int(self.up) - int(self.dn)))
        if self.up or self.dn:
            pulses.append((self.pulse_start, end - self.pulse_start, True))
        return segments, pulses

    def widen(self, pulses, start, end, events):
        if not self.wide_detector:
            return
        for begin, width, ongoing in pulses:
            if width <= PHASE_WIDE_S:
                continue
            crossing = max(begin + PHASE_WIDE_S, start)
            until = (end if ongoing else begin + width) + PHASE_WIDE_HOLD_S
            if not self.wide:
                events.append((crossing, "phase_wide", 1))
                self.wide = True
            elif crossing > self.wide_until:
                events.append((self.wide_until, "phase_wide", 0))
                events.append((crossing, "phase_wide", 1))
            self.wide_until = max(self.wide_until, until) if crossing <= self.wide_until else until
        if self.wide and self.wide_until <= end:
            events.append((self.wide_until, "phase_wide", 0))
            self.wide = False
