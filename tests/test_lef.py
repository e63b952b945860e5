import sys

import klayout.db as db
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tools"))
import lef  # noqa: E402

PORTS = "in out vref code0 code1 code2 init ibp ibn ibl vdd vss"


def block(tmp_path, skip=(), off_metal=()):
    """A 20 by 10 um block from x = 1 um: a met2 stub per signal port, met1 rails, and an inner net."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("iso_baseline")
    met1, met2 = layout.layer(68, 20), layout.layer(69, 20)
    cell.shapes(layout.layer(67, 20)).insert(db.Box(2000, 2000, 20000, 3000))
    cell.shapes(met1).insert(db.Box(1000, 0, 21000, 500))
    cell.shapes(met1).insert(db.Box(1000, 9500, 21000, 10000))
    cell.shapes(met1).insert(db.Box(3000, 5000, 19000, 5300))
    labels = {"vss": (met1, 68, 2000, 250), "vdd": (met1, 68, 2000, 9750), "dif": (met1, 68, 4000, 5150)}
    for index, port in enumerate(PORTS.split()[:10]):
        x = 2000 + index * 1500
        cell.shapes(met2).insert(db.Box(x, 7000, x + 300, 10000))
        labels[port] = (met2, 69, x + 150, 9850)
    for port, (_, number, x, y) in labels.items():
        if port in skip:
            continue
        y = 6000 if port in off_metal else y
        cell.shapes(layout.layer(number, 5)).insert(db.Text(port, x, y))
    gds = tmp_path / "iso_baseline.gds"
    layout.write(str(gds))
    schematic = tmp_path / "iso_baseline.spice"
    schematic.write_text(f".subckt iso_baseline {PORTS}\n.ends\n")
    return gds, schematic


def test_abstract_of_a_small_block(tmp_path):
    gds, schematic = block(tmp_path)
    text = lef.lef_text(*lef.abstract(gds, schematic))
    assert "  ORIGIN -1.000 0.000 ;" in text
    assert "  SIZE 20.000 BY 10.000 ;" in text
    assert text.count("  PIN ") == 12
    assert "PIN dif" not in text
    assert "  PIN out\n    DIRECTION OUTPUT ;\n    USE ANALOG ;" in text
    assert "  PIN vss\n    DIRECTION INOUT ;\n    USE GROUND ;" in text
    assert "RECT 2.000 7.000 2.300 10.000 ;" in text
    assert "RECT 1.000 0.000 21.000 0.500 ;" in text
    obs = text.split("  OBS\n")[1]
    assert "LAYER li1 ;" in obs and "LAYER met1 ;" in obs
    assert "RECT 3.000 5.000 19.000 5.300 ;" in obs
    assert "LAYER met2" not in obs


@pytest.mark.parametrize("skip, off_metal, message", [
    (("ibl",), (), "port ibl has no label"),
    ((), ("init",), "lies on no met2"),
])
def test_broken_labels_fail(tmp_path, skip, off_metal, message):
    gds, schematic = block(tmp_path, skip, off_metal)
    with pytest.raises(lef.AbstractError, match=message):
        lef.abstract(gds, schematic)


def test_schematic_with_other_ports_fails(tmp_path):
    gds, schematic = block(tmp_path)
    schematic.write_text(".subckt iso_baseline in out vdd vss\n.ends\n")
    with pytest.raises(lef.AbstractError, match="ports of iso_baseline"):
        lef.abstract(gds, schematic)
