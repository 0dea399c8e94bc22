"""The block flow end to end on allcells (our cells when their views exist, else the kit stand-ins), and each
sign-off check on its own damaged copy of the routed block."""
import re

import klayout.db as db
import pytest

from block import lvs, merge, netlist, results, run, views
from udon_audit import eda, layers

pytestmark = pytest.mark.slow


@pytest.fixture(scope="module")
def routed():
    v = views.load()
    if v.missing:
        v = views.load(standin=True)
    r = run.Run("allcells", v, threads=2)
    r.res = r.run(signoff=True)
    return r


def test_routed_block_passes_every_check(routed):
    c = routed.res["checks"]
    assert c["pnr"]["drt_violations"] == 0 and c["pnr"]["wirelength_um"] > 0
    assert c["magic_drc"]["count"] == 0 and c["klayout_drc"]["count"] == 0
    assert c["lvs"]["final"] == "Circuits match uniquely."
    assert routed.res["pass"], routed.res


def test_spacing_below_rule_fails_both_drcs(routed, tmp_path):
    ly = db.Layout()
    ly.read(str(routed.gds))
    top = ly.cell(routed.design)
    m2 = ly.layer(*layers.MET2)
    d = lambda um: int(round(um / ly.dbu))
    top.shapes(m2).insert(db.Box(d(0.5), d(0.5), d(1.5), d(0.8)))
    top.shapes(m2).insert(db.Box(d(0.5), d(0.9), d(1.5), d(1.2)))      # 0.10 um apart, rule 0.14
    bad = tmp_path / "bad.gds"
    ly.write(str(bad))
    assert eda.magic_drc(bad, routed.design).count > 0
    assert any(e["rule"].startswith("m2") for e in eda.klayout_drc(bad, routed.design).errors)


def test_rewired_reference_fails_lvs(routed, tmp_path):
    text = (routed.out / "allcells_pwr.v").read_text()
    bad = tmp_path / "bad_pwr.v"
    bad.write_text(text.replace(".A(n1)", ".A(n2)", 1))                 # one input moved to another net
    assert bad.read_text() != text
    ref = lvs.reference(bad, routed.v.spice, tmp_path / "ref.spice")
    r = eda.netgen_lvs(routed.out / "allcells.lvs.spice", "allcells", ref, "allcells")
    assert not r.match


def test_merge_without_cell_gds_fails(routed, tmp_path):
    empty = tmp_path / "empty.gds"
    ly = db.Layout()
    ly.create_cell("nothing")
    ly.write(str(empty))
    errors = merge.merge(routed.out / "allcells.def", "allcells", [routed.v.tech_lef, *routed.v.lefs],
                         [empty], routed.v.lyt, tmp_path / "m.gds")
    assert any("has no GDS" in e for e in errors)


def test_unreachable_clock_fails_sta(routed, tmp_path):
    sdc = tmp_path / "fast.sdc"
    text = run.HERE.joinpath("allcells.sdc").read_text()
    sdc.write_text(re.sub(r"-period \S+", "-period 0.05", text))
    assert sdc.read_text() != text
    ok, f = routed.sta("tt", sdc)
    assert not ok and f["setup_slack_ns"] < 0


@pytest.fixture(scope="module")
def register_layout(tmp_path_factory):
    """nrbl32 placed and routed (no sign-off) and its LVS extraction; our views only."""
    v = views.load()
    if v.missing:
        pytest.fail("our cell views are not built: " + ", ".join(v.missing))
    r = run.Run("nrbl32", v, threads=2)
    r.run(signoff=False)
    assert r.res["checks"]["pnr"]["drt_violations"] == 0
    return eda.magic_extract(r.gds, "nrbl32", tmp_path_factory.mktemp("ext") / "nrbl32.spice", "lvs")


def test_every_cell_of_the_lef_is_in_the_routed_blocks_and_a_missing_one_is_caught(routed, register_layout, tmp_path):
    """The block stage's check on the two routed DEFs; damaged: one allcells instance left out of its DEF."""
    defs = [routed.out / "allcells.def", run.BUILD / "nrbl32" / "ours" / "nrbl32.def"]
    placed = [{"placed": results.components(f.read_text())} for f in defs]
    assert run.coverage(netlist.LEF, placed)["pass"]
    text = defs[0].read_text()
    n = int(re.search(r"^COMPONENTS (\d+) ;", text, re.M).group(1))
    cut = re.sub(r"^\s*- u\d+_dlxtp_1 udon_sc_hd__dlxtp_1 .*\n", "", text, count=1, flags=re.M)
    cut = cut.replace(f"COMPONENTS {n} ;", f"COMPONENTS {n - 1} ;")
    assert cut != text
    placed[0] = {"placed": results.components(cut)}
    assert run.coverage(netlist.LEF, placed)["missing"] == ["udon_sc_hd__dlxtp_1"]


def test_register_chain_is_found_and_a_cut_boot_net_is_caught(register_layout, tmp_path):
    from block import sim
    stages = sim.chain(register_layout)
    assert len(stages) == 32 and len({b for b, _ in stages}) == 32
    boot = stages[10][0]
    text = register_layout.read_text()
    bad = tmp_path / "cut.spice"
    # stage 10's boot net loses its driver: the previous stage's SO pin goes to a new net
    ports = {c: eda.subckt_ports(register_layout, c) for c in ("udon_sc_hd__nrbl_stage", "udon_sc_hd__nrbl_stage_mirrored")}
    lines = []
    for name, nodes, cell in sim.instances(text):
        if cell in ports and dict(zip(ports[cell], nodes)).get("SO") == boot:
            nodes = [n if p != "SO" else "cut_net" for p, n in zip(ports[cell], nodes)]
        lines.append(" ".join([name, *nodes, cell]))
    head = re.search(r"^\.subckt nrbl32\b[^\n]*(\n\+[^\n]*)*", text, re.M).group(0)
    body = re.sub(r"^\.subckt nrbl32\b.*?^\.ends", lambda m: head + "\n" + "\n".join(lines) + "\n.ends", text,
                  flags=re.M | re.S)
    bad.write_text(body)
    with pytest.raises(eda.ToolFailed, match="chains 10 stages"):
        sim.chain(bad)
