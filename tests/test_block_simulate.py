import pytest

from conftest import ROOT
from ulpmemtest.block import simulate
from ulpmemtest.block.simulate import SimulationError, truth_table

MINTERMS = [51, 60, 195, 204, 771, 780]
INPUTS = "ABCDEFGHIJ"
F10 = (tuple(INPUTS), "Y", "f10")  # inputs, output and module

# F = NOR(OR of COVER[0], OR of COVER[1]), the least cover of the complement.
COVER = (["A !B", "B C", "B E", "!C D", "C E", "!E F", "!A !D !F"], ["!G H", "G I", "!H !J", "!I J"])
PHYSICAL = "  ulm_tap tap_0 ();\n  ulm_fill1 fill_0 ();\n  ulm_fill2 fill_1 ();\n  ulm_fill4 fill_2 ();\n"


def f10_netlist(path, cover=COVER, spare_inputs=("zero", "zero"), physical=PHYSICAL):
    """A structural f10 as the block contract has it, with the cover given."""
    lines = [f"module f10 (CLK, {', '.join(INPUTS)}, Y);", "  input CLK;"]
    lines += [f"  input {name};" for name in INPUTS] + ["  output Y;", ""]
    lines += ["  ulm_clkbuf_x8 clock_buffer (.A(CLK), .X(clock));", "  ulm_tie tie (.HI(one), .LO(zero));"]
    for name in INPUTS:
        lines.append(f"  ulm_tspc_dff_x1 reg_{name} (.D({name}), .CLK(clock), .Q({name}_q));")
        lines.append(f"  ulm_inv_x1 inv_{name} (.A({name}_q), .Y({name}_n));")
    cube = 0
    for group, cubes in enumerate(cover):
        sums = []
        for text in cubes:
            literals = [f"{word[1]}_n" if word.startswith("!") else f"{word}_q" for word in text.split()]
            literals += ["one"] * (4 - len(literals))
            pins = ", ".join(f".A{index}({net})" for index, net in enumerate(literals))
            lines.append(f"  ulm_andp4_x1 and_{cube} ({pins}, .CLK(clock), .Y(cube_{cube}));")
            sums.append(f"cube_{cube}")
            cube += 1
        sums += [spare_inputs[group]] * (8 - len(sums))
        pins = ", ".join(f".A{index}({net})" for index, net in enumerate(sums))
        lines.append(f"  ulm_orp8_x1 or_{group} ({pins}, .CLK(clock), .Y(sum_{group}));")
    lines += ["  ulm_nor2_x1 nor_out (.A(sum_0), .B(sum_1), .Y(out_next));",
              "  ulm_tspc_dff_x1 reg_out (.D(out_next), .CLK(clock), .Q(out_q));",
              "  ulm_inv_x4 buf_0 (.A(out_q), .Y(out_n));", "  ulm_inv_x4 buf_1 (.A(out_n), .Y(Y));", physical, "endmodule", ""]
    path.write_text("\n".join(lines))
    return path


# WHOLE TABLE
def test_contract_netlist_passes_all_vectors(tmp_path):
    netlist = f10_netlist(tmp_path / "f10.v")
    result = truth_table(netlist, MINTERMS, tmp_path / "run", ROOT, *F10)
    assert result.vectors == 1024
    stubs = (tmp_path / "run/physical_cells.v").read_text()
    assert all(f"module {cell};" in stubs for cell in ("ulm_tap", "ulm_fill1", "ulm_fill2", "ulm_fill4"))


def test_one_minterm_missing_names_that_vector(tmp_path):
    # E & I holds on 51 alone among the minterms
    cover = (COVER[0], COVER[1] + ["E I"])
    netlist = f10_netlist(tmp_path / "f10.v", cover)
    with pytest.raises(SimulationError, match=r"vector 51 \(ABCDEFGHIJ = 0000110011\): Y is 0 and F is 1, at \d+\.\d+ ns"):
        truth_table(netlist, MINTERMS, tmp_path / "run", ROOT, *F10)


def test_extra_minterm_names_that_vector(tmp_path):
    netlist = f10_netlist(tmp_path / "f10.v")
    with pytest.raises(SimulationError, match=r"vector 51 \(ABCDEFGHIJ = 0000110011\): Y is 1 and F is 0"):
        truth_table(netlist, [52] + MINTERMS[1:], tmp_path / "run", ROOT, *F10)


def test_n_block_launched_on_its_opening_edge_gives_x(tmp_path):
    netlist = f10_netlist(tmp_path / "f10.v", spare_inputs=("zero", "J_q"))
    with pytest.raises(SimulationError, match=r"vector \d+ \(ABCDEFGHIJ = [01]{10}\): Y is x"):
        truth_table(netlist, MINTERMS, tmp_path / "run", ROOT, *F10)


# INPUTS THAT MUST FAIL
def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SimulationError, match="no netlist"):
        truth_table(tmp_path / "f10.v", MINTERMS, tmp_path / "run", ROOT, *F10)


def test_truncated_netlist_fails(tmp_path):
    netlist = f10_netlist(tmp_path / "f10.v")
    netlist.write_text(netlist.read_text().replace("endmodule", ""))
    with pytest.raises(SimulationError, match="no module f10 ending in endmodule"):
        truth_table(netlist, MINTERMS, tmp_path / "run", ROOT, *F10)


def test_garbled_instance_fails_in_iverilog(tmp_path):
    netlist = f10_netlist(tmp_path / "f10.v")
    netlist.write_text(netlist.read_text().replace(".D(A),", ".D(A,"))
    with pytest.raises(SimulationError, match="iverilog failed"):
        truth_table(netlist, MINTERMS, tmp_path / "run", ROOT, *F10)


def test_wrong_output_port_fails_in_iverilog(tmp_path):
    netlist = f10_netlist(tmp_path / "f10.v")
    with pytest.raises(SimulationError, match="iverilog failed"):
        truth_table(netlist, MINTERMS, tmp_path / "run", ROOT, tuple(INPUTS), "F", "f10")


def test_connected_cell_without_model_fails(tmp_path):
    netlist = f10_netlist(tmp_path / "f10.v", physical="  ulm_fill1 fill_0 (.A(one));\n")
    with pytest.raises(SimulationError, match="fill_0: cell ulm_fill1 has no Verilog model"):
        truth_table(netlist, MINTERMS, tmp_path / "run", ROOT, *F10)


def test_bench_without_end_line_fails(tmp_path):
    netlist = f10_netlist(tmp_path / "f10.v", physical="  initial #100 $finish;\n")
    with pytest.raises(SimulationError, match="without checking all 1024 vectors"):
        truth_table(netlist, MINTERMS, tmp_path / "run", ROOT, *F10)


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    netlist = f10_netlist(tmp_path / "f10.v")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="iverilog is not on PATH"):
        truth_table(netlist, MINTERMS, tmp_path / "run", ROOT, *F10)


@pytest.mark.parametrize("minterm", [-1, 1024])
def test_minterm_past_the_inputs_fails(tmp_path, minterm):
    with pytest.raises(SimulationError, match=f"minterm {minterm} lies outside"):
        truth_table(tmp_path / "f10.v", MINTERMS + [minterm], tmp_path / "run", ROOT, *F10)


# NETLIST READING
def test_instances_tell_connected_from_bare_cells():
    text = "module f10 (CLK, Y);\n  input CLK;\n  output Y;\n  ulm_tap TAP_0 ();\n  ulm_fill1 FILL_0 (.A());\n" \
           "  ulm_inv_x1 \\inv_A  (.A(CLK),\n    .Y(Y));\nendmodule\n"
    assert simulate.instances(text, "f10") == [("ulm_tap", "TAP_0", False), ("ulm_fill1", "FILL_0", False),
                                               ("ulm_inv_x1", "\\inv_A", True)]
