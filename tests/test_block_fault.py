import shutil
import subprocess
import tomllib

import pytest

from conftest import ROOT
from ulpmemtest.block import run
from ulpmemtest.block.simulate import SimulationError, truth_table

# F of the specification, kept apart from blocks/f10.toml so that a change there shows
SPECIFIED = [51, 60, 195, 204, 771, 780]


@pytest.fixture
def copy(tmp_path):
    for folder in ("blocks", "cells", "cdl", "verilog"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    return tmp_path


def netlist_of(copy):
    assert run.build("f10", root=copy, out=copy / "build", netlist_only=True) == 0
    return copy / "build/block/f10/f10.v"


def test_definition_is_the_specified_function():
    assert tomllib.loads((ROOT / "blocks/f10.toml").read_text())["minterms"] == SPECIFIED


def test_built_block_matches_the_specification(copy):
    truth_table(netlist_of(copy), SPECIFIED, copy / "sim", ROOT, tuple("ABCDEFGHIJ"), "Y", "f10")


def test_dropped_minterm_fails_in_icarus(copy):
    patch = ROOT / "tests/faults/f10_minterm.patch"
    subprocess.run(["patch", "-p1", "-s", "-d", str(copy), "-i", str(patch)], check=True)
    with pytest.raises(SimulationError, match=r"vector 780 \(ABCDEFGHIJ = 1100001100\): Y is 0 and F is 1"):
        truth_table(netlist_of(copy), SPECIFIED, copy / "sim", ROOT, tuple("ABCDEFGHIJ"), "Y", "f10")
