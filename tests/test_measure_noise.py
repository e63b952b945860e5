import math

import pytest

from conftest import figures, run_cli
from iso_measure import noise
from iso_measure.wrdata import MeasureError

MOS = "msky130_fd_pr__pfet_01v8"


def shares_file(path, devices, extra=()):
    """A noise2 print with each device's total, its parts beneath it, and onoise_total."""
    total = math.sqrt(sum(value**2 for value in devices.values()))
    lines = ["inoise_total = 1.0e-02", f"onoise_total = {total:.9e}"]
    for name, value in devices.items():
        lines.append(f"{name} = {value:.9e}")
        if name.startswith("onoise_total.m."):
            lines.append(f"{name}.id = {0.9 * value:.9e}")
            lines.append(f"{name}.1overf = {0.4 * value:.9e}")
        else:
            lines.append(f"{name}_thermal = {value:.9e}")
            lines.append(f"{name}_1overf = 0.000000e+00")
    lines.extend(extra)
    path.write_text("\n".join(lines) + "\n")
    return path


SCHEMATIC = {
    "onoise_total_r.xdut.xdiff.xrd.rbody": 1.6e-3,
    "onoise_total_r.xdut.xdiff.xrd.rhead": 0.3e-3,
    f"onoise_total.m.xdut.xfwd.xpair.xm_dif.{MOS}": 1.0e-3,
    "onoise_total_r.xdut.xfwd.xpair.xrs_dif.rbody": 0.5e-3,
    f"onoise_total.m.xdut.xblr.xshift.xfollow.{MOS}": 0.7e-3,
    f"onoise_total.m.xdut.xblr.xrep.xfollow.{MOS}": 0.9e-3,
    f"onoise_total.m.xdut.xfwd.xout.xn_out.{MOS}": 0.4e-3,
    "onoise_total_rcsa": 0.8e-3,
    "onoise_total_r.xdut.xdiff.xrpz1.rbody": 0.2e-3,
}


def test_schematic_paths(tmp_path):
    result = noise.from_files(shares_file(tmp_path / "shares.txt", SCHEMATIC), tmp_path / "empty.spice")
    assert result["noise_rd_mv"] == pytest.approx(math.hypot(1.6, 0.3))
    assert result["noise_pair_mv"] == pytest.approx(math.hypot(1.0, 0.5))
    assert result["noise_ref_mv"] == pytest.approx(0.7)
    assert result["noise_vcm_mv"] == pytest.approx(0.9)
    assert result["noise_output_mv"] == pytest.approx(0.4)
    assert result["noise_source_mv"] == pytest.approx(0.8)
    assert result["noise_other_mv"] == pytest.approx(0.2)


@pytest.fixture(autouse=True)
def empty_netlist(tmp_path):
    (tmp_path / "empty.spice").write_text("* no devices\n")


EXTRACTED_NETLIST = """* iso_baseline, extracted by Magic
.subckt iso_baseline in out vref code0 code1 code2 init ibp ibn ibl vdd vss
X0 vcm dif vss sky130_fd_pr__res_high_po_0p35 l=35
X1 pdif dif xfwd_xpair_tail_a xfwd_xpair_tail_a sky130_fd_pr__pfet_01v8 w=3 l=0.18
X2 pdif net_37_56_49_035 vss sky130_fd_pr__res_high_po_0p69 l=19.7
X3 net_37_56_49_035 vss vss sky130_fd_pr__res_high_po_0p69 l=19.7
X4 vddq lpf ref vss sky130_fd_pr__nfet_01v8 w=16 l=2
X5 xblr_xrep_fvf lpf_copy xblr_xrep_held vss sky130_fd_pr__nfet_01v8 w=16 l=2
X6 out xfwd_xout_mir vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2
X7 net_2_795_93_385 in vss sky130_fd_pr__res_high_po_0p35 l=83.75
X8 lpf vss sky130_fd_pr__cap_mim_m3_1 l=8.315 w=8.315
Cw1 dif vss 2.0e-14
.ends
"""


def extracted(values):
    names = {
        "rd": "onoise_total_r.xdut.x0.x0.rbody",
        "pair_device": f"onoise_total.m.xdut.x1.{MOS}",
        "load_top": "onoise_total_r.xdut.x2.x0.rbody",
        "load_bottom": "onoise_total_r.xdut.x3.x0.rbody",
        "shift": f"onoise_total.m.xdut.x4.{MOS}",
        "replica": f"onoise_total.m.xdut.x5.{MOS}",
        "mirror": f"onoise_total.m.xdut.x6.{MOS}",
        "rpz": "onoise_total_r.xdut.x7.x0.rbody",
        "source": "onoise_total_rcsa",
    }
    return {names[key]: value for key, value in values.items()}


def test_extracted_nets(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED_NETLIST)
    values = dict(rd=1.5e-3, pair_device=1.2e-3, load_top=0.3e-3, load_bottom=0.4e-3, shift=0.6e-3,
                  replica=0.8e-3, mirror=0.5e-3, rpz=0.25e-3, source=0.7e-3)
    result = noise.from_files(shares_file(tmp_path / "shares.txt", extracted(values)), netlist)
    assert result["noise_rd_mv"] == pytest.approx(1.5)
    assert result["noise_pair_mv"] == pytest.approx(math.sqrt(1.2**2 + 0.3**2 + 0.4**2))
    assert result["noise_ref_mv"] == pytest.approx(0.6)
    assert result["noise_vcm_mv"] == pytest.approx(0.8)
    assert result["noise_output_mv"] == pytest.approx(0.5)
    assert result["noise_other_mv"] == pytest.approx(0.25)
    assert result["noise_source_mv"] == pytest.approx(0.7)


@pytest.mark.parametrize("rd, shift", [(2e-3, 0.5e-3), (0.5e-3, 2e-3)])
def test_groups_not_swapped(tmp_path, rd, shift):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED_NETLIST)
    result = noise.from_files(shares_file(tmp_path / "shares.txt", extracted(dict(rd=rd, shift=shift))), netlist)
    assert result["noise_rd_mv"] == pytest.approx(1e3 * rd)
    assert result["noise_ref_mv"] == pytest.approx(1e3 * shift)


def test_parts_beneath_a_device_not_counted(tmp_path):
    # counting the .id and _thermal parts again would put the shares well above onoise_total
    result = noise.from_files(shares_file(tmp_path / "shares.txt", SCHEMATIC), tmp_path / "empty.spice")
    total = math.sqrt(sum(value**2 for value in result.values()))
    assert total == pytest.approx(1e3 * math.sqrt(sum(value**2 for value in SCHEMATIC.values())))


def test_shares_short_of_total_fail(tmp_path):
    path = shares_file(tmp_path / "shares.txt", SCHEMATIC)
    text = path.read_text().splitlines()
    text[1] = "onoise_total = 5.0e-03"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError, match="add up"):
        noise.from_files(path, tmp_path / "empty.spice")


def test_device_missing_from_netlist_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED_NETLIST.replace("X6 ", "X60 "))
    with pytest.raises(MeasureError, match="x6 is not in the netlist"):
        noise.from_files(shares_file(tmp_path / "shares.txt", extracted(dict(mirror=0.5e-3))), netlist)


def test_garbled_and_missing_inputs_fail(tmp_path):
    garbled = shares_file(tmp_path / "garbled.txt", SCHEMATIC, extra=["onoise_total_rsup = 1.2.3"])
    with pytest.raises(MeasureError, match="not a number"):
        noise.from_files(garbled, tmp_path / "empty.spice")
    no_total = tmp_path / "no_total.txt"
    no_total.write_text("\n".join(line for line in shares_file(tmp_path / "s.txt", SCHEMATIC).read_text().splitlines()
                                  if not line.startswith("onoise_total =")) + "\n")
    with pytest.raises(MeasureError, match="no onoise_total"):
        noise.from_files(no_total, tmp_path / "empty.spice")
    with pytest.raises(MeasureError, match="no such file"):
        noise.from_files(tmp_path / "absent.txt", tmp_path / "empty.spice")
    with pytest.raises(MeasureError, match="no such file"):
        noise.from_files(shares_file(tmp_path / "shares.txt", SCHEMATIC), tmp_path / "absent.spice")


def test_command_line(tmp_path):
    shares = shares_file(tmp_path / "shares.txt", SCHEMATIC)
    done = run_cli("noise", "--shares", shares, "--netlist", tmp_path / "empty.spice")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["noise_source_mv"] == pytest.approx(0.8)
    done = run_cli("noise", "--shares", tmp_path / "absent.txt", "--netlist", tmp_path / "empty.spice")
    assert done.returncode != 0 and "no such file" in done.stderr
