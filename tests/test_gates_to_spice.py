"""gates_to_spice: kit pin order, and refusal of what it cannot map."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "rtl" / "gates_to_spice.py"
CASES = ROOT / "tests" / "cases" / "gates"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def run(verilog_text, tmp_path):
    source = tmp_path / "netlist.v"
    source.write_text(verilog_text)
    output = tmp_path / "netlist.spice"
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(source), str(LIBRARY), str(output), "--subckt", "pair_gates"],
        capture_output=True, text=True)
    return result, output


def test_two_cells_in_kit_order(tmp_path):
    result, output = run((CASES / "two_cells.v").read_text(), tmp_path)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == (CASES / "two_cells.spice").read_text()


@pytest.mark.parametrize("change, message", [
    (("sg13g2_nand2_1", "nokit_nand2_1"), "not in the SPICE library"),
    (("    .B(SEL),\n", ""), "leaves out pin B"),
    (("    .A(A[1])", "    .A(A[1]),\n    .C(SEL)"), "has no pin C"),
    (("    .B(SEL)", "    .B(1'h1)"), "constant"),
    (("endmodule", "  assign Y = SEL;\nendmodule"), "assign"),
    (("  sg13g2_inv_1 _2_ (", "  sg13g2_inv_1 _2_ ("[:-1]), "expected"),
])
def test_unmappable_netlist_fails(tmp_path, change, message):
    text = (CASES / "two_cells.v").read_text()
    assert change[0] in text
    result, output = run(text.replace(*change), tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()
