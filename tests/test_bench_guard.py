import subprocess

import pytest

# The benches copy every probed level into a vector before testing it. A net
# that the extracted netlist lacks must then stop the run with an error, where
# a bare v() inside an if would only warn and leave the test false.
DECK = """bench guard
.subckt stage in out
r1 in inner 1k
r2 inner out 1k
.ends stage
vin in 0 1
xdut in out stage
rload out 0 2k
.control
op
let level = v({net})
if level < 0.1
  echo "guard tripped"
end
print level
.endc
.end
"""


def run(tmp_path, net):
    deck = tmp_path / "guard.sp"
    deck.write_text(DECK.format(net=net))
    return subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60)


def test_present_net_gives_its_level(tmp_path):
    result = run(tmp_path, "xdut.inner")
    text = result.stdout + result.stderr
    assert "Error" not in text
    assert "level = 7.5" in text


@pytest.mark.parametrize("net", ["xdut.missing", "xdut_inner"])
def test_missing_net_is_an_error(tmp_path, net):
    result = run(tmp_path, net)
    text = result.stdout + result.stderr
    assert "Error" in text
    assert "guard tripped" not in text
