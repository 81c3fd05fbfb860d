import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import seq_netlist  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "seq"


def write(case, tmp_path, capsys):
    output = tmp_path / "top.sp"
    status = seq_netlist.main([str(CASES / case), "top", "-o", str(output)])
    return status, output, capsys.readouterr().err


def test_inverter_pair_in_kit_pin_order(tmp_path, capsys):
    status, output, _ = write("inverter.json", tmp_path, capsys)
    assert status == 0
    lines = output.read_text().splitlines()
    assert ".subckt top A Y VDDL VSS" in lines
    assert "xfirst middle A VDDL VSS sg13g2_inv_1" in lines
    assert "xu1 Y middle VDDL VSS sg13g2_inv_1" in lines
    assert "cw_middle middle VSS 2f" in lines


def test_output_is_not_an_input(tmp_path, capsys):
    _, output, _ = write("inverter.json", tmp_path, capsys)
    assert "xfirst A middle VDDL VSS sg13g2_inv_1" not in output.read_text()


@pytest.mark.parametrize("case, message", [
    ("garbled.json", "not valid JSON"),
    ("unknown_cell.json", "not in the kit cell file"),
    ("undriven.json", "has no driver"),
    ("absent.json", "cannot read the netlist"),
])
def test_bad_netlist_fails(tmp_path, capsys, case, message):
    status, output, error = write(case, tmp_path, capsys)
    assert status == 1
    assert message in error
    assert not output.exists()


def test_unknown_module_fails(tmp_path, capsys):
    status = seq_netlist.main([str(CASES / "inverter.json"), "nelka_seq", "-o", str(tmp_path / "x.sp")])
    assert status == 1
    assert "module nelka_seq not found" in capsys.readouterr().err
