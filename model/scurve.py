"""S-curves: charge steps times injections through the discriminator, and the erf fit.

Each injection is the model's pulse times the step's charge plus a fresh noise record, both through the
disc's low-pass, and counts once if the disc fires inside the sequencer's window. The fraction of hits
against charge is fitted by maximum likelihood (binomial counts) with

    p(Q) = (1 + erf((Q - mid) / (sqrt(2) sigma))) / 2 = Phi((Q - mid) / sigma),

by Fisher scoring of the probit line z = a + b Q (mid = -a/b, sigma = 1/b). The standard errors come from
the inverse of the Fisher information; sigma is the S-curve's noise width.
"""

import math
import os
import re
from typing import NamedTuple

import numpy as np

from benches.measure import Unmeasurable

_erf = np.frompyfunc(math.erf, 1, 1)


class Unfitted(Exception):
    """The counts do not make an S-curve (no rise, no tails) or the fit does not converge."""


class Fit(NamedTuple):
    mid: float
    sigma: float
    mid_error: float      # standard errors, in the unit of the charges
    sigma_error: float


# scurve.txt, the model bench's counts: a line a charge step, "CHARGE e-: HITS of INJECTIONS", charge rising.
POINT = re.compile(r"^(-?\d+(?:\.\d*)?) e-: (\d+) of (\d+)$")


def write_points(path, charges_e, hits, trials):
    """scurve.txt: each charge (in e-, to 0.1 e-) with its hits out of `trials` injections."""
    with open(path, "w") as stream:
        for charge, count in zip(charges_e, hits):
            stream.write(f"{charge:.1f} e-: {count} of {trials}\n")


def read_points(path):
    """scurve.txt: [(charge in e-, hits)] in charge order and the injections a step. A missing file, a line not
    "Q e-: HITS of N", more hits than injections, fewer than four steps, two injection counts or charges that
    do not rise step by step raise Unmeasurable."""
    if not os.path.exists(path):
        raise Unmeasurable(f"{path} is missing")
    found, trials = [], set()
    with open(path) as stream:
        for line in stream:
            match = POINT.match(line.strip())
            if not match:
                raise Unmeasurable(f"{path}: '{line.strip()}' is not 'Q e-: HITS of N'")
            charge, hits, n = float(match.group(1)), int(match.group(2)), int(match.group(3))
            if n <= 0 or hits > n:
                raise Unmeasurable(f"{path}: '{line.strip()}' counts more hits than injections")
            found.append((charge, hits))
            trials.add(n)
    if len(found) < 4 or len(trials) != 1:
        raise Unmeasurable(f"{path}: {len(found)} steps with {len(trials)} injection counts; four or more steps "
                           "of one count expected")
    charges = [charge for charge, _ in found]
    if any(b <= a for a, b in zip(charges, charges[1:])):
        raise Unmeasurable(f"{path}: the charges do not rise step by step")
    return found, trials.pop()


def phi(z):
    """The standard normal distribution function."""
    return 0.5 * (1 + np.asarray(_erf(np.asarray(z, float) / math.sqrt(2)), float))


def density(z):
    return np.exp(-0.5 * np.asarray(z, float) ** 2) / math.sqrt(2 * math.pi)


def erf_fit(charges, hits, trials, iterations=100):
    """Fit (mid, sigma) to hits out of trials at each charge (any order). Raises Unfitted when the counts do
    not rise from near 0 to near 1 across the charges, or the scoring does not settle in `iterations`."""
    q = np.asarray(charges, float)
    k = np.asarray(hits, float)
    n = np.broadcast_to(np.asarray(trials, float), q.shape)
    if q.ndim != 1 or q.size < 4 or k.shape != q.shape or np.any(n <= 0) or np.any(k < 0) or np.any(k > n):
        raise Unfitted("erf fit: needs four or more charges, each with 0 <= hits <= trials")
    if len(set(q.tolist())) != q.size:
        raise Unfitted("erf fit: a charge appears twice")
    order = np.argsort(q)
    q, k, n = q[order], k[order], n[order]
    f = k / n
    if f[0] > 0.2 or f[-1] < 0.8:
        raise Unfitted(f"erf fit: the counts run from {f[0]:.2f} to {f[-1]:.2f}, not from near 0 to near 1")
    # Start: the 50 % point by interpolation, sigma from the 16..84 % span (or a quarter of the range).
    mid = float(np.interp(0.5, np.maximum.accumulate(f) + np.arange(f.size) * 1e-12, q))
    span = np.interp([0.16, 0.84], np.maximum.accumulate(f) + np.arange(f.size) * 1e-12, q)
    sigma = float(max((span[1] - span[0]) / 2, (q[-1] - q[0]) / 40))
    scale = q[-1] - q[0]
    x = np.column_stack([np.ones_like(q), (q - mid) / scale])      # centred and scaled for a sound solve
    beta = np.array([0.0, scale / sigma])
    for _ in range(iterations):
        z = x @ beta
        p = np.clip(phi(z), 1e-12, 1 - 1e-12)
        d = np.maximum(density(z), 1e-300)
        weight = n * d * d / (p * (1 - p))
        work = z + (f - p) / d
        info = x.T @ (weight[:, None] * x)
        new = np.linalg.solve(info, x.T @ (weight * work))
        if not np.all(np.isfinite(new)) or new[1] <= 0:
            raise Unfitted("erf fit: the scoring left the rising curves")
        step = np.max(np.abs(new - beta))
        beta = new
        if step < 1e-10:
            break
    else:
        raise Unfitted(f"erf fit: did not settle in {iterations} steps")
    z = x @ beta
    p = np.clip(phi(z), 1e-12, 1 - 1e-12)
    d = density(z)
    cov = np.linalg.inv(x.T @ ((n * d * d / (p * (1 - p)))[:, None] * x))
    a, b = beta
    # z = a + b (Q - mid0)/scale: mid = mid0 - a scale / b, sigma = scale / b; errors by the delta method.
    fit_mid, fit_sigma = mid - a * scale / b, scale / b
    grad_mid = np.array([-scale / b, a * scale / b ** 2])
    grad_sigma = np.array([0.0, -scale / b ** 2])
    return Fit(float(fit_mid), float(fit_sigma), float(math.sqrt(grad_mid @ cov @ grad_mid)),
               float(math.sqrt(grad_sigma @ cov @ grad_sigma)))
