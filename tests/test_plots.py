"""Tests of doc/plots.py on small synthetic runs with known answers; a missing or garbled run must fail.
Nothing is drawn here (matplotlib is imported only to draw)."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "doc"))
import plots  # noqa: E402
from plots import Unmeasurable, scurve  # noqa: E402


def write_table(path, names, columns):
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        for row in zip(*columns):
            stream.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def pulse_run(folder, height=0.1, tau=180e-9, t0=2e-6, charge=2e-15, base=0.66, logged=None):
    """A pulse run: base + height x e^(1-x), x = (t - t0) / tau, which peaks `height` over `base` at t0 + tau."""
    os.makedirs(folder)
    t = np.linspace(0, 6e-6, 6001)
    x = np.clip((t - t0) / tau, 0, None)
    write_table(os.path.join(folder, "pulse.dat"), ["time", "v(out)"], [t, base + height * x * np.exp(1 - x)])
    with open(os.path.join(folder, "pulse.txt"), "w") as stream:
        stream.write(f"t0 = {t0}\ncharge = {charge}\n")
    gain, peaking = logged or (height / charge * 1e-12, tau * 1e9)
    with open(os.path.join(folder, "post.log"), "w") as stream:
        stream.write(f"gain_mv_fc = {gain:.6g}\npeaking_ns = {peaking:.6g}\nundershoot_pct = 0\n")


def test_pulse_known_peak_gain_and_peaking(tmp_path):
    pulse_run(tmp_path / "tt")
    t_ns, mv, gain, peaking = plots.pulse_curve(tmp_path / "tt")
    assert gain == pytest.approx(50.0, rel=1e-3)           # 100 mV over 2 fC
    assert peaking == pytest.approx(180.0, abs=0.5)        # ns from the injection
    assert mv.max() == pytest.approx(100.0, rel=1e-3)      # mV over the 0.66 V baseline
    assert t_ns[np.argmax(mv)] == pytest.approx(180.0, abs=1)
    assert t_ns[0] == pytest.approx(-200.0, abs=1)


def test_pulse_against_another_runs_log_fails(tmp_path):
    pulse_run(tmp_path / "tt", logged=(25.0, 180.0))       # the log's gain is half the data's
    with pytest.raises(Unmeasurable, match="not from the run"):
        plots.pulse_curve(tmp_path / "tt")


def test_pulse_missing_and_garbled_files_fail(tmp_path):
    pulse_run(tmp_path / "tt")
    os.remove(tmp_path / "tt" / "post.log")
    with pytest.raises(Unmeasurable, match="missing"):
        plots.pulse_curve(tmp_path / "tt")
    pulse_run(tmp_path / "ss_cold")
    with open(tmp_path / "ss_cold" / "pulse.dat", "a") as stream:
        stream.write("6.0e-06 0.66 0.1\n")                # a row with a third column
    with pytest.raises(Unmeasurable):
        plots.pulse_curve(tmp_path / "ss_cold")
    pulse_run(tmp_path / "ff_hot")
    with open(tmp_path / "ff_hot" / "pulse.txt", "w") as stream:
        stream.write("t0 = two us\n")
    with pytest.raises(Unmeasurable):
        plots.pulse_curve(tmp_path / "ff_hot")


def test_missing_corner_folder_fails(tmp_path):
    pulse_run(tmp_path / "spec" / "pulse" / "tt")
    assert plots.corner_folder(tmp_path, "pulse", "tt")
    with pytest.raises(Unmeasurable, match="ss_cold"):
        plots.corner_folder(tmp_path, "pulse", "ss_cold")


def noise_run(folder, density=8.01e-7, gain=0.05):
    """A noise run: a flat total `density` from 0 to 1 MHz (a linear axis, where trapezoids are exact) made of
    xcsa's one device rising as f, xfb's two devices flat, and the detector's diode taking the rest, with parts
    that must not be counted; a 1 fC pulse of `gain` V."""
    os.makedirs(folder)
    f = np.linspace(0, 1e6, 101)
    square = density ** 2
    csa = 0.5 * square * f / f[-1]                          # 0.25 of the band's power
    columns = {
        "frequency": f,
        "onoise_spectrum": np.full(f.size, density),
        "onoise.m.xch.xcsa.xmin.msky130_fd_pr__nfet_01v8": np.sqrt(csa),
        "onoise.m.xch.xcsa.xmin.msky130_fd_pr__nfet_01v8.1overf": np.sqrt(csa),
        "onoise_r.xch.xfb.xr1.x0.rrbody_2": np.full(f.size, math.sqrt(0.2 * square)),
        "onoise_r.xch.xfb.xr1.x0.rrbody_2_thermal": np.full(f.size, math.sqrt(0.2 * square)),
        "onoise_r.xch.xfb.xr2.x0.rrbody_2": np.full(f.size, math.sqrt(0.1 * square)),
        "onoise_d.xdet.dleak": np.sqrt(square - csa - 0.3 * square),
        "onoise_d.xdet.dleak_id": np.sqrt(square - csa - 0.3 * square),
    }
    write_table(os.path.join(folder, "noise.dat"), list(columns), list(columns.values()))
    t = np.linspace(0, 6e-6, 6001)
    x = np.clip((t - 2e-6) / 180e-9, 0, None)
    write_table(os.path.join(folder, "noise_pulse.dat"), ["time", "v(out)"], [t, 0.6 + gain * x * np.exp(1 - x)])
    with open(os.path.join(folder, "noise.txt"), "w") as stream:
        stream.write("t0 = 2e-6\ncharge = 1e-15\n")
    enc_e = density * math.sqrt(1e6) / (gain / 1e-15) / 1.602176634e-19
    with open(os.path.join(folder, "post.log"), "w") as stream:
        stream.write(f"gain_mv_fc = {gain * 1e3:.6g}\nenc_e = {enc_e:.6g}\ncontributor 1: xdet.dleak 45.0 %\n")
    return f, csa, square


def test_noise_known_enc_shares_and_spectra(tmp_path):
    f, csa, square = noise_run(tmp_path / "tt")
    freq, total, blocks, enc_e = plots.noise_spectra(tmp_path / "tt", count=3)
    assert enc_e == pytest.approx(100.0, rel=1e-3)         # 8.01e-7 V/rtHz over 1 MHz at 50 mV/fC
    assert list(blocks) == ["xdet", "xfb", "xcsa"]
    assert [blocks[b][0] for b in blocks] == pytest.approx([0.45, 0.30, 0.25], rel=1e-9)
    assert blocks["xcsa"][1] ** 2 == pytest.approx(csa, rel=1e-9, abs=1e-30)     # the part is not counted
    assert blocks["xfb"][1] ** 2 == pytest.approx(np.full(f.size, 0.3 * square), rel=1e-9)
    assert blocks["xdet"][1] ** 2 == pytest.approx(0.7 * square - csa, rel=1e-9)
    assert plots.noise_spectra(tmp_path / "tt", count=2)[2].keys() == {"xdet", "xfb"}


def test_noise_garbled_fails(tmp_path):
    noise_run(tmp_path / "tt")
    with open(tmp_path / "tt" / "noise.dat") as stream:
        lines = stream.readlines()
    lines[5] = lines[5].replace("e", "x", 2)
    with open(tmp_path / "tt" / "noise.dat", "w") as stream:
        stream.writelines(lines)
    with pytest.raises(Unmeasurable):
        plots.noise_spectra(tmp_path / "tt")


def scurve_run(folder, mid=7000.0, sigma=170.0, trials=500, steps=25, logged=None):
    """A model run's scurve.txt with the expected hit counts of an erf S-curve, and its command.log."""
    os.makedirs(folder)
    charges = mid + np.linspace(-3, 3, steps) * sigma
    hits = np.round(trials * scurve.phi((charges - mid) / sigma)).astype(int)
    with open(os.path.join(folder, "scurve.txt"), "w") as stream:
        stream.writelines(f"{q:.1f} e-: {k} of {trials}\n" for q, k in zip(charges, hits))
    mid_log, width_log = logged or (mid, sigma)
    with open(os.path.join(folder, "command.log"), "w") as stream:
        stream.write(f"model at tt: the rest from the Python model (model/)\nenc_e = 160\nmid_e = {mid_log:.6g}\n"
                     f"width_e = {width_log:.6g}\n")


def test_scurve_known_mid_and_width(tmp_path):
    scurve_run(tmp_path / "tt")
    charges, hits, trials, fit, enc_e = plots.scurve_points(tmp_path / "tt")
    assert fit.mid == pytest.approx(7000.0, abs=2)
    assert fit.sigma == pytest.approx(170.0, rel=0.01)
    assert enc_e == 160
    assert charges.size == 25 and np.all(trials == 500) and hits[0] < hits[-1]


@pytest.mark.parametrize("line", ["7600.0 e-: many of 500", "7.6.0 e-: 300 of 500", "7600.0 e-: 600 of 500"])
def test_scurve_garbled_line_fails(tmp_path, line):
    scurve_run(tmp_path / "tt")
    with open(tmp_path / "tt" / "scurve.txt", "a") as stream:
        stream.write(line + "\n")
    with pytest.raises((Unmeasurable, scurve.Unfitted)):
        plots.scurve_points(tmp_path / "tt")


def test_scurve_missing_or_from_another_run_fails(tmp_path):
    scurve_run(tmp_path / "a")
    os.remove(tmp_path / "a" / "scurve.txt")
    with pytest.raises(Unmeasurable, match="missing"):
        plots.scurve_points(tmp_path / "a")
    scurve_run(tmp_path / "b", logged=(7000.0, 340.0))     # the log's width is twice the data's
    with pytest.raises(Unmeasurable, match="width_e"):
        plots.scurve_points(tmp_path / "b")


def test_view_from_the_runs_netlists(tmp_path):
    os.makedirs(tmp_path / "netlists")
    for name in ("bias.schematic.spice", "csa.spice", "disc.schematic.spice", "feedback.spice"):
        (tmp_path / "netlists" / name).write_text("")
    assert plots.view(tmp_path) == "csa, feedback from their extracted layouts; bias, disc from their schematics"
    with pytest.raises(Unmeasurable):
        plots.view(tmp_path / "none")


def test_script_fails_on_a_missing_run(tmp_path):
    done = subprocess.run([sys.executable, os.path.join(ROOT, "doc", "plots.py"), "--sim", str(tmp_path / "none"),
                           "--out", str(tmp_path), "pulse"], capture_output=True, text=True)
    assert done.returncode == 1
    assert "missing" in done.stderr
    assert not os.listdir(tmp_path)
