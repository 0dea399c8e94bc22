"""Run a pytest selection one test module per process, up to N modules at a time (CI's slow stage: most of
its tests run one single-threaded tool after another, so one pytest process leaves a core idle).

    python -m flow.testqueue [--jobs N] [--groups] [-m MARK] [TESTS_DIR]

Modules with more selected tests start first. --groups: the modules dealt into N groups instead (each module
to the group with the fewest tests so far), one pytest process per group: for quick tests, where a process's
start-up would cost more than the module. Each module's output is printed whole when it ends; the last
line is 'N passed, N failed' over the tests of every module. Exit 0 only when every module's pytest exited 0
and ran every test collected for it; 1 otherwise; 2 when the selection cannot be collected.
"""
import argparse
import os
import re
import subprocess
import sys
import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

PYTEST = [sys.executable, "-m", "pytest", "-p", "no:cacheprovider"]


def modules(mark: str, tests: str) -> list:
    """[(module, selected tests)], most tests first; raises RuntimeError if pytest cannot collect."""
    p = subprocess.run(PYTEST + ["-q", "--collect-only", "-m", mark, tests], capture_output=True, text=True)
    ids = [line.split("::", 1)[0] for line in p.stdout.splitlines() if "::" in line]
    if p.returncode != 0 or not ids:
        raise RuntimeError(f"pytest could not collect '{mark}' in {tests} (exit {p.returncode}): "
                           + (p.stdout + p.stderr).strip()[-400:])
    return sorted(((_path(m, tests), n) for m, n in Counter(ids).items()), key=lambda mn: (-mn[1], mn[0]))


def _path(module: str, tests: str) -> str:
    """A collected module's path as this process can open it (pytest names it from its rootdir, an ancestor
    of the tests folder or the folder itself)."""
    if Path(module).is_file():
        return module
    folder = Path(tests).resolve()
    for root in (folder, *folder.parents):
        if (root / module).is_file():
            return str(root / module)
    raise RuntimeError(f"collected module {module} not found under {tests}")


def groups(todo: list, n: int) -> list:
    """[(modules, tests)]: each module, most tests first, to the group with the fewest tests so far."""
    out = [((), 0) for _ in range(max(1, min(n, len(todo))))]
    for mods, k in todo:
        i = min(range(len(out)), key=lambda g: out[g][1])
        out[i] = (out[i][0] + mods, out[i][1] + k)
    return out


def counts(summary: str) -> tuple:
    """(passed, failed) from pytest's last line ('3 passed, 1 failed in 2.1s'; errors count as failed)."""
    n = {k: int(v) for v, k in re.findall(r"(\d+) (passed|failed|errors?)", summary)}
    return n.get("passed", 0), n.get("failed", 0) + n.get("error", 0) + n.get("errors", 0)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="flow.testqueue")
    ap.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    ap.add_argument("--groups", action="store_true", help="one pytest process per group of modules, N groups")
    ap.add_argument("-m", dest="mark", default="slow")
    ap.add_argument("tests", nargs="?", default="tests")
    a = ap.parse_args(argv)
    try:
        todo = modules(a.mark, a.tests)
    except RuntimeError as e:
        print(f"flow.testqueue: {e}", file=sys.stderr)
        return 2
    print(f"{sum(n for _, n in todo)} tests in {len(todo)} modules, {a.jobs} at a time", flush=True)
    todo = [((mod,), n) for mod, n in todo]
    if a.groups:
        todo = groups(todo, a.jobs)

    def one(mods, n):
        t0 = time.monotonic()
        p = subprocess.run(PYTEST + ["-q", "-m", a.mark, "--durations=3", *mods], capture_output=True, text=True)
        out = p.stdout + p.stderr
        passed, failed = counts(out.strip().splitlines()[-1] if out.strip() else "")
        ok = p.returncode == 0 and failed == 0 and passed == n      # every collected test ran and passed
        print(f"--- {' '.join(mods)}: {'ok' if ok else f'FAILED (exit {p.returncode})'}, {passed} passed, {failed} failed, "
              f"{time.monotonic() - t0:.0f} s\n{out.rstrip()}", flush=True)
        return ok, passed, failed or (0 if ok else 1)

    with ThreadPoolExecutor(max_workers=max(1, a.jobs)) as pool:
        done = list(pool.map(lambda mn: one(*mn), todo))
    passed, failed = sum(d[1] for d in done), sum(d[2] for d in done)
    print(f"{passed} passed, {failed} failed")
    return 0 if all(d[0] for d in done) else 1


if __name__ == "__main__":
    sys.exit(main())
