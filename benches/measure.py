"""Figures of the channel's benches, from the data that their ngspice decks write.

Each bench deck writes its waveforms or spectra with `wrdata` (wr_singlescale, wr_vecnames) into its run
folder; signoff runs `python3 benches/measure.py KIND` after the deck (the bench's `post`), and this prints
the figures as "name = number". A figure that can't be measured raises, so the run fails rather than
printing a stale or made-up value.

    pulse      gain_mv_fc, peaking_ns, undershoot_pct    from pulse.dat (time, v(out)) and pulse.txt
    linearity  inl_pct                                    from linearity.txt (t0, charges in fC) and lin_Q.dat
    linearity_full  inl_pct, inl_grid_pct, reach_fc and each point  from linearity_full.txt and lin_Q.dat
    noise      enc_e and the top contributors             from noise.dat (per-device output spectra)
    power      p_mw, idd_ua, iddd_ua                      from power.dat (time, each supply and its current)
    inject     gain_error_pct, crowbar and far-plate charge  from inject.dat, inject_ports.dat and inject.txt
    injector   charge_error_pct, crowbar and far-plate charge from injector.dat and injector.txt (the block alone)
    channel    miscounts, peak_spread_pct                 from channel.dat (count, done) and channel.txt (cases)
    threshold  range_miss                                 from threshold.txt and thr_Q.dat (hit)
    loop       pm_deg, ugf_mhz                            from loop_v.dat and loop_i.dat (Middlebrook)
    supply     excursion_mv, each rail's bounce_*_mv, static drop at the port and its pads' and column's parts
                                                          from supply.dat (v(out), the rails at source, pad, port) and supply.txt
"""

import math
import os
import sys

import numpy as np

Q_E = 1.602176634e-19


class Unmeasurable(Exception):
    """The data does not hold what the figure needs."""


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale: {name: array}."""
    if not os.path.exists(path):
        raise Unmeasurable(f"{path} is missing: the deck wrote no data")
    with open(path) as stream:
        header = stream.readline().split()
        rows = [line.split() for line in stream if line.strip()]
    if not header or not rows:
        raise Unmeasurable(f"{path} has no header or no rows")
    if any(len(row) != len(header) for row in rows):
        raise Unmeasurable(f"{path}: a row has another number of columns than the header")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise Unmeasurable(f"{path}: {error}") from None
    if not np.all(np.isfinite(data)):
        raise Unmeasurable(f"{path} holds a value that is not finite")
    return {name.lower(): data[:, column] for column, name in enumerate(header)}


def read_pairs(path):
    """A text file of lines 'name = number' (as ngspice's print writes them): {name: [numbers]}."""
    if not os.path.exists(path):
        raise Unmeasurable(f"{path} is missing: the deck wrote no values")
    found = {}
    with open(path) as stream:
        for line in stream:
            if "=" not in line:
                continue
            name, _, value = line.partition("=")
            try:
                number = float(value.split()[0])
            except (ValueError, IndexError):
                raise Unmeasurable(f"{path}: '{line.strip()}' is not 'name = number'") from None
            if not math.isfinite(number):
                raise Unmeasurable(f"{path}: {name.strip()} is not finite")
            found.setdefault(name.strip().lower(), []).append(number)
    return found


def column(table, name):
    if name not in table:
        raise Unmeasurable(f"the data has no column {name} (only: {', '.join(table)})")
    return table[name]


def one(values, name):
    if name not in values or len(values[name]) != 1:
        raise Unmeasurable(f"expected one value of {name}, found {values.get(name, [])}")
    return values[name][0]


def pulse(time, volts, t0, charge, before=200e-9, after=4e-6):
    """The CSA's response to a charge injected at t0: (gain in mV/fC, peaking time in ns, undershoot in %).

    The baseline is the mean output over `before` seconds ahead of t0; the peak is the largest output
    within `after` of t0, refined by a parabola through the sample and its neighbours; the peaking time runs
    from t0 to that peak; the undershoot is the deepest fall below the baseline after the peak, as a share
    of the peak's height (0 when the output never falls below the baseline).
    """
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if charge <= 0 or time.size < 10 or np.any(np.diff(time) <= 0):
        raise Unmeasurable("pulse: needs a positive charge and a rising time axis of at least 10 points")
    if time[0] > t0 - before or time[-1] < t0 + after:
        raise Unmeasurable("pulse: the waveform does not cover the baseline window and the response")
    base_window = (time >= t0 - before) & (time <= t0)
    if base_window.sum() < 2:
        raise Unmeasurable("pulse: too few points ahead of the pulse for a baseline")
    baseline = float(np.mean(volts[base_window]))
    window = np.flatnonzero((time > t0) & (time <= t0 + after))
    top = window[np.argmax(volts[window])]
    if top in (window[0], window[-1]):
        raise Unmeasurable("pulse: the output has no peak inside the window (still rising, or only falling)")
    t_peak, v_peak = _vertex(time[top - 1:top + 2], volts[top - 1:top + 2])
    height = v_peak - baseline
    if height <= 0:
        raise Unmeasurable("pulse: the output never rose above its baseline")
    tail = volts[top:window[-1] + 1]
    undershoot = max(0.0, (baseline - float(np.min(tail))) / height * 100)
    return height / charge * 1e-12, (t_peak - t0) * 1e9, undershoot


def _vertex(t, v):
    """The top of the parabola through three points, kept within them."""
    (t0, t1, t2), (v0, v1, v2) = t, v
    denominator = (t0 - t1) * (t0 - t2) * (t1 - t2)
    a = (t2 * (v1 - v0) + t1 * (v0 - v2) + t0 * (v2 - v1)) / denominator
    b = (t2 * t2 * (v0 - v1) + t1 * t1 * (v2 - v0) + t0 * t0 * (v1 - v2)) / denominator
    if a >= 0:
        return float(t1), float(v1)
    tv = min(max(-b / (2 * a), t0), t2)
    c = v1 - a * t1 * t1 - b * t1
    return float(tv), float(a * tv * tv + b * tv + c)


def inl(charges, heights):
    """Largest deviation of the peak heights from their least-squares line (with offset), in % of the line's
    value at the largest charge."""
    charges, heights = np.asarray(charges, float), np.asarray(heights, float)
    if charges.size < 3 or charges.size != heights.size or len(set(charges)) != charges.size:
        raise Unmeasurable("inl: needs three or more distinct charges, each with one peak height")
    slope, offset = np.polyfit(charges, heights, 1)
    full = slope * charges.max() + offset
    if slope <= 0 or full <= 0:
        raise Unmeasurable("inl: the peak heights do not grow with the charge")
    return float(np.max(np.abs(heights - (slope * charges + offset))) / full * 100)


def line_deviations(charges, heights, low=0.5, high=8.0):
    """Each point's deviation from the least-squares line (with offset) through the points from `low` to
    `high`, in % of that line's value at `high`: the figure that inl() takes the largest of, kept signed (above
    the line positive) and carried to the points outside the range. `low` and `high` must be charges of the grid."""
    charges, heights = np.asarray(charges, float), np.asarray(heights, float)
    if charges.size != heights.size:
        raise Unmeasurable("line deviations: each charge needs one peak height")
    inside = (charges >= low) & (charges <= high)
    if not (np.any(charges == low) and np.any(charges == high)):
        raise Unmeasurable(f"line deviations: the grid has no point at {low:g} or at {high:g}")
    inl(charges[inside], heights[inside])           # the same checks: three distinct charges, a rising line
    slope, offset = np.polyfit(charges[inside], heights[inside], 1)
    return (heights - (slope * charges + offset)) / (slope * high + offset) * 100


def linear_reach(charges, deviations, limit):
    """The highest charge up to which every point, from the lowest charge up, lies within `limit` % of the line."""
    charges, deviations = np.asarray(charges, float), np.asarray(deviations, float)
    if charges.size == 0 or charges.size != deviations.size or len(set(charges)) != charges.size:
        raise Unmeasurable("linear reach: needs distinct charges, each with one deviation")
    reach = None
    for k in np.argsort(charges):
        if not abs(deviations[k]) <= limit:
            break
        reach = float(charges[k])
    if reach is None:
        raise Unmeasurable(f"linear reach: the lowest charge already lies {deviations.min():g}..{deviations.max():g} % off the line")
    return reach


def integrate(freq, density):
    """The integral over frequency of a noise density's square (V^2), trapezoids on the given points."""
    freq, density = np.asarray(freq, float), np.asarray(density, float)
    if freq.size < 2 or np.any(np.diff(freq) <= 0) or np.any(density < 0):
        raise Unmeasurable("noise: needs a rising frequency axis and non-negative densities")
    square = density ** 2
    return float(np.sum((square[1:] + square[:-1]) / 2 * np.diff(freq)))


def enc(freq, density, gain_mv_fc):
    """Equivalent noise charge in electrons rms: the output noise integrated over the band, over the peak
    charge gain."""
    if not gain_mv_fc > 0:
        raise Unmeasurable("enc: the gain must be positive")
    volts_per_coulomb = gain_mv_fc * 1e-3 / 1e-15
    return math.sqrt(integrate(freq, density)) / volts_per_coulomb / Q_E


def contributors(table, total_name="onoise_spectrum"):
    """({device: share}, {block: share}) of the output noise power, from the per-device spectra of an
    ngspice .noise run. ngspice names a device's total onoise.m.xch.xcsa.xmin.msky... or onoise_d.xdet.dleak,
    and its parts (.id, .1overf, _thermal ...) by the same name plus a suffix: only totals are summed. A device
    is named by the two instance levels below the channel (xcsa.xmin); a block by the first (xcsa)."""
    freq = column(table, "frequency")
    total = integrate(freq, column(table, total_name))
    if total <= 0:
        raise Unmeasurable("noise: the total output noise is zero")
    names = {name for name in table if name.startswith("onoise") and name != total_name}
    parts = {name for name in names for other in names if name != other and name.startswith((other + ".", other + "_"))}
    devices, blocks = {}, {}
    for name in names - parts:
        path = name[len("onoise") + 1:].split(".")[1:]
        if path[:1] == ["xch"] and len(path) > 1:
            path = path[1:]
        if not path:
            raise Unmeasurable(f"noise: can't read the device of {name}")
        power = integrate(freq, table[name])
        for found, key in ((devices, ".".join(path[:2])), (blocks, path[0])):
            found[key] = found.get(key, 0.0) + power / total
    if not devices:
        raise Unmeasurable("noise: the table has no per-device spectra (run .noise with a summary count)")
    # Largest share first; equal shares (the input device's identical copies) by name, so that the list is
    # the same from run to run.
    ranked = lambda found: dict(sorted(found.items(), key=lambda item: (-item[1], item[0])))
    return ranked(devices), ranked(blocks)


def loop_gain(tv, ti):
    """Middlebrook's loop gain from the voltage and current injections at one break point:
    T = (Tv*Ti - 1) / (Tv + Ti + 2), where Tv = -v_driver/v_load with a series voltage source and
    Ti = i_into_driver/i_into_load with a current injected at the junction."""
    tv, ti = np.asarray(tv, complex), np.asarray(ti, complex)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(freq, gain):
    """(phase margin in degrees, unity-gain frequency in Hz) of a loop gain T(f) that is positive at the
    lowest frequency (negative feedback): 180 + the unwrapped phase of T where |T| first falls through 1."""
    freq, gain = np.asarray(freq, float), np.asarray(gain, complex)
    if freq.size < 3 or np.any(np.diff(freq) <= 0):
        raise Unmeasurable("loop: needs a rising frequency axis")
    if not (gain[0].real > 0 and abs(gain[0]) > 1):
        raise Unmeasurable("loop: the loop gain is not above 1 and positive at the lowest frequency")
    magnitude = np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    below = np.flatnonzero(magnitude < 0)
    if below.size == 0:
        raise Unmeasurable("loop: |T| never falls below 1 in the swept band")
    k = below[0]
    lf = np.log10(freq)
    share = magnitude[k - 1] / (magnitude[k - 1] - magnitude[k])
    ugf = 10 ** (lf[k - 1] + share * (lf[k] - lf[k - 1]))
    at = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return float(180 + at), float(ugf)


def mean_power(time, volts, amperes, t_from, t_to):
    """(mean power in W, mean current in A) over [t_from, t_to], trapezoids on the given points."""
    time, volts, amperes = (np.asarray(x, float) for x in (time, volts, amperes))
    inside = (time >= t_from) & (time <= t_to)
    if inside.sum() < 2 or t_to <= t_from or time[0] > t_from or time[-1] < t_to:
        raise Unmeasurable("power: the waveform does not cover the averaging window")
    t, p, i = time[inside], (volts * amperes)[inside], amperes[inside]
    span = t[-1] - t[0]
    return float(np.sum((p[1:] + p[:-1]) / 2 * np.diff(t)) / span), float(np.sum((i[1:] + i[:-1]) / 2 * np.diff(t)) / span)


def miscounts(time, count, done, checks, n_inj):
    """Sum over the cases of |count - expected| read at each case's check time, where the sequencer must
    show done; a case that has not finished by then counts as n_inj misses. checks: [(time, expected)]."""
    time, count, done = (np.asarray(x, float) for x in (time, count, done))
    if not checks or n_inj < 1:
        raise Unmeasurable("channel: no case to check")
    total, read = 0, []
    for at, expected in checks:
        if not time[0] <= at <= time[-1]:
            raise Unmeasurable(f"channel: the check time {at:g} s lies outside the run")
        k = int(np.searchsorted(time, at))
        value, finished = count[k], done[k]
        if abs(value - round(value)) > 0.05 or min(abs(finished), abs(finished - 1)) > 0.05:
            raise Unmeasurable(f"channel: count {value:g} or done {finished:g} at {at:g} s is not a logic value")
        got = int(round(value))
        read.append(got)
        total += abs(got - int(expected)) if round(finished) == 1 else int(n_inj)
    return total, read


def peak_spread(time, out, sel, t_from, t_to, before=200e-9, after=1e-6):
    """Largest |height_k / height_1 - 1| in % over the injections whose active edge (sel rising through its
    mid level) lies in [t_from, t_to]; each height is the peak of out within `after` of the edge over the mean
    of out in `before` ahead of it. Shows a rebound of one injection's return edge under the next (the
    sequencer's T_LOW_MIN)."""
    time, out, sel = (np.asarray(x, float) for x in (time, out, sel))
    mid = (sel.max() + sel.min()) / 2
    rising = np.flatnonzero((sel[:-1] < mid) & (sel[1:] >= mid))
    edges = [time[k] for k in rising if t_from <= time[k] <= t_to]
    if len(edges) < 2:
        raise Unmeasurable(f"channel: {len(edges)} injections between {t_from:g} and {t_to:g} s; a spread needs two")
    heights = []
    for edge in edges:
        ahead = (time >= edge - before) & (time < edge)
        response = (time >= edge) & (time <= edge + after)
        if ahead.sum() < 2 or response.sum() < 2:
            raise Unmeasurable(f"channel: too few points around the injection at {edge:g} s")
        heights.append(out[response].max() - out[ahead].mean())
    if heights[0] <= 0:
        raise Unmeasurable("channel: the first injection gives no rise")
    return max(abs(h / heights[0] - 1) for h in heights[1:]) * 100


def edge_charge(time, current, t_edge, before=5e-9, after=100e-9):
    """The charge (C) that a current carries from `before` ahead of an edge to `after` it, trapezoids on the
    given points (a repeated time adds nothing)."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    # Two points may print at one time: the solver's steps at an edge can be shorter than wrdata's digits.
    if time.size < 10 or time.shape != current.shape or np.any(np.diff(time) < 0):
        raise Unmeasurable("edge charge: needs a time axis of at least 10 points that never falls, and a current on it")
    if not np.all(np.isfinite(current)):
        raise Unmeasurable("edge charge: the current is not finite")
    if time[0] > t_edge - before or time[-1] < t_edge + after:
        raise Unmeasurable(f"edge charge: the run does not cover the edge at {t_edge:g} s and its window")
    inside = (time >= t_edge - before) & (time <= t_edge + after)
    if inside.sum() < 10:
        raise Unmeasurable(f"edge charge: too few points around the edge at {t_edge:g} s")
    t, i = time[inside], current[inside]
    return float(np.sum((i[1:] + i[:-1]) / 2 * np.diff(t)))


def injector_edges(step, same_hi, same_lo, t_active, t_return):
    """Figures of the injector's two edges in fC, from its port currents in three runs. Each run is
    (time, into_hi, out_of_lo): into_hi flows from the vhi line into the block, out_of_lo out of the block into
    the vlo line. `step` has the tester levels apart; `same_hi` has both lines at vhi's level and `same_lo`
    both at vlo's, so no current can cross from one line to the other, and each gate switches at the level
    it has in `step`.
    At the active edge (far plate vhi -> vlo) the vhi gate opens first: what comes in from vhi beyond its own
    charge at the same level (same_hi) went on through the far plate into vlo: crowbar_active_fc. At the return
    edge the vlo gate opens first: what goes out into vlo beyond same_lo came from vhi: crowbar_return_fc.
    farplate_*_fc is the charge that moved the far plate in `step`: out into vlo less in from vhi at the
    active edge, the other way round at the return edge."""
    found = {}
    hi = lambda run, edge: edge_charge(run[0], run[1], edge)
    lo = lambda run, edge: edge_charge(run[0], run[2], edge)
    found["crowbar_active_fc"] = (hi(step, t_active) - hi(same_hi, t_active)) * 1e15
    found["crowbar_return_fc"] = (lo(step, t_return) - lo(same_lo, t_return)) * 1e15
    found["farplate_active_fc"] = (lo(step, t_active) - hi(step, t_active)) * 1e15
    found["farplate_return_fc"] = (hi(step, t_return) - lo(step, t_return)) * 1e15
    return found


def charge_error(time, into_source, t_active, t_return, expected):
    """Largest |charge / expected - 1| in % over the two edges of one level step, from the current that flows
    out of cin into the source that holds it (the CSA's input as a virtual ground). At the active edge the far
    plate falls and the source supplies `expected` (Cinj times the step): the current integrates to
    -expected; at the return edge to +expected. A charge of the wrong sign reads as an error of 200 %."""
    if not expected > 0:
        raise Unmeasurable("charge error: the expected charge must be positive")
    errors = []
    for edge, sign in ((t_active, -1), (t_return, 1)):
        charge = edge_charge(time, into_source, edge, before=5e-9, after=200e-9)
        errors.append(abs(sign * charge / expected - 1) * 100)
    return max(errors)


def excursions(time, volts, t_base, edges, t_end):
    """(baseline, [deviation per window]) of a waveform at a run of edges: the baseline is the mean over
    [t_base, first edge); window k runs from edge k to the next edge (the last to t_end), and its deviation is
    the signed value of the largest |volts - baseline| in it."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    edges = [float(edge) for edge in edges]
    if time.size < 10 or time.shape != volts.shape or np.any(np.diff(time) < 0) or not np.all(np.isfinite(volts)):
        raise Unmeasurable("excursion: needs a time axis of at least 10 points that never falls, and finite values on it")
    bounds = [t_base] + edges + [t_end]
    if not edges or np.any(np.diff(bounds) <= 0):
        raise Unmeasurable(f"excursion: t_base, the edges and t_end must rise in that order: {bounds}")
    if time[0] > t_base or time[-1] < t_end:
        raise Unmeasurable(f"excursion: the run ({time[0]:g}..{time[-1]:g} s) does not cover {t_base:g}..{t_end:g} s")
    ahead = (time >= t_base) & (time < edges[0])
    if ahead.sum() < 2:
        raise Unmeasurable("excursion: too few points ahead of the first edge for a baseline")
    baseline = float(np.mean(volts[ahead]))
    found = []
    for start, stop in zip(bounds[1:-1], bounds[2:]):
        inside = (time >= start) & (time <= stop) if stop == t_end else (time >= start) & (time < stop)
        if inside.sum() < 2:
            raise Unmeasurable(f"excursion: too few points between {start:g} and {stop:g} s")
        deviation = volts[inside] - baseline
        found.append(float(deviation[np.argmax(np.abs(deviation))]))
    return baseline, found


def grid_parts(source, pad, port, supply):
    """(pads' part, column's part) of a rail's static drop in V, from its levels at the source, the pad and the
    pixel's port: a supply falls from source to port, a return rises; either way a positive part leaves the
    pixel less supply."""
    sign = 1 if supply else -1
    return sign * (source - pad), sign * (pad - port)


def fired(time, hit, t_from, t_to, high):
    """Whether hit crosses half of the logic high level inside [t_from, t_to]."""
    time, hit = np.asarray(time, float), np.asarray(hit, float)
    inside = (time >= t_from) & (time <= t_to)
    if inside.sum() < 2:
        raise Unmeasurable(f"threshold: no points between {t_from:g} and {t_to:g} s")
    if hit[inside][0] > high / 2:
        raise Unmeasurable(f"threshold: hit is already high at {t_from:g} s")
    return bool(np.max(hit[inside]) > high / 2)


def _say(name, value):
    if not math.isfinite(value):
        raise Unmeasurable(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def peak_heights(where, listing):
    """(charges in fC, peak heights in mV) of a linearity deck's runs: the charges and t0 from `listing`, each
    run's v(out) from lin_Q.dat, its height as pulse() takes it (gain in mV/fC times the charge in fC)."""
    values = read_pairs(where(listing))
    charges, heights = values.get("charge_fc", []), []
    for charge in charges:
        waveform = read_table(where(f"lin_{charge:g}.dat"))
        gain, _, _ = pulse(column(waveform, "time"), column(waveform, "v(out)"), one(values, "t0"), charge * 1e-15)
        heights.append(gain * charge)
    return charges, heights


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: measure.py pulse|linearity|linearity_full|noise|power|inject|injector|channel|threshold|loop|supply")
    kind, folder = argv[1], os.environ.get("SIGNOFF_DIR", ".")
    where = lambda name: os.path.join(folder, name)
    if kind == "pulse":
        values = read_pairs(where("pulse.txt"))
        table = read_table(where("pulse.dat"))
        gain, peaking, undershoot = pulse(column(table, "time"), column(table, "v(out)"), one(values, "t0"), one(values, "charge"))
        _say("gain_mv_fc", gain)
        _say("peaking_ns", peaking)
        _say("undershoot_pct", undershoot)
    elif kind == "linearity":
        charges, heights = peak_heights(where, "linearity.txt")
        _say("inl_pct", inl(charges, heights))
    elif kind == "linearity_full":
        # Peak heights as the linearity kind takes them; inl_pct over 0.5..8 fC (the row's range) from the grid's
        # points there, inl_grid_pct the same figure over the whole grid (its own line, % of its value at the top).
        charges, heights = peak_heights(where, "linearity_full.txt")
        deviations = line_deviations(charges, heights, 0.5, 8.0)
        inside = [k for k, charge in enumerate(charges) if 0.5 <= charge <= 8.0]
        for charge, height, deviation in zip(charges, heights, deviations):
            _say("charge_fc", charge)
            _say("height_mv", height)
            _say("dev_pct", deviation)
        _say("inl_pct", inl([charges[k] for k in inside], [heights[k] for k in inside]))
        _say("inl_grid_pct", inl(charges, heights))
        _say("reach_fc", linear_reach(charges, deviations, 2.0))
        _say("grid_top_fc", max(charges))
    elif kind == "noise":
        values = read_pairs(where("noise.txt"))
        table = read_table(where("noise.dat"))
        charge = one(values, "charge")
        waveform = read_table(where("noise_pulse.dat"))
        gain, _, _ = pulse(column(waveform, "time"), column(waveform, "v(out)"), one(values, "t0"), one(values, "charge"))
        _say("gain_mv_fc", gain)
        _say("enc_e", enc(column(table, "frequency"), column(table, "onoise_spectrum"), gain))
        devices, blocks = contributors(table)
        for rank, (device, share) in enumerate(list(devices.items())[:8], 1):
            print(f"contributor {rank}: {device} {share * 100:.1f} % of the output noise power")
        print("by block: " + ", ".join(f"{block} {share * 100:.1f} %" for block, share in blocks.items()))
    elif kind == "power":
        table = read_table(where("power.dat"))
        time = column(table, "time")
        watts, amperes = mean_power(time, column(table, "v(vdda)"), column(table, "isupply"), 5e-6, 10e-6)
        watts_d, amperes_d = mean_power(time, column(table, "v(vddd)"), column(table, "isupply_d"), 5e-6, 10e-6)
        _say("idd_ua", amperes * 1e6)
        _say("iddd_ua", amperes_d * 1e6)
        _say("p_mw", (watts + watts_d) * 1e3)
    elif kind == "channel":
        values = read_pairs(where("channel.txt"))
        table = read_table(where("channel.dat"))
        cases = sorted({name[:-2] for name in values if name.endswith("_t")})
        checks = [(one(values, case + "_t"), one(values, case + "_expect")) for case in cases]
        total, read = miscounts(column(table, "time"), column(table, "v(cnt)"), column(table, "v(done_u)"), checks, one(values, "n_inj"))
        for case, (at, expected), got in zip(cases, checks, read):
            print(f"{case}: {got} hits of {int(expected)} expected at {at * 1e6:.1f} us")
        _say("miscounts", total)
        _say("peak_spread_pct", peak_spread(column(table, "time"), column(table, "v(out)"), column(table, "v(sel_lo)"),
                                            one(values, "spread_from"), one(values, "spread_to")))
    elif kind == "threshold":
        values = read_pairs(where("threshold.txt"))
        high, misses = one(values, "vddd"), 0
        if not values.get("qt_fc") or len(values["qt_fc"]) != len(values.get("vth", [])):
            raise Unmeasurable("threshold: each end of the range needs its threshold")
        for qt, vth in zip(values["qt_fc"], values["vth"]):
            table = read_table(where(f"thr_{qt:g}.dat"))
            time, hit = column(table, "time"), column(table, "v(hit)")
            below, above = fired(time, hit, 1.9e-6, 4e-6, high), fired(time, hit, 7.9e-6, 10e-6, high)
            misses += int(below) + int(not above)
            print(f"threshold {qt:g} fC at vth {vth:.4f} V: 0.7x {'fired' if below else 'quiet'}, 1.3x {'fired' if above else 'quiet'}")
        _say("range_miss", misses)
    elif kind == "supply":
        values = read_pairs(where("supply.txt"))
        table = read_table(where("supply.dat"))
        time, edges = column(table, "time"), values.get("edge", [])
        window = (one(values, "t_base"), edges, one(values, "t_end"))
        _, out = excursions(time, column(table, "v(out)"), *window)
        rails = {rail: excursions(time, column(table, f"v(px_{rail})"), *window) for rail in ("vdda", "vssa", "vddd", "vssd")}
        # Each rail's static drop in the pads' part (source to pad, shared by the matrix) and the column's (pad to
        # the far pixel's port, zero at the column's near end): stated, judged by no row (design review R26).
        level = lambda node: excursions(time, column(table, f"v({node})"), *window)[0]
        parts = {rail: grid_parts(level(f"src_{rail}") if rail.startswith("vdd") else 0.0, level(f"pad_{rail}"),
                                  rails[rail][0], rail.startswith("vdd")) for rail in rails}
        for k, edge in enumerate(edges):
            print(f"edge at {edge * 1e6:g} us: out {out[k] * 1e3:+.3f} mV; "
                  + ", ".join(f"{rail} {found[1][k] * 1e3:+.2f} mV" for rail, found in rails.items()))
        _say("excursion_mv", max(abs(x) for x in out) * 1e3)
        for rail, (level, found) in rails.items():
            _say(f"bounce_{rail}_mv", max(abs(x) for x in found) * 1e3)
        # The pixel's own supply at its port before the edges: the grid's static drop; VSSA's rise over the
        # bench ground moves the pixel's baseline against a threshold line referred to the periphery.
        _say("vdda_port_v", rails["vdda"][0] - rails["vssa"][0])
        _say("vssa_port_mv", rails["vssa"][0] * 1e3)
        _say("vddd_port_v", rails["vddd"][0] - rails["vssd"][0])
        for rail, (pads, line) in parts.items():
            _say(f"{rail}_pads_mv", pads * 1e3)
            _say(f"{rail}_column_mv", line * 1e3)
    elif kind == "inject":
        values = read_pairs(where("inject.txt"))
        waveform = read_table(where("inject.dat"))
        time, volts, charge = column(waveform, "time"), column(waveform, "v(out)"), one(values, "charge")
        by_pulse, _, _ = pulse(time, volts, one(values, "t_pulse"), charge)
        injected = one(values, "cinj_ff") * 1e-15 * (one(values, "vhi") - one(values, "vlo"))
        by_injector, _, _ = pulse(time, volts, one(values, "t_inject"), injected)
        _say("gain_pulse_mv_fc", by_pulse)
        _say("gain_inject_mv_fc", by_injector)
        _say("gain_error_pct", abs(by_injector / by_pulse - 1) * 100)
        runs = []
        for name in ("inject_ports.dat", "inject_same_hi.dat", "inject_same_lo.dat"):
            table = read_table(where(name))
            runs.append((column(table, "time"), column(table, "i(vihi)"), column(table, "i(vilo)")))
        for name, value in injector_edges(*runs, one(values, "t_inject"), one(values, "t_return")).items():
            _say(name, value)
    elif kind == "injector":
        values = read_pairs(where("injector.txt"))
        t_active, t_return, cinj = one(values, "t_inject"), one(values, "t_return"), one(values, "cinj_ff") * 1e-15
        steps, levels = values.get("step_fc", []), values.get("vlo", [])
        if not steps or len(steps) != len(levels):
            raise Unmeasurable("injector: each level step needs its vlo")
        worst = 0.0
        for step, vlo in zip(steps, levels):
            table = read_table(where(f"injector_{step:g}.dat"))
            error = charge_error(column(table, "time"), column(table, "i(vcin)"), t_active, t_return,
                                 cinj * (one(values, "vhi") - vlo))
            print(f"step {step:g} fC (vlo {vlo:.4f} V): charge error {error:.4f} %")
            worst = max(worst, error)
        _say("cinj_ff", cinj * 1e15)
        _say("charge_error_pct", worst)
        runs = []
        for name in (f"injector_{one(values, 'crowbar_step_fc'):g}.dat", "injector_same_hi.dat", "injector_same_lo.dat"):
            table = read_table(where(name))
            runs.append((column(table, "time"), column(table, "i(vihi)"), column(table, "i(vilo)")))
        for name, value in injector_edges(*runs, t_active, t_return).items():
            _say(name, value)
    elif kind == "loop":
        v_run, i_run = read_table(where("loop_v.dat")), read_table(where("loop_i.dat"))
        freq = column(v_run, "frequency")
        if freq.shape != column(i_run, "frequency").shape or np.any(freq != i_run["frequency"]):
            raise Unmeasurable("loop: the two injections were not run on the same frequencies")
        complex_column = lambda table, name: column(table, name + "_re") + 1j * column(table, name + "_im")
        tv = -complex_column(v_run, "va") / complex_column(v_run, "vb")
        into_driver = complex_column(i_run, "it")
        ti = into_driver / (1 - into_driver)
        pm, ugf = phase_margin(freq, loop_gain(tv, ti))
        _say("pm_deg", pm)
        _say("ugf_mhz", ugf / 1e6)
    else:
        raise SystemExit(f"measure.py: no figure kind {kind!r}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except Unmeasurable as error:
        print(f"Error: {error}")
        sys.exit(1)
