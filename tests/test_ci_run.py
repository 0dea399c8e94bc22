"""flow.ci: a stage of commands run at once fails when any of them fails, and prints each one's output whole."""
import os
import sys

from flow import ci


def test_commands_run_at_once_fail_when_any_fails(capsys):
    env = dict(os.environ)
    say = lambda text, rc: [sys.executable, "-c", f"import sys; print({text!r}); sys.exit({rc})"]
    assert ci.run_stage((say("one", 0), say("two", 0)), env) == 0
    assert ci.run_stage((say("one", 0), say("two", 3), say("three", 0)), env) == 3
    out = capsys.readouterr().out
    for text, rc in (("one", 0), ("two", 3), ("three", 0)):
        assert f"{text}\n(exit {rc}," in out
    assert ci.run_stage(say("alone", 1), env) == 1
