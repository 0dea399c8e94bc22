"""flow.testqueue (CI's slow stage): every module run, the counts summed, any failure fails the stage."""
from flow import testqueue

PASSING = "import pytest\npytestmark = pytest.mark.slow\n\ndef test_a():\n    pass\n\ndef test_b():\n    pass\n"
FAILING = "import pytest\npytestmark = pytest.mark.slow\n\ndef test_c():\n    pass\n\ndef test_d():\n    assert 0\n"
QUICK = "def test_quick():\n    pass\n"


def _tests(tmp_path, **modules):
    d = tmp_path / "tests"
    d.mkdir()
    (d / "pytest.ini").write_text("[pytest]\nmarkers =\n    slow: tool-running\n")
    for name, text in modules.items():
        (d / f"test_{name}.py").write_text(text)
    return d


def test_all_modules_pass(tmp_path, capsys):
    d = _tests(tmp_path, one=PASSING, two=PASSING, quick=QUICK)
    assert testqueue.main(["--jobs", "2", "-m", "slow", str(d)]) == 0
    out = capsys.readouterr().out
    assert "4 tests in 2 modules" in out and out.rstrip().endswith("4 passed, 0 failed")   # the quick test not run


def test_a_failing_test_in_one_module_fails_the_run(tmp_path, capsys):
    d = _tests(tmp_path, one=PASSING, two=FAILING)
    assert testqueue.main(["--jobs", "2", "-m", "slow", str(d)]) == 1
    out = capsys.readouterr().out
    assert "test_two.py: FAILED" in out and out.rstrip().endswith("3 passed, 1 failed")


def test_a_module_that_does_not_import_fails(tmp_path, capsys):
    d = _tests(tmp_path, one=PASSING, two=PASSING)
    (d / "test_broken.py").write_text("import pytest\npytestmark = pytest.mark.slow\nimport no_such_module\n")
    assert testqueue.main(["-m", "slow", str(d)]) == 2          # collection fails: nothing is run


def test_counts_read_from_pytest_summary():
    assert testqueue.counts("3 passed, 1 failed, 2 errors in 1.2s") == (3, 3)
    assert testqueue.counts("5 passed, 2 deselected in 0.3s") == (5, 0)


def test_groups_deal_modules_and_a_failure_in_a_group_fails_the_run(tmp_path, capsys):
    assert testqueue.groups([(("a",), 5), (("b",), 3), (("c",), 2), (("d",), 1)], 2) == [(("a", "d"), 6), (("b", "c"), 5)]
    d = _tests(tmp_path, one=PASSING, two=PASSING, three=FAILING)
    assert testqueue.main(["--jobs", "2", "--groups", "-m", "slow", str(d)]) == 1
    out = capsys.readouterr().out
    assert out.count("\n--- ") == 2 and out.rstrip().endswith("5 passed, 1 failed")
    (tmp_path / "ok").mkdir()
    d = _tests(tmp_path / "ok", one=PASSING, two=PASSING, three=PASSING)
    assert testqueue.main(["--jobs", "2", "--groups", "-m", "slow", str(d)]) == 0
