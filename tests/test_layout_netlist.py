import shutil
import subprocess
from pathlib import Path

import pytest

HELPER = Path(__file__).resolve().parents[1] / "layout" / "sky130" / "netlist.tcl"



@pytest.fixture(autouse=True)
def tclsh():
    assert shutil.which("tclsh"), "tclsh not found on PATH"

NETLIST = """** sch_path: read_stage.sch
.subckt read_stage VDD VSS OUTN
XM2 d2 gate SENSE VSS sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=1 nrd='0.14 / W' mult=150
+ m=150
XR2 VDD OUTN VSS sky130_fd_pr__res_high_po W = 5.73 L=20 mult=8 m=8
xgm VDD VSS OUTN OUTP gate gm
.ends
.subckt gm VDD VSS INP INN OUT
XMB3 nb pb VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=bad mult=1 m=1
.ends
"""


def run(tmp_path, program):
    # A script file, because tclsh reading stdin carries on after an error
    path = tmp_path / "program.tcl"
    path.write_text(program)
    return subprocess.run(["tclsh", str(path)], capture_output=True, text=True)


def tcl(tmp_path, script, text=NETLIST):
    netlist = tmp_path / "read_stage.spice"
    netlist.write_text(text)
    return run(tmp_path, f"source {HELPER}\nnetlist::read {netlist}\n{script}\n")


def test_reads_sizes_across_continuation(tmp_path):
    result = tcl(tmp_path, "puts [netlist::param read_stage m2 m]\nputs [netlist::param read_stage XR2 w]")
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["150", "5.73"]


def test_quoted_expression_is_one_word(tmp_path):
    result = tcl(tmp_path, "puts [netlist::model read_stage m2]\nputs [netlist::nodes read_stage m2]")
    assert result.stdout.splitlines() == ["sky130_fd_pr__nfet_01v8", "d2 gate SENSE VSS"]


def test_missing_device_fails(tmp_path):
    result = tcl(tmp_path, "netlist::param read_stage m9 w")
    assert result.returncode != 0
    assert "device m9 not found in read_stage" in result.stderr


def test_value_that_is_no_number_fails(tmp_path):
    result = tcl(tmp_path, "netlist::param gm mb3 w")
    assert result.returncode != 0
    assert "w=bad, not a number" in result.stderr


def test_missing_netlist_names_file(tmp_path):
    result = run(tmp_path, f"source {HELPER}\nnetlist::read {tmp_path}/none.spice\n")
    assert result.returncode != 0
    assert f"{tmp_path}/none.spice not found" in result.stderr


def test_unbalanced_quote_fails(tmp_path):
    result = tcl(tmp_path, "", text=".subckt a x\nXM1 x y z w model nrd='0.14 / W\n.ends\n")
    assert result.returncode != 0
    assert "unbalanced" in result.stderr
