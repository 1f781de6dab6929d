"""PLL logic reset in Icarus"""

from pathlib import Path

import pytest

from nenuphar.logic_sim import reset_test, run_folder

CASES = Path(__file__).resolve().parent / "cases"


def test_no_unknown_outputs(tmp_path):
    assert reset_test(tmp_path) == 0


def test_unknown_output_is_counted(tmp_path):
    # Every check after reset sees the stand-in's unreset lock flag
    assert reset_test(tmp_path, [CASES / "unknown_logic.sv"]) == 304


def test_broken_source_raises(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module pll_logic (input logic reset);\n  assign = ;\nendmodule\n")
    with pytest.raises(RuntimeError, match="iverilog"):
        reset_test(tmp_path / "run", [broken])


def test_missing_count_raises(tmp_path):
    # A design that ends the run early never prints the count
    stopper = tmp_path / "stopper.sv"
    stopper.write_text((CASES / "unknown_logic.sv").read_text().replace(
        "    logic [15:0] word;", "    logic [15:0] word;\n    always @(posedge reset) $finish;"))
    with pytest.raises(RuntimeError, match="unknown_outputs"):
        reset_test(tmp_path / "run", [stopper])


def test_run_folder_refuses_the_repository():
    with pytest.raises(ValueError):
        run_folder(Path(__file__).resolve().parents[1] / "tests")
