"""conb_1 DC test on its extracted netlist at tt and ss (1 uA load, 20 mV limit); a copy whose
HI pull-up is diode-connected (gate on HI instead of the held-low node) fails it."""
import re

import pytest

from characterization import tie

pytestmark = pytest.mark.slow


@pytest.fixture(scope="module")
def net():
    return tie.extracted()


def test_dc_levels_at_tt_and_ss(net):
    res = tie.measure(("tt", "ss"), net)
    assert tie.failures(res, net) == []
    assert all(0 <= r["dhi"] < tie.MAX_DROP_MV and 0 <= r["dlo"] < tie.MAX_DROP_MV for r in res.values())


def test_diode_connected_pull_up_fails(net, tmp_path):
    text = net.read_text()
    # the pfet with HI on a terminal: its gate goes to HI (a diode, HI sits a threshold below VPWR)
    pfets = re.finditer(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__pfet\S*", text, re.M)
    m = next((m for m in pfets if "HI" in (m.group(2).split(".")[0], m.group(4).split(".")[0])), None)
    assert m, "no pfet on HI"
    hi = m.group(2) if m.group(2).startswith("HI") else m.group(4)
    line = m.group(0)
    bad = tmp_path / "conb_diode.spice"
    bad.write_text(text.replace(line, line.replace(f" {m.group(3)} ", f" {hi} ", 1)))
    res = tie.measure(("tt", "ss"), bad)
    fails = tie.failures(res, bad)
    assert [f.split(":")[0] for f in fails] == ["tt", "ss"]
    assert all(r["dhi"] > 100 for r in res.values())
