import pytest

from ulpmemtest.synth.netlist import NetlistError, read_cdl

GOOD = """\
* two devices
.SUBCKT cell A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos W=0.52u
+ L=130n
MP0 Y A VDD VDD sg13_lv_pmos W=840n L=0.13u m=2
.ENDS
"""


def write(tmp_path, text):
    path = tmp_path / "cell.cdl"
    path.write_text(text)
    return path


def test_reads_devices_and_pin_directions(tmp_path):
    cell = read_cdl(write(tmp_path, GOOD))
    assert cell.ports == ["A", "Y", "VDD", "VSS"]
    assert cell.directions == {"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
    nmos, pmos = cell.devices
    assert (nmos.width, nmos.length, nmos.kind) == (520, 130, "n")
    assert (pmos.width, pmos.mult, pmos.kind) == (840, 2, "p")


@pytest.mark.parametrize("bad, message", [
    ("MN0 Y A VSS VSS sg13_lv_nmos W=0.52u L", "cannot read parameter 'L'"),
    ("MN0 Y A VSS VSS sg13_lv_nmos W=0.52x L=0.13u", "cannot read the value"),
    ("MN0 Y A VSS VSS sg13_lv_nmos W=0.5212u L=0.13u", "5 nm grid"),
    ("MN0 Y A VSS VSS nokit_nfet W=0.52u L=0.13u", "unknown device model 'nokit_nfet'"),
    ("MN0 Y A VSS sg13_lv_nmos W=0.52u L=0.13u", "cell.cdl:4"),
    ("MN0 Y A VSS VSS sg13_lv_nmos W=0.52u", "W and L are required"),
    ("MN0 Y A VSS VSS sg13_lv_nmos W=0.52u L=0.13u nf=2", "not nf"),
    ("RX Y A 1k", "cannot read 'RX Y A 1k'"),
])
def test_garbled_line_names_file_and_line(tmp_path, bad, message):
    text = GOOD.replace("MN0 Y A VSS VSS sg13_lv_nmos W=0.52u\n+ L=130n", bad)
    with pytest.raises(NetlistError) as error:
        read_cdl(write(tmp_path, text))
    assert message in str(error.value)
    assert "cell.cdl:" in str(error.value)


def test_missing_ends_fails(tmp_path):
    with pytest.raises(NetlistError, match="has no .ENDS"):
        read_cdl(write(tmp_path, GOOD.replace(".ENDS\n", "")))


def test_bad_pin_information_fails(tmp_path):
    with pytest.raises(NetlistError, match="pin information 'A:X'"):
        read_cdl(write(tmp_path, GOOD.replace("A:I", "A:X")))


def test_empty_file_fails(tmp_path):
    with pytest.raises(NetlistError, match="expected one .SUBCKT, found 0"):
        read_cdl(write(tmp_path, ""))


def test_missing_file_fails(tmp_path):
    with pytest.raises(NetlistError, match="cell.cdl: cannot read the netlist"):
        read_cdl(tmp_path / "cell.cdl")
