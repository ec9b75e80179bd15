# ---------------------------------------------------------------------------
# response.py: phase and frequency steps, continuous and sampled
# ---------------------------------------------------------------------------
"""Phase error is the feedback edge minus the reference edge, in seconds (positive: fb
lags), as the transistor loop's measurement reads it."""

import dataclasses
import math

import numpy as np
from scipy import signal
from scipy.linalg import expm
from scipy.optimize import least_squares

REFERENCE_HZ = 250e6


def _cycles(cycles):
    if not isinstance(cycles, (int, np.integer)) or cycles < 2:
        raise ValueError(f"cycles = {cycles!r} must be a whole number of 2 or more")
    return int(cycles)


def _times(times):
    times = np.asarray(times, float)
    if times.ndim != 1 or times.size < 2 or times[0] != 0 or not np.allclose(np.diff(times), times[1], rtol=1e-6, atol=0):
        raise ValueError("times must be an evenly spaced vector from 0")
    return times


def _error(initial):
    if not (isinstance(initial, (int, float)) and math.isfinite(initial) and initial != 0):
        raise ValueError(f"the initial error {initial!r} must be a nonzero number of seconds")
    return float(initial)


# ---------------------------------------------------------------------------
# Continuous model
# ---------------------------------------------------------------------------
def phase_step(loop, initial, times):
    """Error after the reference moves by -initial at t = 0: initial times the step response of 1/(1 + G)."""
    initial, times = _error(initial), _times(times)
    numerator, denominator = loop.error_polynomials()
    _, response = signal.step(signal.lti(numerator, denominator), T=times)
    return initial * response


def frequency_step(loop, delta, times, reference=REFERENCE_HZ):
    """Oscillator frequency change and phase error after the reference steps by delta Hz at t = 0."""
    if not (math.isfinite(delta) and delta != 0):
        raise ValueError(f"the frequency step {delta!r} must be a nonzero number of hertz")
    times = _times(times)
    numerator, denominator = loop.closed_loop_polynomials()
    _, closed = signal.step(signal.lti(numerator, denominator), T=times)

    # a faster reference advances its edges by delta/fref of each second, so fb lags
    numerator, denominator = loop.error_polynomials()
    ramp = signal.lti(numerator, np.polymul(denominator, [1.0, 0.0]))
    _, error = signal.step(ramp, T=times)
    return {"frequency": loop.n * delta * closed, "error": delta / reference * error}


def edge_errors_continuous(loop, initial, cycles, reference=REFERENCE_HZ):
    """The continuous model's error at each reference edge after an initial error."""
    cycles = _cycles(cycles)
    return phase_step(loop, initial, np.arange(cycles) / reference)


# ---------------------------------------------------------------------------
# Sampled-data model
# ---------------------------------------------------------------------------
def state_space(loop, reference=REFERENCE_HZ):
    """A, B of the filter, varactor node, comparators' branch and feedback timing, driven by the pump current.

    States: C1 voltage, vctrl, varactor node (when its pole is finite), the branch's
    capacitor (when it has one), and theta, the feedback's advance in seconds (fb edge k
    falls where t + theta = k T)."""
    speed = loop.kvco / (loop.n * reference)
    varactor = not math.isinf(loop.varactor_pole)
    branch = loop.branch_c > 0
    size = 3 + varactor + branch
    a = np.zeros((size, size))
    a[0, :2] = -1 / (loop.r * loop.c1), 1 / (loop.r * loop.c1)
    a[1, :2] = 1 / (loop.r * loop.c2), -1 / (loop.r * loop.c2)
    # the oscillator follows the varactor node, or vctrl when the node has no pole
    tuned = 1
    if varactor:
        tau = loop.tau_varactor
        if loop.varactor_c > 0:
            resistor = tau / loop.varactor_c
            a[1, 1] -= 1 / (resistor * loop.c2)
            a[1, 2] = 1 / (resistor * loop.c2)
        a[2, 1], a[2, 2] = 1 / tau, -1 / tau
        tuned = 2
    if branch:
        node = 2 + varactor
        a[1, 1] -= 1 / (loop.branch_r * loop.c2)
        a[1, node] = 1 / (loop.branch_r * loop.c2)
        a[node, 1], a[node, node] = 1 / loop.tau_branch, -1 / loop.tau_branch
    a[-1, tuned] = speed
    b = np.zeros(size)
    b[1] = 1 / loop.c2
    return a, b


class Sampled:
    """Event-driven charge-pump loop, exact between edges: the pump is on, at +Icp (up) or
    -Icp (dn), from the earlier of the reference and feedback edges to the later."""

    def __init__(self, loop, reference=REFERENCE_HZ):
        self.loop, self.period = loop, 1 / reference
        self.a, self.b = state_space(loop, reference)

    def advance(self, state, duration, current):
        size = self.a.shape[0]
        block = np.zeros((size + 1, size + 1))
        block[:size, :size], block[:size, size] = self.a, self.b
        step = expm(block * duration)
        return step[:size, :size] @ state + step[:size, size] * current

    def edge(self, state, start, target, current, limit):
        """Time of the fb edge (t + theta = target) after start, with the pump at current, by Newton steps."""
        if start + state[-1] >= target:
            return start
        time = target - state[-1]
        for _ in range(60):
            moved = self.advance(state, time - start, current)
            lag = time + moved[-1] - target
            if abs(lag) < 1e-18:
                break
            rate = 1 + (self.a @ moved + self.b * current)[-1]
            if rate <= 0:
                raise ValueError("the oscillator's phase runs backwards")
            time = max(start, time - lag / rate)
        else:
            raise ValueError("the feedback edge does not converge")
        if time > limit:
            raise ValueError("the feedback edge does not come within a reference period")
        return time

    def run(self, initial, cycles):
        """Error at each reference edge, with the reference delayed by -initial from lock."""
        initial, cycles = _error(initial), _cycles(cycles)
        state = np.zeros(self.a.shape[0])
        time, errors = 0.0, []
        for k in range(cycles):
            ref = k * self.period - initial
            target = k * self.period
            # pump off until the first edge
            fb = self.edge(state, time, target, 0.0, max(ref, time) + self.period)
            if fb <= ref:
                state = self.advance(state, fb - time, 0.0)
                state = self.advance(state, ref - fb, -self.loop.icp)
                time = ref
            else:
                state = self.advance(state, ref - time, 0.0)
                fb = self.edge(state, ref, target, self.loop.icp, ref + self.period)
                state = self.advance(state, fb - ref, self.loop.icp)
                time = fb
            errors.append(fb - ref)
        return np.array(errors)


def edge_errors(loop, initial, cycles, reference=REFERENCE_HZ):
    """The sampled model's error at each reference edge after an initial error."""
    return Sampled(loop, reference).run(initial, cycles)


# ---------------------------------------------------------------------------
# Agreement
# ---------------------------------------------------------------------------
def step_mismatch_pct(measured, model, step):
    """Worst difference of two edge-by-edge error records, as a share of the step."""
    measured, model = np.asarray(measured, float), np.asarray(model, float)
    if measured.ndim != 1 or measured.shape != model.shape or measured.size < 2:
        raise ValueError("the two error records must be equal vectors of two edges or more")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(model))):
        raise ValueError("an error record holds a value that is not a number")
    if not (math.isfinite(step) and step != 0):
        raise ValueError(f"the step {step!r} must be a nonzero number of seconds")
    return float(100 * np.max(np.abs(measured - model)) / abs(step))


def with_residual(loop, gain, lag):
    """The loop with its Icp scaled by gain and lag seconds more on the varactor node's pole."""
    return dataclasses.replace(loop, icp=loop.icp * gain, varactor_pole=1 / (2 * math.pi * (loop.tau_varactor + lag)))


def fit_residual(loop, measured, reference=REFERENCE_HZ):
    """Gain factor and extra lag that fit the sampled model to a measured step response, by least squares."""
    measured = np.asarray(measured, float)
    if measured.ndim != 1 or measured.size < 4 or not np.all(np.isfinite(measured)):
        raise ValueError("the measured step must be a vector of four edges or more")
    step = _error(float(measured[0]))

    def misfit(values):
        return (edge_errors(with_residual(loop, values[0], values[1] * 1e-9), step, measured.size, reference)
                - measured) / abs(step)

    found = least_squares(misfit, [1.0, 0.5], bounds=([0.2, 0.0], [5.0, 50.0]), x_scale=[0.1, 1.0])
    return {"gain": float(found.x[0]), "lag": float(found.x[1] * 1e-9),
            "mismatch_pct": float(100 * np.max(np.abs(found.fun)))}


def settled_after(times, values, bound):
    """First time after which every |value| stays within bound, or None."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    if times.shape != values.shape or times.size < 2:
        raise ValueError("times and values must be equal vectors of two points or more")
    outside = np.nonzero(np.abs(values) > bound)[0]
    if outside.size == 0:
        return float(times[0])
    if outside[-1] + 1 >= values.size:
        return None
    return float(times[outside[-1] + 1])


def settling(errors, bound, reference=REFERENCE_HZ):
    """Time of the first reference edge after which every |error| stays within bound, or None."""
    errors = np.asarray(errors, float)
    return settled_after(np.arange(errors.size) / reference, errors, bound)
