"""The discriminator as it fires: a first-order low-pass, a trip point with hysteresis, and a delay.

    y = x low-passed with time constant tau       (x: v(out) over its baseline)
    hit rises `delay` after y rises through v_trip, and falls `delay` after y falls through v_fall.

The disc's pair and gain stage need time to move node o across the inverter: a decision takes tens of ns, and
a short excursion of the input beyond the trip point does not fire it. The low-pass stands for that: it
averages the fast part of the output noise, and a pulse must hold y above v_trip. v_trip lies above vth by the
disc's offset and half its hysteresis.

The parameters come from a noise-free transient of the whole channel (model/decks/disc.spice): pulses of a few
charges around the threshold, one vth. fit() applies the model to the transistor's own v(out) and chooses
tau (on a grid), v_trip (between the highest peak of y that did not fire and the lowest that did) and the
delay so that every pulse fires or not as hit did, and the rise times of hit are met best (least spread of
the delays); v_fall is y where the model's delay puts hit's falls.
"""

import math
from typing import NamedTuple

import numpy as np


class Unfit(Exception):
    """The transient does not hold what the fit needs (no pulse fired, none stayed quiet, hit high ahead)."""


class Disc(NamedTuple):
    tau: float          # s, the low-pass's time constant
    v_trip: float       # V over the baseline, where y makes hit rise
    v_fall: float       # V over the baseline, where y lets hit fall
    delay: float        # s, from y's crossing to hit at half the supply
    spread: float       # s, rms of the rise delays about `delay` over the pulses that fired


def transfer(freq, dt, tau):
    """The low-pass's frequency response as the model applies it at step dt: the causal first-order filter
    y[n] = a y[n-1] + (1 - a) x[n], a = exp(-dt/tau), whose step response 1 - a^(n+1) follows 1 - exp(-t/tau);
    1 for tau = 0."""
    freq = np.asarray(freq, float)
    if tau < 0:
        raise ValueError("lowpass: a negative time constant")
    if tau == 0:
        return np.ones(freq.shape, complex)
    a = math.exp(-dt / tau)
    return (1 - a) / (1 - a * np.exp(-2j * math.pi * freq * dt))


def lowpass(x, dt, tau):
    """x (last axis sampled every dt) through transfer(), starting from rest: an FFT with zero padding long
    enough that nothing wraps. tau = 0 returns x."""
    x = np.asarray(x, float)
    if tau == 0:
        return x.copy()
    n = x.shape[-1]
    size = 1 << int(math.ceil(math.log2(n + 40 * tau / dt + 2)))
    spectrum = np.fft.rfft(x, size, axis=-1) * transfer(np.fft.rfftfreq(size, dt), dt, tau)
    return np.fft.irfft(spectrum, size, axis=-1)[..., :n]


def crossing(t, y, level, rising=True):
    """Time where y first crosses `level` (upward or downward), interpolated; None if it never does."""
    above = y >= level if rising else y <= level
    k = np.flatnonzero(above)
    if k.size == 0:
        return None
    k = k[0]
    if k == 0:
        return float(t[0])
    return float(t[k - 1] + (level - y[k - 1]) / (y[k] - y[k - 1]) * (t[k] - t[k - 1]))


def events(t, hit, starts, length, vdd):
    """For each pulse window [start, start + length): (rise time, fall time) of hit through vdd/2, or None
    where it stays low. hit high at a window's start, or a rise without a fall inside it, raises Unfit."""
    found = []
    for start in starts:
        inside = (t >= start) & (t < start + length)
        tw, hw = t[inside], hit[inside]
        if tw.size < 10:
            raise Unfit(f"disc: too few points after the pulse at {start:g} s")
        if hw[0] > vdd / 2:
            raise Unfit(f"disc: hit is already high at the pulse at {start:g} s")
        rise = crossing(tw, hw, vdd / 2)
        if rise is None:
            found.append(None)
            continue
        after = tw >= rise
        fall = crossing(tw[after], hw[after], vdd / 2, rising=False)
        if fall is None:
            raise Unfit(f"disc: hit rose at {rise:g} s and did not fall before the next pulse")
        found.append((rise, fall))
    return found


def fit(t, out, hit, starts, length, vdd, baseline_from, dt=1e-9, taus=None):
    """The Disc that best reproduces hit on the transistor's v(out) (see the module's text). t, out, hit: the
    transient; starts: pulse times; length: the spacing of the pulses; baseline_from: the start of the
    baseline window, which ends at the first pulse."""
    t, out, hit = (np.asarray(x, float) for x in (t, out, hit))
    if t.size < 100 or np.any(np.diff(t) < 0):
        raise Unfit("disc: needs a transient of 100 points or more on a time axis that never falls")
    grid = np.arange(t[0], t[-1], dt)
    x = np.interp(grid, t, out)
    ahead = (grid >= baseline_from) & (grid < starts[0])
    if ahead.sum() < 10:
        raise Unfit("disc: too few points ahead of the first pulse for a baseline")
    x = x - x[ahead].mean()
    seen = events(t, hit, starts, length, vdd)
    fired = [k for k, e in enumerate(seen) if e is not None]
    quiet = [k for k, e in enumerate(seen) if e is None]
    if len(fired) < 2 or not quiet:
        raise Unfit(f"disc: {len(fired)} pulses fired and {len(quiet)} stayed quiet; the fit needs two or more "
                    "that fire and one that does not")
    windows = [(grid >= s) & (grid < s + length) for s in starts]
    best = None
    taus = np.arange(0, 601e-9, 2e-9) if taus is None else np.asarray(taus, float)
    for tau in taus:
        y = lowpass(x, dt, tau)
        peaks = [y[w].max() for w in windows]
        low, high = max(peaks[k] for k in quiet), min(peaks[k] for k in fired)
        if low >= high:
            continue
        for v_trip in np.linspace(low, high, 41)[1:]:
            delays = np.array([seen[k][0] - crossing(grid[windows[k]], y[windows[k]], v_trip) for k in fired])
            spread = float(np.std(delays))
            if best is None or spread < best[0]:
                best = (spread, tau, v_trip, float(delays.mean()), y)
    if best is None:
        raise Unfit("disc: no time constant on the grid makes the pulses fire as hit did")
    spread, tau, v_trip, delay, y = best
    if taus.size > 1 and tau == taus[-1]:
        raise Unfit(f"disc: the best time constant lies at the grid's end ({tau * 1e9:g} ns): the disc is slower "
                    "than the model's grid reaches")
    falls = [float(np.interp(seen[k][1] - delay, grid, y)) for k in fired]
    return Disc(tau, v_trip, float(np.mean(falls)), delay, spread)


def count(y, disc, dt, opening, closing):
    """Hits of each row of y (the low-passed waveform over its baseline, sampled every dt from the row's first
    sample) as the sequencer counts them: 1 if hit rises inside the window [opening, closing) (in samples;
    hit lags y's crossing by the disc's delay), once a window. The comparator starts low at the first sample
    and keeps its state through the hysteresis. Returns (hits, high_at_opening): boolean rows that counted, and
    those whose hit was already high when the window opened (the sequencer's err_hit_open)."""
    y = np.asarray(y, float)
    shift = disc.delay / dt
    first = int(math.ceil(opening - shift))      # the first sample whose decision lands inside the window
    last = min(y.shape[1], int(math.ceil(closing - shift)))
    state = np.zeros(y.shape[0], bool)
    hits = np.zeros(y.shape[0], bool)
    high_at_opening = np.zeros(y.shape[0], bool)
    for k in range(last):
        if k == first:
            high_at_opening = state.copy()
        rising = ~state & (y[:, k] > disc.v_trip)
        state = np.where(state, y[:, k] > disc.v_fall, y[:, k] > disc.v_trip)
        if k >= first:
            hits |= rising
    return hits, high_at_opening
