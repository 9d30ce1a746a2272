"""The CSA's closed loop from the two-ports of its blocks (design review R4), and its pulse.

Nodal equations at the loop's two nodes, `in` (the CSA input, with the detector) and `out`:

    [Y11 Y12] [v_in ]   [-i]
    [Y21 Y22] [v_out] = [ 0],      Y = Ya + Yf,

where Ya is the amplifier's two-port (the CSA biased by the bias cell, with all else that the channel hangs on
in and out: detector, injector, discriminator, wire loads) and Yf the segmented feedback network's, each
measured in AC at the channel's operating point, and i the detector current drawn out of `in`. Hence

    H(s) = v_out / i = Y21 / (Y11 Y22 - Y12 Y21).

For an amplifier of transconductance gm into CL, input capacitance Ct, no output conductance, and one Rf || Cf
section (Yf = (1 + s tau_f)/Rf on the diagonal, its negative off it), this is

    H = (gm - Yf) / (s^2 Ct CL + s Yf (Ct + CL) + gm Yf)  ~  Rf / (tau_r tau_f s^2 + tau_f s + 1),
    tau_r = Ct CL / (gm Cf),  tau_f = Rf Cf,

the second-order loop of R4; the model uses the full expression at each frequency, with the eight sections,
their poly's capacitance to the substrate and the amplifier's finite gain as measured.
"""

import math

import numpy as np


class TwoPort:
    """Admittance parameters (S) of a two-port, port 1 `in` and port 2 `out`, on a rising frequency axis."""

    def __init__(self, freq, y11, y12, y21, y22):
        self.freq = np.asarray(freq, float)
        self.y = [np.asarray(part, complex) for part in (y11, y12, y21, y22)]
        if self.freq.ndim != 1 or self.freq.size < 2 or np.any(np.diff(self.freq) <= 0) or self.freq[0] <= 0:
            raise ValueError("two-port: needs a rising, positive frequency axis of two or more points")
        if any(part.shape != self.freq.shape or not np.all(np.isfinite(part)) for part in self.y):
            raise ValueError("two-port: each parameter needs one finite value a frequency")

    y11 = property(lambda self: self.y[0])
    y12 = property(lambda self: self.y[1])
    y21 = property(lambda self: self.y[2])
    y22 = property(lambda self: self.y[3])

    def __add__(self, other):
        """Two two-ports in parallel (the same two nodes): their parameters add."""
        if self.freq.shape != other.freq.shape or np.any(self.freq != other.freq):
            raise ValueError("two-port: parallel two-ports need the same frequencies")
        return TwoPort(self.freq, *(a + b for a, b in zip(self.y, other.y)))

    def at(self, freq):
        """The parameters at other frequencies: real and imaginary parts linear in f between the measured
        points (an admittance G + j w C is linear in f); below the lowest point the real part stays and the
        imaginary part falls in proportion to f (to 0 at DC). Above the highest point is an error."""
        freq = np.asarray(freq, float)
        if np.any(freq > self.freq[-1] * (1 + 1e-9)) or np.any(freq < 0):
            raise ValueError(f"two-port: asked above the measured {self.freq[-1]:g} Hz or below 0")
        parts = []
        for part in self.y:
            real = np.interp(freq, self.freq, part.real)
            imag = np.interp(freq, self.freq, part.imag)
            low = freq < self.freq[0]
            imag[low] = part.imag[0] * freq[low] / self.freq[0]
            parts.append(real + 1j * imag)
        return _Parameters(freq, parts)


class _Parameters:
    """Parameters at arbitrary frequencies (DC allowed), as TwoPort.at gives them."""

    def __init__(self, freq, parts):
        self.freq, self.y = freq, parts

    y11 = property(lambda self: self.y[0])
    y12 = property(lambda self: self.y[1])
    y21 = property(lambda self: self.y[2])
    y22 = property(lambda self: self.y[3])


def closed_loop(y):
    """H = v_out / i (ohm) for a current i drawn out of `in`: Y21 / (Y11 Y22 - Y12 Y21)."""
    return y.y21 / (y.y11 * y.y22 - y.y12 * y.y21)


def ideal_twoports(freq, gm, ct, cl, rf, cf, gout=0.0):
    """Two-ports of the textbook loop: an amplifier of transconductance gm (and output conductance gout) into
    CL with input capacitance Ct, and one Rf || Cf feedback section."""
    s = 2j * math.pi * np.asarray(freq, float)
    zero = np.zeros_like(s)
    amplifier = TwoPort(freq, s * ct, zero, gm + zero, gout + s * cl)
    yf = 1 / rf + s * cf
    return amplifier, TwoPort(freq, yf, -yf, -yf, yf)


def parameters(amplifier, feedback, f_low=1e3, f_mid=1e6):
    """The textbook figures of the loop, read off the pi-equivalent of the total two-port Y = Ya + Yf:
    the feedback admittance -Y12 (so Cf holds the layout's own coupling from out to in beside the network),
    Ct = Im(Y11 + Y12)/w and CL = Im(Y22 + Y12)/w to ground, gm = Re(Y21 - Y12). Rf and gm at f_low; Cf,
    Ct and CL at f_mid, near the loop's crossover (the segmented line's Cf grows with frequency up to its
    bridged value); the open-loop gain is the amplifier's own, Re Ya21 / Re Ya22 at f_low. Then
    tau_f = Rf Cf, tau_r = Ct CL / (gm Cf), r = tau_r / tau_f. They describe the loop; its pulse comes from
    the two-ports themselves (response())."""
    total = amplifier + feedback
    low, mid, amp_low = total.at([f_low]), total.at([f_mid]), amplifier.at([f_low])
    w = 2 * math.pi * f_mid
    gm = float((low.y21 - low.y12).real[0])
    gout = float(amp_low.y22.real[0])
    rf = 1 / float(-low.y12.real[0])
    cf = float(-mid.y12.imag[0]) / w
    ct = float((mid.y11 + mid.y12).imag[0]) / w
    cl = float((mid.y22 + mid.y12).imag[0]) / w
    if not (gm > 0 and gout > 0 and ct > 0 and cl > 0 and rf > 0 and cf > 0):
        raise ValueError(f"loop: parameters out of sign (gm {gm:g}, gout {gout:g}, Ct {ct:g}, CL {cl:g}, Rf {rf:g}, Cf {cf:g})")
    tau_r, tau_f = ct * cl / (gm * cf), rf * cf
    return {"gm": gm, "a0_db": 20 * math.log10(float(amp_low.y21.real[0]) / gout), "ct": ct, "cl": cl, "rf": rf,
            "cf": cf, "tau_r": tau_r, "tau_f": tau_f, "r": tau_r / tau_f}


def trapezoid(n, dt, t0, charge, rise=0.5e-9, flat=4.5e-9, fall=0.5e-9):
    """A current pulse of the given charge (rise, flat top, fall, as the benches' `pulse` sources) starting at
    t0, as each sample's mean over its interval (so the samples carry the charge exactly)."""
    fine = 64
    t = (np.arange(n * fine) + 0.5) * dt / fine - dt / 2
    shape = np.interp(t, [t0, t0 + rise, t0 + rise + flat, t0 + rise + flat + fall], [0, 1, 1, 0], left=0, right=0)
    mean = shape.reshape(n, fine).mean(axis=1)
    return mean * charge / (mean.sum() * dt)


def response(y, current, dt):
    """v_out (V) of the closed loop of the two-port sum y to a current (A, sampled every dt) drawn out of `in`:
    the inverse FFT of H(f) times the current's spectrum. The record is periodic, so it must be long enough
    for the response to die out."""
    current = np.asarray(current, float)
    freq = np.fft.rfftfreq(current.size, dt)
    return np.fft.irfft(np.fft.rfft(current) * closed_loop(y.at(freq)), current.size)
