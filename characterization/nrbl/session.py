"""One interactive ngspice process per corner (pipe mode): the model file is read once, then every
run of a search is a few `alter` + `tran` commands. Fails closed: a run without its data, or an
ngspice that died, raises ToolFailed."""
import itertools
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from udon_audit import eda, kit


class Session:
    def __init__(self, deck_text: str):
        kit.require_tool("ngspice")
        self.dir = Path(tempfile.mkdtemp(prefix="nrbl_"))
        shutil.copy(kit.spinit(), self.dir / ".spiceinit")
        (self.dir / "deck.spice").write_text(deck_text)
        env = dict(os.environ, OMP_NUM_THREADS="1", OMP_WAIT_POLICY="PASSIVE")   # see udon_audit.eda.ngspice
        self.p = subprocess.Popen(["ngspice", "-p"], cwd=self.dir, stdin=subprocess.PIPE, env=env,
                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self._n = itertools.count()
        self.log = []
        out = self.cmd("source deck.spice")
        if "Error" in out and "unknown subckt" in out:
            raise eda.ToolFailed("ngspice could not read the register deck: " + out[-400:])

    def cmd(self, text: str) -> str:
        tag = f"@@done{next(self._n)}"
        try:
            self.p.stdin.write(f"{text}\necho {tag}\n")
            self.p.stdin.flush()
        except BrokenPipeError:
            raise eda.ToolFailed("ngspice exited: " + "".join(self.log[-20:])) from None
        out = []
        for line in self.p.stdout:
            if line.strip() == tag:
                self.log.append("".join(out))
                return "".join(out)
            out.append(line)
        raise eda.ToolFailed("ngspice exited: " + "".join(out)[-600:])

    def data(self, name: str) -> Path:
        p = self.dir / name
        p.unlink(missing_ok=True)
        return p

    def close(self):
        if self.p.poll() is None:
            try:
                self.p.stdin.write("quit\n")
                self.p.stdin.close()
            except BrokenPipeError:
                pass
            self.p.wait(timeout=30)
        shutil.rmtree(self.dir, ignore_errors=True)
