"""layout/mim_excess.py (make mim): the check itself with Magic and ngspice, and its parsing and arithmetic;
model/mim_scale.py: the excess on the textbook loop."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "layout"))
import mim_excess  # noqa: E402
from benches.measure import Unmeasurable  # noqa: E402
from mim_excess import MimError  # noqa: E402
from model import mim_scale  # noqa: E402

NETLIST = """* NGSPICE file created from mim_1.ext - technology: sky130A

.subckt mim_1
X0 c1_n355_n209# m3_n395_n249# sky130_fd_pr__cap_mim_m3_1 l=3 w=2
C0 m3_n395_n249# c1_n355_n209# 0.5f
C1 c1_n355_n209# m3_n395_n249# 2e-16
C2 c1_n355_n209# VSUBS 0.17916f $ **FLOATING
C3 m3_n395_n249# VSUBS 0.78769f $ **FLOATING
.ends
"""


def run_check(out, **env):
    return subprocess.run([sys.executable, "layout/mim_excess.py", str(out)], cwd=ROOT, capture_output=True,
                          text=True, timeout=900, env=dict(os.environ, **env))


def test_check_runs_and_reads_the_kit_and_the_extraction(tmp_path):
    done = run_check(tmp_path)
    assert done.returncode == 0, done.stderr[-2000:]
    values = {name: float(number) for name, number in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    for key, side in (("mim_2p09", 2.09), ("mim_8p8", 8.8), ("mim_22", 22.0)):
        beside = values[f"{key}_beside_ff"]
        assert 0 < beside
        # The kit's card: fF/um^2 on (w + dw)(l + dw), nominal 2 and 0.15 um, high 2.23 and 0.245, low 1.78 and 0.055.
        for infix, ca, dw in (("", 2, 0.15), ("cap_high_", 2.23, 0.245), ("cap_low_", 1.78, 0.055)):
            model, pct = values[f"{key}_{infix}model_ff"], values[f"{key}_{infix}excess_pct"]
            assert model == pytest.approx(ca * (side + dw) ** 2, rel=0.01)
            assert 3 < pct < 8
            assert pct == pytest.approx(beside / model * 100, rel=1e-3)
        model, pct = values[f"{key}_model_ff"], values[f"{key}_excess_pct"]
        assert re.search(rf"(?m)^mim {side:g} um \(\w+\): model {model:.2f} fF, extracted beside the device "
                         rf"{beside:.2f} fF, excess {pct:.1f} % \(caps high: ", done.stdout)


@pytest.mark.parametrize("tool", ["MAGIC", "NGSPICE"])
def test_a_missing_tool_fails(tmp_path, tool):
    done = run_check(tmp_path, **{tool: str(tmp_path / "no-such-tool")})
    assert done.returncode != 0 and "mim_excess:" in done.stderr
    assert " = " not in done.stdout


def test_extracted_known_netlist_both_orders_summed():
    w, l, beside = mim_excess.extracted(NETLIST)
    assert (w, l) == (2.0, 3.0)
    assert beside == pytest.approx(0.7e-15, rel=1e-12)      # 0.5 fF + 0.2 fF; the substrate lines left out


def test_excess_known_answer_and_sign():
    assert mim_excess.excess(10e-15, 0.5e-15) == pytest.approx((0.5, 5.0))
    assert mim_excess.excess(20e-15, 0.5e-15) == pytest.approx((0.5, 2.5))
    lines = mim_excess.report(2.09, 2.09, ["injector"], {"tt": 10e-15, "hh": 12.5e-15, "ll": 8e-15}, 0.5e-15)
    assert lines[0] == ("mim 2.09 um (injector): model 10.00 fF, extracted beside the device 0.50 fF, excess 5.0 % "
                        "(caps high: 12.50 fF, 4.0 %; low: 8.00 fF, 6.2 %)")
    assert lines[1:] == ["mim_2p09_beside_ff = 0.5", "mim_2p09_model_ff = 10", "mim_2p09_excess_pct = 5",
                         "mim_2p09_cap_high_model_ff = 12.5", "mim_2p09_cap_high_excess_pct = 4",
                         "mim_2p09_cap_low_model_ff = 8", "mim_2p09_cap_low_excess_pct = 6.25"]


@pytest.mark.parametrize("broken", [
    "",                                                                          # empty
    NETLIST.replace("X0 ", "* X0 "),                                             # no device
    NETLIST.replace("C3 ", "X1 a b sky130_fd_pr__cap_mim_m3_1 l=3 w=2\nC3 "),   # two devices
    NETLIST.replace("0.5f", "O.5f"),                                             # garbled number
    NETLIST.replace("0.5f", "-0.5f"),                                            # negative capacitance
    NETLIST.replace("C1 c1_n355_n209# m3_n395_n249# 2e-16", "C1 c1_n355_n209#"),  # cut line
    NETLIST.replace(" l=3 w=2", " l=3"),                                         # no width
])
def test_extracted_missing_or_garbled_fails(broken):
    with pytest.raises(MimError):
        mim_excess.extracted(broken)


def test_model_values_known_and_garbled():
    log = "c1 = 1.003520e-14\nc2 = 1.602000e-13\n"
    assert mim_excess.model_values(log, 2) == pytest.approx([1.00352e-14, 1.602e-13])
    for broken in ("c1 = 1.003520e-14\n", log + "c2 = 1.6e-13\n", log.replace("1.602", "l.602"),
                   log.replace("1.003520e-14", "-1.003520e-14"), log.replace("c2", "c3"), ""):
        with pytest.raises(MimError):
            mim_excess.model_values(broken, 2)


def test_drawn_sizes_from_the_scripts(tmp_path):
    sizes = mim_excess.drawn_sizes([ROOT / "layout" / name for name in ("csa.tcl", "feedback.tcl", "injector.tcl")])
    assert sizes == {(22.0, 22.0): ["csa"], (8.8, 8.8): ["feedback"], (2.09, 2.09): ["injector"]}
    odd = tmp_path / "odd.tcl"
    odd.write_text("device c sky130_fd_pr__cap_mim_m3_1 [list w $w l $l]\n")
    with pytest.raises(MimError):
        mim_excess.drawn_sizes([odd])
    odd.write_text("# no capacitor\n")
    with pytest.raises(MimError):
        mim_excess.drawn_sizes([odd])



def test_textbook_loop_known_answer_critically_damped():
    # tau_f = Rf Cf = 200 ns, tau_r = Ct CL / (gm Cf) = 50 ns: a double pole at tau_f / 2, whose 1 fC peak is
    # 2 Q / (e Cf) = 73.6 mV at tau_f / 2 = 100 ns (the 5.5 ns test pulse moves it ~3 ns later).
    gain, peaking = mim_scale.textbook_pulse(1e-3, 200, 5e-25 ** 0.5, 5e-25 ** 0.5, 20e6, 10e-15)
    assert gain == pytest.approx(200 / 2.718281828, rel=0.02)
    assert peaking == pytest.approx(103, rel=0.03)


def test_silicon_takes_the_excess_off_in_the_right_direction():
    run = {"gm_ms": 2, "a0_db": 80, "ct_pf": 2, "cl_pf": 1.5, "rf_mohm": 20, "cf_ff": 12}
    excess = {"mim_8p8_excess_pct": 5, "mim_8p8_cap_high_excess_pct": 4, "mim_8p8_cap_low_excess_pct": 6,
              "mim_22_beside_ff": 40, "mim_2p09_beside_ff": 0.5}
    extracted, real = mim_scale.silicon(run, excess, "nom")
    assert extracted == pytest.approx((2e-3, 80, 2e-12, 1.5e-12, 20e6, 12e-15))
    assert real == pytest.approx((2e-3, 80, 1.9995e-12, 1.46e-12, 20e6, 12e-15 / 1.05))
    assert mim_scale.silicon(run, excess, "high")[1][5] == pytest.approx(12e-15 / 1.04)
    assert mim_scale.silicon(run, excess, "low")[1][5] == pytest.approx(12e-15 / 1.06)
    # Less Cf: more gain, a shorter tau_f.
    assert mim_scale.textbook_pulse(*real)[0] > mim_scale.textbook_pulse(*extracted)[0]


def test_figures_missing_repeated_or_garbled_fail():
    text = "gm_ms = 1.93\ncf_ff = 11.98\nother = 3\n"
    assert mim_scale.figures(text, ("gm_ms", "cf_ff")) == {"gm_ms": 1.93, "cf_ff": 11.98}
    for broken in (text.replace("cf_ff", "cf_pf"), text + "gm_ms = 1.9\n", text.replace("11.98", "1l.98"),
                   text.replace("11.98", "nan"), ""):
        with pytest.raises(Unmeasurable):
            mim_scale.figures(broken, ("gm_ms", "cf_ff"))


def test_capacitor_corner_from_the_header():
    inc = ".include /pdk/combined/continuous/parameters_cap_{}.spice\n"
    assert mim_scale.caps(inc.format("high") + inc.format("high")) == "high"
    assert mim_scale.caps(inc.format("low")) == "low"
    for broken in ("", inc.format("high") + inc.format("low"), inc.format("odd")):
        with pytest.raises(Unmeasurable):
            mim_scale.caps(broken)
