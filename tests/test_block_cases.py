import re
from pathlib import Path

import pytest

from conftest import CASES, ROOT
from ulpmemtest.block import run
from ulpmemtest.block.cover import CoverError, make_block, read_block
from ulpmemtest.block.flow import FlowError, route
from ulpmemtest.block.simulate import SimulationError, truth_table

KEY7 = CASES / "block/key7.toml"
MAJ5 = CASES / "block/maj5.toml"


def netlist_only(definition, out):
    assert run.build(str(definition), root=ROOT, out=out, netlist_only=True) == 0
    name = Path(definition).name.removesuffix(".toml")
    return out / "block" / name / f"{name}.v"


# DEFINITIONS
def test_name_in_blocks_and_path_of_a_definition():
    assert run.definition_of("f10") == ("f10", Path("blocks/f10.toml"))
    assert run.definition_of("tests/cases/block/key7.toml") == ("key7", Path("tests/cases/block/key7.toml"))


def test_cases_are_what_they_claim():
    key7, maj5 = read_block(KEY7), read_block(MAJ5)
    assert (key7.width, key7.minterms) == (7, (89,))
    assert maj5.width == 5
    assert list(maj5.minterms) == [vector for vector in range(32) if bin(vector).count("1") >= 3]


@pytest.mark.parametrize("name", ["maj-5", "5maj", "ulm_maj5", "truth_table", ""])
def test_bad_block_name_fails(name):
    with pytest.raises(CoverError, match="cannot name a block"):
        make_block(name, ["A", "B"], "Y", [3])


def test_missing_definition_fails(tmp_path, capsys):
    assert run.main(str(tmp_path / "absent.toml"), root=ROOT, out=tmp_path, netlist_only=True) == 1
    assert "cover: " in capsys.readouterr().err
    assert not (tmp_path / "block/absent").exists()


# NETLISTS
def test_each_block_writes_its_own_folder(tmp_path):
    key7 = netlist_only(KEY7, tmp_path)
    f10 = netlist_only("f10", tmp_path)
    assert key7.parent != f10.parent
    text = key7.read_text()
    assert "module key7 (CLK, K0, K1, K2, K3, K4, K5, K6, HIT);" in text
    assert re.search(r"output HIT;", text)
    assert "module f10 (" in f10.read_text()


# TRUTH TABLE
@pytest.mark.parametrize("definition, vectors", [(KEY7, 128), (MAJ5, 32)], ids=["key7", "maj5"])
def test_case_netlist_passes_all_vectors(tmp_path, definition, vectors):
    block = read_block(definition)
    result = truth_table(netlist_only(definition, tmp_path), list(block.minterms), tmp_path / "run", ROOT,
                         block.inputs, block.output, block.name)
    assert result.vectors == vectors


def test_key7_against_another_minterm_names_the_vector(tmp_path):
    block = read_block(KEY7)
    with pytest.raises(SimulationError, match=r"vector 89 \(K0K1K2K3K4K5K6 = 1011001\): HIT is 1 and F is 0"):
        truth_table(netlist_only(KEY7, tmp_path), [90], tmp_path / "run", ROOT, block.inputs, block.output, "key7")


def test_wrong_module_name_fails(tmp_path):
    block = read_block(KEY7)
    with pytest.raises(SimulationError, match="no module f10"):
        truth_table(netlist_only(KEY7, tmp_path), [89], tmp_path / "run", ROOT, block.inputs, block.output, "f10")


# ROUTE
def test_wrong_module_name_fails_in_the_read_step(tmp_path):
    with pytest.raises(FlowError, match=r"openroad read: .*see .*openroad\.log"):
        route(netlist_only(KEY7, tmp_path), tmp_path / "out", ROOT, "f10")
    assert not (tmp_path / "out/final.odb").exists()
