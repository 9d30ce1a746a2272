"""The sequencer through ngspice's d_cosim (tests/cases/cosim_smoke.spice), with and without a hit held high."""

import os
import re
import subprocess

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


def run_smoke(*defines):
    subprocess.run(["make", "-s", "rtl"], cwd=ROOT, check=True)
    done = subprocess.run(["ngspice", "-b", *defines, "tests/cases/cosim_smoke.spice"], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout[-2000:]
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    for name in ("count", "done", "err_hit_open"):
        assert name in values, f"{name} was not printed:\n{done.stdout[-2000:]}"
    return values


def test_every_injection_is_counted():
    values = run_smoke()
    assert (values["count"], values["done"], values["err_hit_open"]) == (3, 1, 0)
    assert abs(values["t_high_ns"] - 1000) < 25


def test_hit_high_at_every_opening_is_flagged_and_not_counted():
    values = run_smoke("-D", "hit_hold")
    assert (values["count"], values["done"], values["err_hit_open"]) == (0, 1, 1)
