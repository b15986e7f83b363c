"""Linear model of the dual-path loop, with its parameters taken from block runs at one corner.

Phase error e = t_fb - t_ref, in seconds, is positive when the reference leads. Each reference
period the detector lets the pumps move the charge Ii e into Ci and Ip e into the proportional node,
where Cp holds it and Rp returns vprop to vprop_ref. The ring runs at f0 + Kvi dvint + Kvp dvprop and
fb rises on every N-th ring cycle.
"""
from dataclasses import dataclass, replace

import numpy as np


@dataclass(frozen=True)
class LoopParameters:
    n: int              # feedback divide ratio
    f_ref: float        # reference, Hz
    f0: float           # ring frequency at vint0 and vprop0, Hz
    kvi: float          # integral gain, Hz/V
    kvp: float          # proportional gain, Hz/V
    ii: float           # integral pump current, A
    ip: float           # proportional pump current, A
    ci: float           # integral capacitor, F
    rp: float           # proportional resistor, Ohm
    cp: float           # ripple capacitor, F
    delay: float = 0.0  # ring edge to fb edge, s

    def scaled(self, **factors):
        return replace(self, **{name: getattr(self, name) * value for name, value in factors.items()})


def open_loop(parameters, s):
    """Loop gain in phase at complex frequency s (rad/s), including the divider delay."""
    p = parameters
    integral = p.ii * p.kvi / (s * p.ci)
    proportional = p.ip * p.kvp * p.rp / (1 + s * p.rp * p.cp)
    return (integral + proportional) / (s * p.n) * np.exp(-s * p.delay)


def closed_loop_poles(parameters):
    """Poles of 1 + L(s) without the delay: N Ci Rp Cp s^3 + N Ci s^2 + (Ci Ip Kvp Rp + Ii Kvi Rp Cp) s + Ii Kvi."""
    p = parameters
    return np.roots([p.n * p.ci * p.rp * p.cp, p.n * p.ci, p.ci * p.ip * p.kvp * p.rp + p.ii * p.kvi * p.rp * p.cp, p.ii * p.kvi])


def slow_time_constant(parameters):
    """Time constant of the slowest closed-loop pole, s; it sets how long the static error takes to show."""
    return 1.0 / np.min(np.abs(np.real(closed_loop_poles(parameters))))


def sampled_open_loop(parameters, frequencies):
    """Loop gain of the sampled loop at the given frequencies (Hz), below half the reference.

    The detector turns each cycle's error into one charge packet, so the loop is a sampled system
    and its delay of about half a reference period shows here, not in open_loop. A packet at t = 0
    moves fb by h(t) = (A t + B (1 - exp(-t / Rp Cp))) times the error, with A = Ii Kvi / (Ci f0) and
    B = Ip Kvp Rp / f0, and the next edges see it at t = m T - delay. The sum over m is closed."""
    p = parameters
    period, tau = 1.0 / p.f_ref, p.rp * p.cp
    f0 = p.n * p.f_ref
    a = p.ii * p.kvi / (p.ci * f0)
    b = p.ip * p.kvp * p.rp / f0
    w = np.exp(-2j * np.pi * np.asarray(frequencies, float) * period)
    decay = np.exp(-period / tau)
    ramp = period * w / (1 - w) ** 2 - p.delay * w / (1 - w)
    held = w / (1 - w) - np.exp(p.delay / tau) * decay * w / (1 - decay * w)
    return a * ramp + b * held


def response(parameters, frequencies, sampled=True):
    """Closed-loop transfer from reference phase to fb phase at the given frequencies (Hz)."""
    if sampled:
        loop = sampled_open_loop(parameters, frequencies)
    else:
        loop = open_loop(parameters, 2j * np.pi * np.asarray(frequencies, float))
    return loop / (1 + loop)


def bandwidth_and_peaking(parameters, sampled=True):
    """The half-power bandwidth (Hz) and the peaking (dB) of the closed loop, up to half the reference."""
    half_power = -10 * np.log10(2)
    top = 0.5 * parameters.f_ref if sampled else 1e9
    frequencies = np.logspace(4, np.log10(top) - 1e-6, 4000)
    gain = 20 * np.log10(np.abs(response(parameters, frequencies, sampled)))
    below = np.nonzero(gain < half_power)[0]
    if below.size == 0:
        raise ValueError(f"the closed loop does not fall by 3 dB below {top / 1e6:.0f} MHz")
    index = below[0]
    if index == 0:
        raise ValueError("the closed loop is 3 dB down at the lowest frequency")
    f_low, f_high = frequencies[index - 1], frequencies[index]
    g_low, g_high = gain[index - 1], gain[index]
    bandwidth = f_low * (f_high / f_low) ** ((half_power - g_low) / (g_high - g_low))
    return bandwidth, max(0.0, float(gain.max()))


def _advance(parameters, theta, vint, vprop, span):
    """Ring phase (cycles) and vprop after span seconds with no pump charge."""
    p = parameters
    tau = p.rp * p.cp
    decay = np.exp(-span / tau)
    theta += (p.f0 + p.kvi * vint) * span + p.kvp * vprop * tau * (1 - decay)
    return theta, vprop * decay


def _next_fb(parameters, theta, vint, vprop, target):
    """Time from now until the ring phase reaches target, by Newton steps on the phase."""
    p = parameters
    span = (target - theta) / (p.f0 + p.kvi * vint + p.kvp * vprop)
    for _ in range(50):
        reached, vprop_then = _advance(p, theta, vint, vprop, span)
        miss = target - reached
        span += miss / (p.f0 + p.kvi * vint + p.kvp * vprop_then)
        if abs(miss) < 1e-9:
            return span
    raise ArithmeticError("the fb edge search did not converge")


def phase_error_trajectory(parameters, first_error, step, step_cycle, cycles, vint_start=0.0):
    """Phase error e_k at each reference edge k = 0..cycles after a start error and a phase step.

    Reference edges fall every period, and step (s) earlier from edge step_cycle on. vint_start is
    vint's distance from its lock value at the start. The pumps deliver their charge when the later
    edge of a pair arrives, so e_k never sees its own charge."""
    p = parameters
    period = 1.0 / p.f_ref
    ref_edges = np.arange(cycles + 1) * period - np.where(np.arange(cycles + 1) >= step_cycle, step, 0.0)
    now, theta, vint, vprop = first_error, 0.0, vint_start, 0.0
    errors = []
    for k in range(cycles + 1):
        if k:
            span = _next_fb(p, theta, vint, vprop, k * p.n)
            theta, vprop = _advance(p, theta, vint, vprop, span)
            now += span
        error = now - ref_edges[k]
        errors.append(error)
        if error < 0:
            theta, vprop = _advance(p, theta, vint, vprop, -error)
            now -= error
        vint += p.ii * error / p.ci
        vprop += p.ip * error / p.cp
    return np.array(errors)


def quiet_start(parameters, first_error, tail=(60, 120), probe=1e-3):
    """vint's start offset that leaves no slow tail after a start error.

    The fast poles correct the error within a few tens of cycles, but the charge that they put on
    Ci leaves the slow pole a tail of a few percent of the error, which takes hundreds of cycles to
    die. Starting vint off by that charge's share cancels it. The model is linear in the start, so
    two trajectories give the offset."""
    first, last = tail
    flat = phase_error_trajectory(parameters, first_error, 0.0, 0, last)[first:].mean()
    moved = phase_error_trajectory(parameters, first_error, 0.0, 0, last, probe)[first:].mean()
    if moved == flat:
        raise ArithmeticError("vint's start does not reach the tail")
    return -probe * flat / (moved - flat)


def settled_cycle(errors, limit):
    """First cycle from which every error stays within limit."""
    errors = np.abs(np.asarray(errors, float))
    outside = np.nonzero(errors >= limit)[0]
    if outside.size and outside[-1] == errors.size - 1:
        raise ValueError(f"the trajectory does not settle within {limit:g} s")
    return int(outside[-1] + 1) if outside.size else 0
