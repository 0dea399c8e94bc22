"""Each gate test (test_gate_limits.py) and each condition test (test_stated_conditions.py) fails on a copy of
the project with that limit or condition changed (issue 27): the copy is made here, one edit in one file, and
the named test runs on it in a fresh process and must fail."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
G, C = "tests/test_gate_limits.py::", "tests/test_stated_conditions.py::"

# file, text, damaged text, the test that must fail
DAMAGES = [
    ("characterization/resim.py", "TOL = 0.10", "TOL = 0.20", G + "test_resim_tolerance_on_each_table_both_ways"),
    ("characterization/resim.py", "TOL = 0.10", "TOL = 0.09", G + "test_resim_tolerance_on_each_table_both_ways"),
    ("characterization/resim.py", "abs(sim[t] - lib) / abs(lib)", "abs(sim[t] - lib) / abs(sim[t])",
     G + "test_resim_tolerance_on_each_table_both_ways"),
    ("characterization/nrbl/resim_nrbl.py", "TOL = 0.10", "TOL = 0.20", G + "test_nrbl_resim_tolerance"),
    ("characterization/seqresim.py", "TOL = 0.10", "TOL = 0.20", "tests/test_seqresim.py::test_value_within_ten_percent_both_ways"),
    ("characterization/seqresim.py", "PUSH_OUT = 0.10", "PUSH_OUT = 0.20", "tests/test_seqresim.py::test_capture_passes_within_the_push_out"),
    ("characterization/seqresim.py", "GLITCH = 0.2", "GLITCH = 0.3", "tests/test_seqresim.py::test_keep_passes_within_the_glitch_limit"),
    ("characterization/seqresim.py", "FLOOR_NS = 0.005", "FLOOR_NS = 0.010", "tests/test_seqresim.py::test_bracket_half_width_is_ten_percent_with_a_5_ps_floor"),
    ("characterization/seqwave.py", "PUSH_OUT = 0.10", "PUSH_OUT = 0.20",
     G + "test_seq_bisection_boundary_is_the_push_out_or_the_given_limit"),
    ("characterization/libformat.py", "REL = 1e-3 ", "REL = 2e-3 ", G + "test_liberty_compare_at_a_tenth_of_a_percent"),
    ("characterization/libformat.py", "FLOOR = 1e-6 ", "FLOOR = 2e-6 ", G + "test_liberty_compare_at_a_tenth_of_a_percent"),
    ("characterization/libformat.py", "ENERGY_FLOOR = 1e-4 ", "ENERGY_FLOOR = 2e-4 ",
     G + "test_liberty_compare_at_a_tenth_of_a_percent"),
    ("characterization/nrbl/judge.py", "FRACTION = 0.90", "FRACTION = 0.80", G + "test_nrbl_own_output_must_reach_the_fraction"),
    ("characterization/nrbl/judge.py", "if not p < vc / 2:\n                    bad.append(f\"phase",
     "if not p < 0.6 * vc:\n                    bad.append(f\"phase", G + "test_nrbl_other_output_in_a_stage_phase"),
    ("characterization/nrbl/judge.py", "if not p < vc / 2:\n            bad.append(f\"o{j} fires again",
     "if not p < 0.6 * vc:\n            bad.append(f\"o{j} fires again", G + "test_nrbl_refire_after_its_turn"),
    ("characterization/nrbl/stress.py", '"sky130_fd_pr__nfet_01v8": 1.95', '"sky130_fd_pr__nfet_01v8": 2.05',
     G + "test_oxide_rating_of_each_model_both_polarities"),
    ("characterization/nrbl/stress.py", '"sky130_fd_pr__nfet_01v8_lvt": 1.95', '"sky130_fd_pr__nfet_01v8_lvt": 2.05',
     G + "test_oxide_rating_of_each_model_both_polarities"),
    ("characterization/nrbl/stress.py", '"sky130_fd_pr__nfet_01v8": 1.95', '"sky130_fd_pr__nfet_01v8": 2.05',
     G + "test_block_precharge_nodes_against_the_rating"),
    ("characterization/nrbl/run.py", 'STRESS_CORNERS = ("tt", "ss", ', 'STRESS_CORNERS = ("tt", ',
     G + "test_nrbl_acceptance_enforces_the_oxides_at_tt_and_ss"),
    ("block/sim.py", "WALK_VTH = 0.5", "WALK_VTH = 0.4", G + "test_block_walk_counts_an_output_high_above_half_the_supply"),
    ("characterization/clkgen.py", '"ss": 250.0', '"ss": 200.0', G + "test_clkgen_gap_at_its_minimum_per_corner"),
    ("characterization/tie.py", "MAX_DROP_MV = 20.0", "MAX_DROP_MV = 25.0", G + "test_tie_dc_drop_limit"),
    ("characterization/physical.py", 'r[f"cap_{t}"] < r[f"cap_kit_{t}"]', 'r[f"cap_{t}"] < 0.95 * r[f"cap_kit_{t}"]',
     G + "test_decap_at_least_the_kits_capacitance"),
    ("characterization/physical.py", "LEAK_LIMIT_PA = 10.0", "LEAK_LIMIT_PA = 12.0", G + "test_diode_leakage_limits"),
    ("characterization/physical.py", "LEAK_KIT_RATIO = 1.10", "LEAK_KIT_RATIO = 1.20", G + "test_diode_leakage_limits"),
    ("characterization/physical.py", "CLAMP_LIMIT_V = 0.9", "CLAMP_LIMIT_V = 1.0", G + "test_diode_clamp_limit"),
    ("characterization/seqsim.py", "v > 0.8 * vdd", "v > 0.7 * vdd", G + "test_sequence_check_levels_within_20_percent_of_a_rail"),
    ("characterization/seqsim.py", "STATIC_A = 1e-6", "STATIC_A = 2e-6", G + "test_sequence_check_static_current"),
    ("characterization/functional.py", "v < 0.2 * vdd", "v < 0.3 * vdd", G + "test_logic_check_levels_within_20_percent_of_a_rail"),
    ("characterization/seqtests.py", "GLITCH = 0.2", "GLITCH = 0.3",
     G + "test_seq_characterization_fails_when_q_moves_past_the_glitch_limit"),
    ("characterization/seqtests.py", "GLITCH = 0.2", "GLITCH = 0.3",
     G + "test_keep_searches_are_judged_at_the_glitch_limit_and_captures_at_the_push_out"),
    ("udon_audit/yield_report.py", "DEFAULT_THRESHOLD = 80.0", "DEFAULT_THRESHOLD = 79.9", G + "test_yield_score_threshold"),
    ("block/results.py", "SLACK_MIN_NS = 0.0", "SLACK_MIN_NS = -0.05", G + "test_sta_slack_at_zero"),
    ("block/realblock.py", "return rc == 0 and results.sta_met(f), f", "return rc == 0 and f['hold_slack_ns'] >= 0, f",
     G + "test_sta_slack_at_zero"),
    ("flow/unmet.py", '"<=": operator.le', '"<=": operator.lt', G + "test_unmet_goal_comparison"),
    ("udon_audit/checks/wells.py", "if far > tap_distance:", "if far > tap_distance + 100:",
     G + "test_diff_at_the_tap_distance_from_either_side"),
    ("udon_audit/checks/abutment.py", "WINDOW_UM = 1.0", "WINDOW_UM = 1.2", G + "test_abutment_error_within_1_um_of_a_shared_edge"),
    ("udon_audit/checks/abutment.py", "WINDOW_UM = 1.0", "WINDOW_UM = 0.9", G + "test_abutment_error_within_1_um_of_a_shared_edge"),
    ("udon_audit/checks/grid.py", "EPS = 1e-6", "EPS = 2e-3", G + "test_grid_size_and_origin_off_by_one_nanometre"),
    ("udon_audit/checks/grid.py", "_has_crossing(ctx, p, tracks, db)", "_has_crossing(ctx, p.sized(2), tracks, db)",
     G + "test_pin_on_a_track_crossing_by_one_nanometre"),
    ("block/run.py", 'return f["drt_violations"] == 0, f', 'return f["drt_violations"] <= 1, f',
     G + "test_block_route_passes_only_with_zero_drc_violations"),
    ("block/realblock_gls.py", "LIMIT = 70000", "LIMIT = 80000", G + "test_gls_needs_every_pair_right_within_the_cycle_limit"),
    ("block/realblock_gls.py", "ok = len(got) == len(ref) == len(PAIRS) and", "ok = len(got) <= len(ref) and",
     G + "test_gls_needs_every_pair_right_within_the_cycle_limit"),
    ("udon_audit/checks/lef_gds.py", "max(1e-4, 1e-3 * gds)", "max(1e-4, 2e-3 * gds)",
     G + "test_lef_antenna_areas_equal_the_gds_within_a_tenth_of_a_percent"),
    ("characterization/tie.py", 'if short(c) in ("tt", "ss") and', 'if short(c) in ("tt",) and', G + "test_tie_dc_drop_limit"),
    ("characterization/nrbl/run.py", 'and d.get("one_token", {}).get("walk_fails", True))', ")",
     G + "test_nrbl_corner_needs_walk_stated_figures_and_the_one_token_limit"),
    # stated conditions
    ("characterization/nrbl/register.py", "w=0.42 l=0.15 m=128", "w=0.42 l=0.15 m=64",
     C + "test_nrbl_acceptance_load_is_128_minimum_nfet_gates_on_every_output"),
    ("characterization/corners.py", 'Corner("ss_100C_1v60", "ss", 100.0, 1.60)', 'Corner("ss_100C_1v60", "ss", 25.0, 1.60)',
     C + "test_corners_are_the_stated_ones_and_their_names_say_so"),
    ("characterization/bench.py", 'f".temp {c.temp:g}', 'f".temp {25:g}', C + "test_sim_stage_benches_run_each_corner_at_its_temperature_and_supply"),
    ("characterization/nrbl/run.py", "Timing(vclk=c.vdd,", "Timing(vclk=1.8,",
     C + "test_nrbl_acceptance_runs_each_corner_at_its_temperature_and_supply"),
    ("block/sim.py", 'f".temp {c.temp:g}"', 'f".temp 25"', C + "test_routed_register_walk_at_its_corner_and_2_us"),
    ("block/realblock_gls.py", "for _ in range(16)]", "for _ in range(15)]", C + "test_gls_runs_the_stated_28_pairs"),
    ("block/gcd/constraint.sdc", "set clk_period 10.0", "set clk_period 12.0", C + "test_signoff_clock_is_10_ns_in_the_sdc_the_flow_reads"),
    ("platform/udon_sc_hd/config.mk", "udon_libs,ss_n40C_1v60)", "udon_libs,ss_100C_1v60)", C + "test_orfs_and_signoff_corners"),
    ("block/realblock.py", 'SPEF=str(self.f("6_final.spef"))', 'SPEF=str(self.f(f"6_final_{corner}.spef"))',
     C + "test_one_typical_rc_and_no_derate_at_every_sta_corner"),
    ("block/sta.tcl", "read_spef $::env(SPEF)\n", "read_spef $::env(SPEF)\nset_timing_derate -late 1.05\n",
     C + "test_one_typical_rc_and_no_derate_at_every_sta_corner"),
    ("udon_audit/platform.py", "return float(m.group(1))", "return 2 * float(m.group(1))",
     C + "test_platform_facts_the_check_judges_by"),
    ("characterization/nldm.py", "LOAD_MAX_PF_PER_DRIVE = 0.13", "LOAD_MAX_PF_PER_DRIVE = 0.15",
     C + "test_core_liberty_tables_are_7x7_on_the_stated_index"),
    ("characterization/physical.py", "TEST_V = 1.80", "TEST_V = 1.60", C + "test_physical_cells_are_tested_at_1v80_on_both_model_corners"),
]


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    """A clean copy of the tracked sources (no build/, .venv, .git)."""
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    src = tmp_path_factory.mktemp("clean")
    for f in files:
        (src / f).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / f, src / f)
    return src


@pytest.mark.slow
@pytest.mark.parametrize("path, old, new, test", DAMAGES, ids=[f"{d[0]}:{d[2][:30]}" for d in DAMAGES])
def test_damaged_copy_fails_the_test(project, tmp_path, path, old, new, test):
    copy = tmp_path / "p"
    shutil.copytree(project, copy)
    f = copy / path
    text = f.read_text()
    assert text.count(old) == 1, f"{path}: the text to damage is not there once"
    f.write_text(text.replace(old, new))
    r = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", test], cwd=copy,
                       env={**os.environ, "PYTHONPATH": str(copy)}, capture_output=True, text=True, timeout=300)
    assert r.returncode == 1 and " failed" in r.stdout.splitlines()[-1], r.stdout[-2000:]
