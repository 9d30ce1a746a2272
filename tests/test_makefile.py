"""Every make target that simulates builds what its simulations take, on a clean tree (make -n in a copy)."""

import os
import re
import shutil
import subprocess
import tomllib

import pytest

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), ".."))


def simulating_targets(makefile):
    """Targets whose recipe runs signoff (sim or run) or the crossings script."""
    found, target = [], None
    for line in makefile.splitlines():
        head = re.match(r"^([A-Za-z_][\w-]*):(?!=)", line)
        if head:
            target = head.group(1)
        elif line.startswith("\t") and target and re.search(r"\$\(SIGNOFF\) (sim|run)|benches/crossings\.py", line):
            if target not in found:
                found.append(target)
    return found


def drawn_blocks():
    """The blocks whose layout signoff/channel.toml simulates: build/layout/NAME.gds from layout/NAME.tcl."""
    with open(os.path.join(ROOT, "signoff", "channel.toml"), "rb") as stream:
        config = tomllib.load(stream)
    return [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]


def test_the_makefile_reader_finds_recipes():
    text = "a: b\n\techo a\nsim: rtl\n\t$(SIGNOFF) sim x y\nX := 1\nrun:\n\tset -e; $(SIGNOFF) run c\ncr:\n\t$(PYTHON) benches/crossings.py\n"
    assert simulating_targets(text) == ["sim", "run", "cr"]


@pytest.fixture(scope="module")
def clean_tree(tmp_path_factory):
    """A copy of the project without build/ or .git: what a fresh clone holds."""
    copy = tmp_path_factory.mktemp("clean") / "tree"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git", "__pycache__", ".pytest_cache"))
    return copy


def test_each_simulating_target_builds_the_drawn_blocks_and_the_sequencer(clean_tree):
    with open(os.path.join(ROOT, "Makefile")) as stream:
        targets = simulating_targets(stream.read())
    blocks = drawn_blocks()
    assert {"channel", "model", "test", "nodesets", "crossings"} <= set(targets)
    assert blocks, "signoff/channel.toml names no drawn block"
    env = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    for target in targets:
        done = subprocess.run(["make", "-n", target], cwd=clean_tree, env=env, capture_output=True, text=True)
        assert done.returncode == 0, f"make -n {target}: {done.stderr}"
        for block in blocks:
            assert re.search(rf"(?m)^magic .*layout/{block}\.tcl", done.stdout), f"make {target} does not draw {block}"
        assert re.search(r"(?m)^iverilog .*tm_cosim\.sv", done.stdout), f"make {target} does not build the sequencer"
