"""Sequential characterization pieces without a simulator: the searches' stimuli are well formed at both
ends of every bisection, the bisection's result is read back and fails closed, the Liberty groups."""
import pytest

from characterization import seqchar, seqcells, seqlib, seqtests, seqwave
from udon_audit.eda import ToolFailed

VDD = 1.8


def _times(run: seqwave.Run, x: int) -> dict:
    """pin -> ramp corner times at grid point x."""
    out = {}
    for pin, (_, changes) in run.sources.items():
        ts = [0.0]
        for a, b, ramp, _ in changes:
            ts += [a + b * x * seqwave.GRID - ramp / 2, a + b * x * seqwave.GRID + ramp / 2]
        out[pin] = ts
    return out


@pytest.mark.parametrize("s", seqcells.select(), ids=lambda s: s.short)
def test_every_search_has_increasing_sources_inside_the_run(s):
    xs = seqtests.searches(s, VDD)
    assert {x.tag for x in xs}.__len__() == len(xs)              # tags are unique
    for x in xs:
        lo, hi = x.bounds
        assert lo < hi and 2 ** 8 <= hi - lo <= 2 ** 14, x.tag
        for at in (lo, hi):
            for pin, ts in _times(x.run, at).items():
                assert all(t1 > t0 for t0, t1 in zip(ts, ts[1:])), (x.tag, pin, at, ts)
                assert ts[-1] < x.run.tend, (x.tag, pin, at)


def test_searches_cover_the_tables():
    s = seqcells.SEQ["dfrtp_1"]
    keys = {(x.pin, x.ttype, x.table, x.index) for x in seqtests.searches(s, VDD)}
    for t in ("setup_rising", "hold_rising"):
        for tab in ("rise_constraint", "fall_constraint"):
            assert all(("D", t, tab, (i, j)) in keys for i in range(3) for j in range(3))
    assert all(("RESET_B", t, "rise_constraint", (i, j)) in keys for t in ("recovery_rising", "removal_rising")
               for i in range(3) for j in range(3))
    assert {("CLK", "min_pulse_width", tab, (i,)) for tab in ("rise_constraint", "fall_constraint")
            for i in range(3)} <= {(p, t, tab, idx) for p, t, tab, idx in keys}


def _vals(tag, **kw):
    base = dict(ref=2e-10, hiok=1, lopass=0, kpass=0, k1pass=1, lim=2.2e-10, lo=10, hi=11, mlo=2.4e-10, mhi=2.0e-10)
    base.update(kw)
    return {f"{tag}_{k}": v for k, v in base.items()}


def test_result_interpolates_in_the_last_bracket():
    assert seqwave.result(_vals("t"), "t") == pytest.approx(10.5e-12)
    assert seqwave.result(_vals("t", mlo=seqwave.FAIL), "t") == pytest.approx(11e-12)   # no capture at lo: the passing end


def test_result_fails_closed():
    with pytest.raises(ToolFailed):
        seqwave.result(_vals("t", hiok=0), "t")
    with pytest.raises(ToolFailed):
        seqwave.result(_vals("t", lopass=1), "t")
    assert seqwave.result(_vals("t", lopass=1), "t", lo_may_pass=True) == pytest.approx(10e-12)


def test_seeded_result_is_the_bisection_result_or_says_why_not():
    assert seqwave.seeded_result(_vals("t"), "t", 0) == ("value", seqwave.result(_vals("t"), "t"))
    assert seqwave.seeded_result(_vals("t", kpass=1), "t", 0) == ("below", None)
    assert seqwave.seeded_result(_vals("t", kpass=1), "t", 10, lo_may_pass=True) == ("value", 10e-12)
    assert seqwave.seeded_result(_vals("t", k1pass=0), "t", 0) == ("unknown", None)
    assert seqwave.seeded_result({k: v for k, v in _vals("t").items() if not k.endswith(("ref", "hiok"))}, "t", 0)[0] == "value"
    with pytest.raises(ToolFailed):
        seqwave.seeded_result(_vals("t", hiok=0), "t", 0)


def test_bisection_and_seeded_text_print_what_results_read():
    x = seqtests.searches(seqcells.SEQ["dfxtp_1"], VDD)[0]
    lo, hi = x.bounds
    text = "\n".join(seqwave.bisection(x.tag, x.run, lo, hi, x.limit))
    for name in seqwave.names(x.tag):
        assert f'echo "{name} = ' in text
    assert "floor((" in text and "alter @VD[pwl]" in text and f"set x = {hi}" in text and f"set x = {lo}" in text
    text = "\n".join(seqwave.seeded(x.tag, x.run, lo + 7, hi, x.limit))
    for name in seqwave.names(x.tag, seed=True):
        assert f'echo "{name} = ' in text
    assert "repeat" not in text and all(f"set x = {v}" in text for v in (hi, lo + 7, lo + 8))
    text = "\n".join(seqwave.seeded(x.tag, x.run, lo + 7, hi, "0.36"))      # a fixed limit: no reference run
    assert seqwave.names(x.tag, True, False) == [n for n in seqwave.names(x.tag, True) if not n.endswith(("_ref", "_hiok"))]
    assert f"set x = {hi}" not in text and "set lim = 0.36" in text


def test_grid():
    assert seqwave.grid(12.4e-12, up=False) == 12 and seqwave.grid(12.4e-12, up=True) == 13
    assert seqwave.grid(-12.4e-12, up=False) == -13 and seqwave.grid(12e-12 + 1e-20, up=True) == 12


def _groups_with(x, ns):
    """A read_cells "groups" dict holding value ns at search x's table point (others 0)."""
    rows = [[0.0] * 3 for _ in range(3)] if len(x.index) == 2 else [[0.0] for _ in range(3)]
    rows[x.index[0]][x.index[1] if len(x.index) == 2 else 0] = ns
    return {(x.pin, x.related, x.ttype, x.table): ((), (), rows)}


def test_seed_is_the_bracket_holding_the_committed_value():
    s = seqcells.SEQ["dfxtp_1"]
    x = next(y for y in seqtests.searches(s, VDD) if y.ttype == "setup_rising" and y.index == (1, 2))
    lo, hi = x.bounds
    assert seqchar.seeds_from(s, VDD, _groups_with(x, 0.1234567))[x.tag] == 123
    assert seqchar.seeds_from(s, VDD, _groups_with(x, 0.124))[x.tag] == 123       # (k, k + 1]: the end k + 1
    assert x.tag not in seqchar.seeds_from(s, VDD, _groups_with(x, (hi + 5) * 1e-3))
    assert x.tag not in seqchar.seeds_from(s, VDD, {})
    p = next(y for y in seqtests.searches(s, VDD) if y.lo_may_pass)
    assert seqchar.seeds_from(s, VDD, _groups_with(p, p.bounds[0] * 1e-3))[p.tag] == p.bounds[0]


def test_a_point_is_run_whole_unless_an_exact_value_bounds_it():
    s = seqcells.SEQ["edfxtp_1"]
    xs = [y for y in seqtests.searches(s, VDD) if y.pin == "DE" and y.ttype == "setup_rising"
          and y.table == "rise_constraint" and y.index == (0, 0)]
    a, b = xs
    assert seqchar.unresolved(xs, {a.tag: ("value", 0.1), b.tag: ("below", None)}) == []
    assert seqchar.unresolved(xs, {a.tag: ("below", None), b.tag: ("below", None)}) == xs
    assert seqchar.unresolved(xs, {a.tag: ("value", 0.1), b.tag: ("unknown", None)}) == [b]
    tabs = seqchar.constraint_tables(xs, {a.tag: ("value", 0.1), b.tag: ("value", 0.2)})
    assert tabs["DE|CLK|setup_rising|rise_constraint"][0][0] == 0.2


@pytest.mark.parametrize("s", seqcells.select(), ids=lambda s: s.short)
def test_leak_states_are_reachable(s):
    st = seqchar.leak_states(s)
    assert len({(tuple(a.items()), q) for a, q in st}) == len(st)
    for a, q in st:
        assert not (s.reset and a[s.reset] == 0 and q == 1)
        assert not (s.latch and a[s.clock] == 1 and q != a["D"])


def test_state_groups():
    assert 'next_state : "D"' in seqlib.state_group(seqcells.SEQ["dfxtp_1"])
    g = seqlib.state_group(seqcells.SEQ["dfrtp_1"])
    assert 'clear : "!RESET_B"' in g and 'clocked_on : "CLK"' in g
    assert 'next_state : "(D&DE) | (IQ&!DE)"' in seqlib.state_group(seqcells.SEQ["edfxtp_1"])
    g = seqlib.state_group(seqcells.SEQ["dlxtp_1"])
    assert g.lstrip().startswith("latch (") and 'enable : "GATE"' in g and 'data_in : "D"' in g
