"""The conditions the benches and flows actually run under, read from the files and decks they use, held to
the values the README and the reports state (issue 27): the NRBL acceptance load, the corners (model,
temperature, supply) wherever a corner is run, the gcd sign-off clock, the RC and derates of every STA
corner, the Liberty index and operating conditions. Each stated value sits in a table with its source;
the source text is checked to still say it. No tool runs."""
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from characterization.corners import CORNERS, corner

ROOT = Path(__file__).resolve().parent.parent
# the README with its figure spans (flow.figures) reduced to their values, as a reader sees it
README = re.sub(r"<!--/?fig[^>]*-->", "", (ROOT / "README.md").read_text())
CHAR_README = (ROOT / "characterization" / "README.md").read_text()
NRBL_REPORT = (ROOT / "reports" / "nrbl.md").read_text()

# corner -> (model section, temperature C, supply V)
STATED_CORNERS = {"tt_025C_1v80": ("tt", 25.0, 1.80), "ss_100C_1v60": ("ss", 100.0, 1.60),
                  "ff_n40C_1v95": ("ff", -40.0, 1.95), "ss_n40C_1v60": ("ss", -40.0, 1.60)}
# where each piece is stated (a phrase that must stay in that text)
SOURCES = [
    (README, "tt (25 C, 1.80 V) and ss (100 C, 1.60 V)"),
    (README, "(tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95,\n  ss_n40C_1v60)"),
    (CHAR_README, "| ff_n40C_1v95 | ff | -40 C | 1.95 V |"),
    (NRBL_REPORT, "every output loaded by 128 minimum\nnfet_01v8 gates (W 0.42, L 0.15)"),
    (README, "its constraint at a stated 10 ns clock"),
    (README, "setup and hold met at all four corners at 10 ns"),
    (README, "ORFS repairs setup at\nss_n40C_1v60 and hold at ff_n40C_1v95"),
    (README, "OpenSTA with ORFS's SPEF at tt, ss_100C_1v60, ss_n40C_1v60 and\nff_n40C_1v95"),
    (README, "one SPEF for all four corners, extracted with the\nsky130hd rules' one RC set, no derate"),
    (README, "diode leakage and clamp (at 1.80 V on the tt and ss models)"),
    (README, "NLDM 7x7 delay/transition/internal power"),
    (CHAR_README, "slews = the kit's index_1, 0.01-1.5 ns; loads\n  0.0005 pF to 0.13 pF x drive, geometric"),
    (README, "walks at tt, ss, ff; oxides within rating at tt and ss"),
    (README, "STA tt/ss, token walk on the routed register at tt and ss"),
    (README, "at 2 us periods"),
    (README, "against the RTL on 28 input pairs"),
    (README, "the nwell lower edge (hd 1.305, hs 1.66)"),
    (README, "`unithd` 0.46 x 2.72"),
    (README, "the tap distance from `tapcell.tcl`"),
]


@pytest.mark.parametrize("text, phrase", SOURCES, ids=[p[:40] for _, p in SOURCES])
def test_the_sources_still_state_these_values(text, phrase):
    assert phrase in text


def test_corners_are_the_stated_ones_and_their_names_say_so():
    assert {n: (c.model, c.temp, c.vdd) for n, c in CORNERS.items()} == STATED_CORNERS
    table = re.findall(r"^\| (\w+_\w+) \| (\w+) \| (-?\d+) C \| ([0-9.]+) V", CHAR_README, re.M)
    assert {n: (m, float(t), float(v)) for n, m, t, v in table} == STATED_CORNERS
    for n, (model, temp, vdd) in STATED_CORNERS.items():      # tt_025C_1v80: model, temperature, supply
        m = re.fullmatch(r"([a-z]+)_(n?)(\d+)C_(\d)v(\d\d)", n)
        assert (m[1], (-1 if m[2] else 1) * float(m[3]), float(f"{m[4]}.{m[5]}")) == (model, temp, vdd)
    assert {a: corner(a).name for a in ("tt", "ss", "ff")} == \
        {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60", "ff": "ff_n40C_1v95"}


def test_the_gate_tests_limits_are_the_stated_ones():
    """The limits tests/test_gate_limits.py places its cases at, read back from where they are stated."""
    import test_gate_limits as G
    sheet = lambda cell: (ROOT / "cells" / "datasheets" / f"udon_sc_hd__{cell}.md").read_text()
    num = lambda pattern, text: float(re.search(pattern, text)[1])
    assert num(r"independent plain deck \([^)]*\) within (\d+) %", README) / 100 == G.RESIM_TOL
    liberty_row = re.search(r"^\| liberty \|.*$", README, re.M)[0]
    assert num(r"numbers within ([0-9.]+) %", liberty_row) / 100 == G.LIB_REL
    assert num(r"a number within ([0-9.e-]+) of its unit", liberty_row) == G.LIB_FLOOR
    assert num(r"an energy within ([0-9.e-]+) pJ", liberty_row) == G.LIB_ENERGY_FLOOR
    assert num(r"output reaches ([0-9.]+) x Vclk in phase k", NRBL_REPORT) == G.NRBL_OWN
    assert "every other\noutput stays below Vclk / 2" in NRBL_REPORT and G.NRBL_OTHER == 0.5
    assert num(r"against the ([0-9.]+) V rating of\s+nfet_01v8 and nfet_01v8_lvt", README) == G.OXIDE_V
    assert num(r"if a precharge node rises above ([0-9.]+) V", README) == G.OXIDE_V
    assert num(r"\*\*Threshold (\d+)\*\*", README) == G.YIELD
    from characterization import seqsim
    assert num(r"level within (\d+) % of a rail", seqsim.__doc__.replace("\n", " ")) / 100 == G.LEVEL
    assert num(r"errors within (\d+) um of a shared edge", README) == G.WINDOW_UM
    assert num(r"Limit: within (\d+) mV of its rail at tt and ss", sheet("conb_1")) == G.TIE_MV
    gaps = re.findall(r"^\| (tt|ss|ff) \|.*\| (\d+) \|$", sheet("clkgen2ph_1"), re.M)
    assert {c: float(g) for c, g in gaps} == G.GAP_PS
    seq_lib = (ROOT / "cells" / "views" / "lib" / "udon_sc_hd_seq__tt_025C_1v80.lib").read_text()
    assert set(re.findall(r"violation_delay_degrade_pct : ([0-9.]+);", seq_lib)) == {f"{100 * G.PUSH_OUT:.9f}"}


def _deck_conditions(text):
    """(model section, .temp, every DC supply source's value) of an ngspice deck."""
    lib = re.findall(r'^\.lib "[^"]+" (\w+)$', text, re.M)
    temp = re.findall(r"^\.temp (\S+)$", text, re.M)
    supplies = re.findall(r"^V(?:dd|DD|supply|PWR)\w* (?:vd\w*|vpwr) 0 ([0-9.]+)$", text, re.M)
    return lib, [float(t) for t in temp], sorted({float(v) for v in supplies})


def _cdl(cell):
    return ROOT / "cells" / "cdl" / f"udon_sc_hd__{cell}.cdl"


def _sim_stage_decks(name):
    """The decks of the CI sim stage's benches at one corner, built from the hand-written netlists."""
    from characterization import clkgen, functional, seqsim, tie
    from characterization.cellset import select
    from characterization.seqcells import select as seq_select
    c = corner(name)
    return {"functional": functional.deck([(select(["nand2_1"])[0], _cdl("nand2_1"))], c)[0],
            "clkgen": clkgen.deck(name, {clkgen.GEN: _cdl("clkgen2ph_1"), clkgen.BUF: _cdl("clkbuf_16")}),
            "tie": tie.deck(name, _cdl("conb_1")),
            "seqsim": seqsim.deck([(s, _cdl(s.short)) for s in seq_select(["dfxtp_1"])], c)[0]}


@pytest.mark.parametrize("name", ["tt", "ss"])
def test_sim_stage_benches_run_each_corner_at_its_temperature_and_supply(name):
    model, temp, vdd = STATED_CORNERS[corner(name).name]
    for bench, text in _sim_stage_decks(name).items():
        assert _deck_conditions(text) == ([model], [temp], [vdd]), bench


def test_ci_sim_stage_runs_tt_and_ss():
    """README, CI: the sim stage at tt and ss: clkgen and tie are given the corners, the others run their
    default, which is tt and ss."""
    from characterization import functional, physical, seqsim
    from flow import ci
    sim = "\n".join(" ".join(c) + " " for c in next(cmd for name, cmd, _ in ci.STAGES if name == "sim"))
    assert "characterization.clkgen --corners tt ss " in sim and "characterization.tie --corners tt ss " in sim
    for mod in (functional, physical, seqsim):
        assert f"{mod.__name__} --corners" not in sim and f"{mod.__name__} " in sim
        assert re.search(r'add_argument\("--corners"[^\n]*default=("tt,ss"|\["tt", "ss"\])',
                         Path(mod.__file__).read_text()), mod.__name__


def test_physical_cells_are_tested_at_1v80_on_both_model_corners(monkeypatch):
    """characterization/physical.py and the README's sim row: the tt and ss models at 1.80 V (not the ss
    corner's 1.60 V), each model at its corner's temperature."""
    from characterization import physical
    points = []
    monkeypatch.setattr(physical, "run", lambda nets, pts: points.extend(pts) or [{} for _ in pts])
    physical.test(("tt", "ss"), nets={"x": None})
    assert points == [("tt", 25.0, 1.80), ("ss", 100.0, 1.80)]
    assert "(at tt and ss model corners, 1.80 V)" in physical.__doc__


def test_nrbl_acceptance_load_is_128_minimum_nfet_gates_on_every_output(monkeypatch):
    """The deck the acceptance opens (search.open_corner, as run.accept_corner does): each of the 32 outputs
    carries one nfet_01v8 W 0.42 L 0.15 with m 128, gate on the output, the rest on ground."""
    from characterization.nrbl import register, search
    decks = []
    monkeypatch.setattr(search, "Session", lambda text: decks.append(text) or SimpleNamespace())
    search.open_corner(register.schematic_netlists(), corner("tt"), register.STAGES)
    loads = re.findall(r"^X\S+ (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__\S+) w=(\S+) l=(\S+) m=(\d+)$", decks[0], re.M)
    assert sorted(ld[1] for ld in loads) == sorted(f"o{k}" for k in range(1, register.STAGES + 1))
    assert {(d, s, b, model, float(w), float(ln), int(m)) for d, g, s, b, model, w, ln, m in loads} == \
        {("0", "0", "0", "sky130_fd_pr__nfet_01v8", 0.42, 0.15, 128)}


@pytest.mark.parametrize("name", ["tt", "ss", "ff", "ss_n40C_1v60"])
def test_nrbl_acceptance_runs_each_corner_at_its_temperature_and_supply(monkeypatch, tmp_path, name):
    from characterization.nrbl import register, run, search
    model, temp, vdd = STATED_CORNERS[corner(name).name]
    decks = []
    monkeypatch.setattr(search, "Session", lambda text: decks.append(text) or SimpleNamespace())
    search.open_corner(register.schematic_netlists(), corner(name), register.STAGES)
    nom = run.nominal(name)
    assert re.findall(r'^\.lib "[^"]+" (\w+)$', decks[0], re.M) == [model]
    assert re.findall(r"^VPWR vpwr 0 (\S+)$", decks[0], re.M) == [f"{vdd:g}"]
    assert (nom.vclk, nom.temp) == (vdd, temp)
    assert f"option temp={temp:g}" in register.run_commands(nom, 2, tmp_path / "d.txt").splitlines()


def test_nrbl_acceptance_corners_and_oxide_corners():
    from characterization.nrbl import run
    default = re.search(r'"--corners", nargs="\+", default=(\[[^]]*\])', Path(run.__file__).read_text())[1]
    assert eval(default) == ["tt", "ss", "ff", "ss_n40C_1v60"]
    assert {"tt", "ss"} <= set(run.STRESS_CORNERS) and "ff" not in run.STRESS_CORNERS


@pytest.mark.parametrize("name", ["tt", "ss"])
def test_routed_register_walk_at_its_corner_and_2_us(name):
    from block import sim
    model, temp, vdd = STATED_CORNERS[corner(name).name]
    text = sim.deck(Path("x.spice"), ["VDD", "VSS", "clk"], Path("d.txt"), corner=name)
    assert _deck_conditions(text) == ([model], [temp], [vdd])
    assert re.search(rf"^VCLK clk 0 pulse\(0 {vdd} 1e-06 \S+ \S+ \S+ 2e-06\)$", text, re.M)
    assert sim.CORNERS == ("tt", "ss") and sim.PERIOD == 2e-6


# ---------------------------------------------------------------- the gcd sign-off: clock, corners, RC, derates
def _sdc_period(path):
    text = path.read_text()
    period = float(re.search(r"^set clk_period ([0-9.]+)$", text, re.M)[1])
    assert re.search(r"^create_clock -name \S+ -period \$clk_period", text, re.M), path
    return period


@pytest.mark.parametrize("design", ["gcd", "gcdstep"])
def test_signoff_clock_is_10_ns_in_the_sdc_the_flow_reads(design):
    from block import realblock_gls
    cfg = (ROOT / "block" / design / "config.mk").read_text()
    assert re.search(r"^export SDC_FILE = \$\(abspath \$\(dir \$\(DESIGN_CONFIG\)\)\)/constraint\.sdc$", cfg, re.M)
    assert _sdc_period(ROOT / "block" / design / "constraint.sdc") == 10.0
    assert realblock_gls.period_ns(design) == 10.0


def test_gls_runs_the_stated_28_pairs():
    from block import realblock_gls
    assert len(realblock_gls.PAIRS) == 28 and len(set(realblock_gls.PAIRS)) == 28


def test_platform_facts_the_check_judges_by(platform):
    """udon-audit check's wells and grid limits come from the platform: tap distance (tapcell.tcl), nwell
    lower edge (measured on the tap cell), site; and our ORFS platform takes sky130hd's tapcell.tcl."""
    tcl = (Path(platform.dir) / "tapcell.tcl").read_text()
    assert re.search(r"-distance 14\b", tcl) and platform.tap_distance == 14.0
    assert platform.nwell_y == pytest.approx(1.305) and platform.row_height == pytest.approx(2.72)
    ours = (ROOT / "platform" / "udon_sc_hd" / "tapcell.tcl").read_text()
    assert "source $::env(FLOW_HOME)/platforms/sky130hd/tapcell.tcl" in ours


def test_orfs_and_signoff_corners():
    from block import realblock
    assert realblock.CORNERS == ("tt_025C_1v80", "ss_100C_1v60", "ss_n40C_1v60", "ff_n40C_1v95")
    cfg = (ROOT / "platform" / "udon_sc_hd" / "config.mk").read_text()
    libs = dict(re.findall(r"^export (\w*LIB_FILES) = \$\(call udon_libs,(\w+)\)", cfg, re.M))
    assert libs == {"LIB_FILES": "tt_025C_1v80", "SLOW_LIB_FILES": "ss_n40C_1v60", "FAST_LIB_FILES": "ff_n40C_1v95"}
    mk = (ROOT / "block" / "realblock_corners.mk").read_text()
    assert re.search(r"^export CORNERS = slow fast$", mk, re.M)
    kit = dict(re.findall(r"^  export (\w+_LIB_FILES) = \$\(KIT_LIB\)/sky130_fd_sc_hd__(\w+)\.lib$", mk, re.M))
    assert kit == {"SLOW_LIB_FILES": "ss_n40C_1v60", "FAST_LIB_FILES": "ff_n40C_1v95"}


def test_one_typical_rc_and_no_derate_at_every_sta_corner(monkeypatch, tmp_path):
    """Every STA corner reads the same SPEF (ORFS's, one extraction with the sky130hd rules; block: OpenROAD's
    with rcx_patterns.rules); the RC set is sky130hd's one setRC.tcl; nothing derates."""
    from block import realblock, run
    envs = []
    log = "Found 0 unannotated drivers.\nWNS 1.000\nWHS 1.000\ntns max 0.000\nTotal 1 1 1 1e-3 100.0%\nSTA_DONE\n"
    for mod in (run, realblock):
        monkeypatch.setattr(mod, "_sh", lambda cmd, cwd, env=None, **k: envs.append(env) or (0, log))
        monkeypatch.setattr(mod.kit, "require_tool", lambda name: name)
    rb = realblock.Run("gcd", "udon_sc_hd", 1)
    rb.out = tmp_path
    for c in realblock.CORNERS:
        rb.sta(c)
    blk = object.__new__(run.Run)
    blk.design, blk.out, blk.v = "nrbl32", tmp_path, SimpleNamespace(libs={"tt": [], "ss": []})
    for c in ("tt", "ss"):
        blk.sta(c)
    assert len({e["SPEF"] for e in envs[:4]}) == 1 and envs[0]["SPEF"].endswith("6_final.spef")
    assert envs[4]["SPEF"] == envs[5]["SPEF"] == str(tmp_path / "nrbl32.spef")
    set_rc = (ROOT / "platform" / "udon_sc_hd" / "setRC.tcl").read_text()
    assert [ln for ln in set_rc.splitlines() if ln and not ln.startswith("#")] == \
        ["source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl"]
    assert re.findall(r"^export RCX_RULES = (.*)$", (ROOT / "platform" / "udon_sc_hd" / "config.mk").read_text(), re.M) \
        == ["$(KIT_PLATFORM)/rcx_patterns.rules"]
    assert "extract_parasitics -ext_model_file $P/rcx_patterns.rules" in (ROOT / "block" / "flow.tcl").read_text()
    for f in [*ROOT.glob("block/**/*.sdc"), *ROOT.glob("block/*.tcl"), *ROOT.glob("platform/udon_sc_hd/*")]:
        assert "derate" not in f.read_text(), f


# ---------------------------------------------------------------- the Liberty files: operating conditions, index
@pytest.mark.parametrize("f", sorted((ROOT / "cells" / "views" / "lib").glob("*.lib")), ids=lambda f: f.name)
def test_liberty_operating_conditions_are_its_corner(f):
    _, temp, vdd = STATED_CORNERS[f.stem.split("__")[1]]
    head = f.read_text()[:6000]
    num = lambda key: [float(x) for x in re.findall(rf"^\s*{key} : ([-0-9.]+);", head, re.M)]
    assert num("nom_temperature") == num("temperature") == [temp] and num("nom_voltage") == num("voltage") == [vdd]
    assert re.findall(r'voltage_map\("VPWR", ([0-9.]+)\)', head) == [f"{vdd:.10f}"]


def test_core_liberty_tables_are_7x7_on_the_stated_index():
    """Every NLDM table of the core family: index_1 the kit's slews, 0.01 to 1.5 ns; index_2 seven loads from
    0.0005 pF to 0.13 pF x drive, geometric; the bench (nldm.loads_pf) makes the same loads."""
    from characterization import libformat, nldm
    from characterization.cellset import our_cells
    cells = {c.name: c for c in our_cells().values()}
    kit_slews = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)   # sky130_fd_sc_hd del_1_7_7
    assert nldm.SLEWS_NS == kit_slews
    for name in CORNERS:
        for cell, data in libformat.read_cells(ROOT / "cells" / "views" / "lib" / f"udon_sc_hd__{name}.lib").items():
            top = 0.13 * cells[cell].drive
            assert nldm.loads_pf(cells[cell]) == pytest.approx(next(iter(data["arcs"].values()))["cell_rise"][1])
            for key, (i1, i2, rows) in data["groups"].items():
                assert tuple(i1) == kit_slews and len(i2) == 7 and [len(r) for r in rows] == [7] * 7, (cell, key)
                assert i2[0] == pytest.approx(0.0005) and i2[-1] == pytest.approx(top, rel=1e-4), (cell, key)
                assert all(b / a == pytest.approx((top / 0.0005) ** (1 / 6), rel=1e-3) for a, b in zip(i2, i2[1:]))


def test_kit_index_1_is_the_one_stated():
    """The kit's 7-point input-transition index (its tables' index_1 in the first cells of its tt Liberty)."""
    from characterization import nldm
    from udon_audit import kit
    with open(kit.sc_hd() / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib") as fh:
        head = fh.read(300_000)
    seven = {tuple(float(x) for x in s.split(",")) for s in re.findall(r'^\s*index_1\("([^"]+)"\)', head, re.M)}
    kit_slews = [s for s in seven if len(s) == 7 and s[0] != 1]
    assert kit_slews and all(s == pytest.approx(nldm.SLEWS_NS, rel=1e-5) for s in kit_slews)
