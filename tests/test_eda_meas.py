"""eda.parse_meas: one pass over an ngspice log, fail closed on a missing or failed measure."""
import pytest

from udon_audit import eda

LOG = """Circuit: x
dra0s0l0            =  1.234000e-10 targ=  2.0e-10 trig=  7.7e-11
lk0 = -3.5e-12
tra0s0l0            =  failed
DRA0S0L1 = 5e-11
dra0s0l0 = 9.9
"""


def test_values_first_occurrence_any_case():
    v = eda.parse_meas(LOG, ["dra0s0l0", "lk0", "dra0s0l1"])
    assert v == {"dra0s0l0": 1.234e-10, "lk0": -3.5e-12, "dra0s0l1": 5e-11}


@pytest.mark.parametrize("name", ["tra0s0l0", "missing", "dra0s0"])
def test_failed_or_missing_measure_raises(name):
    with pytest.raises(eda.ToolFailed, match=name):
        eda.parse_meas(LOG, [name])


def test_a_measure_reported_failed_on_a_later_line_raises():
    with pytest.raises(eda.ToolFailed):
        eda.parse_meas(LOG + "lk0 measurement failed\n", ["lk0"])
