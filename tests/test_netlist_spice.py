import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from tools import netlist_spice

NETLISTS = CASES / "netlist"

TINY = """\
.subckt tiny clk rst_n data[1] data[0] q vdd vss
x_1_ data[1] data[0] vss vss vdd vdd both[0] sky130_fd_sc_hd__and2_1
xstage_reg clk both[0] rst_n vss vss vdd vdd q open sky130_fd_sc_hd__dfrbp_1
xFILLER_2 vss vss vdd vdd sky130_fd_sc_hd__decap_3
.ends tiny
"""


def convert(netlist, rtl="tiny.sv"):
    return netlist_spice.convert(
        NETLISTS / netlist,
        NETLISTS / rtl,
        netlist_spice.KIT / "spice/sky130_fd_sc_hd.spice",
        netlist_spice.KIT / "verilog/sky130_fd_sc_hd__blackbox.v",
        "tiny",
    )


def run(netlist, out):
    return subprocess.run(
        [sys.executable, "tools/netlist_spice.py", "--netlist", NETLISTS / netlist,
         "--rtl", NETLISTS / "tiny.sv", "--top", "tiny", "--out", out],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=60,
    )


# KNOWN ANSWER
def test_tiny_netlist_in_kit_pin_order():
    text, cells, dropped = convert("tiny.v")
    assert text == TINY
    assert (cells, dropped) == (3, 2)


def test_ports_follow_the_rtl_and_supplies_come_last():
    assert netlist_spice.rtl_ports(ROOT / "rtl/iso_cfg.sv", "iso_cfg") == [
        "clk", "rst_n", "sin", "shift", "load", "sout", "code[2]", "code[1]", "code[0]", "init"]
    first = convert("tiny.v")[0].splitlines()[0]
    assert first.split()[-2:] == ["vdd", "vss"]


def test_command_writes_the_subcircuit(tmp_path):
    out = tmp_path / "tiny.sp"
    result = run("tiny.v", out)
    assert result.returncode == 0, result.stderr
    assert out.read_text() == TINY


# FAILURES
@pytest.mark.parametrize("netlist, message", [
    ("unknown_cell.v", "sky130_fd_sc_hd__and9_1 is not in"),
    ("unknown_pin.v", "has no pin C"),
    ("open_input.v", "input RESET_B"),
    ("garbled.v", "cannot map the connection"),
])
def test_bad_netlist_fails(netlist, message):
    with pytest.raises(netlist_spice.NetlistError, match=message):
        convert(netlist)


def test_bad_netlist_exits_nonzero_and_writes_nothing(tmp_path):
    out = tmp_path / "garbled.sp"
    result = run("garbled.v", out)
    assert result.returncode == 1
    assert "cannot map the connection" in result.stderr
    assert not out.exists()


def test_ports_that_differ_from_the_rtl_fail(tmp_path):
    rtl = tmp_path / "tiny.sv"
    rtl.write_text((NETLISTS / "tiny.sv").read_text().replace("[1:0] data", "[2:0] data"))
    with pytest.raises(netlist_spice.NetlistError, match="ports differ"):
        netlist_spice.convert(
            NETLISTS / "tiny.v", rtl,
            netlist_spice.KIT / "spice/sky130_fd_sc_hd.spice",
            netlist_spice.KIT / "verilog/sky130_fd_sc_hd__blackbox.v",
            "tiny",
        )


def test_missing_netlist_fails(tmp_path):
    result = run("absent.v", tmp_path / "absent.sp")
    assert result.returncode == 1
    assert "absent.v" in result.stderr
