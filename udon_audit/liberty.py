"""Our own small Liberty reader.

    tree = parse_tree(text, fname)     # every group and attribute, as Group objects (libformat compares two)
    cells = read_liberty(path)         # {cell: LibCell}: the pins of each cell, nothing else

Malformed input raises InputError("file:line: ..."). Names may be quoted. read_liberty keeps only
cell -> pin / bus (direction, clock) and pg_pin (pg_type).
"""
import re
from dataclasses import dataclass, field

from .errors import InputError, require_file

_TOKEN = re.compile(r'/\*.*?\*/|"(?:[^"\\]|\\.)*"|[{}();:,]|\\\n|[^\s{}();:,"\\]+|\n|\\', re.S)
PIN_GROUPS = ("pin", "bus")


@dataclass
class Group:
    kind: str                                       # library, cell, pin, timing, cell_rise, ...
    args: tuple
    line: int
    attrs: list = field(default_factory=list)       # simple attributes: (name, value), in file order
    complex: list = field(default_factory=list)     # complex attributes: (name, (arg, ...)), e.g. values(...)
    groups: list = field(default_factory=list)      # child groups, in file order

    def attr(self, name, default=None):
        """The attribute's value (the last one where it is set twice), else default."""
        return next((v for n, v in reversed(self.attrs) if n == name), default)


@dataclass
class LibPin:
    direction: str | None = None
    clock: bool = False


@dataclass
class LibCell:
    name: str
    line: int
    pins: dict = field(default_factory=dict)       # name -> LibPin
    pg_pins: dict = field(default_factory=dict)    # name -> pg_type


def _tokens(text):
    line = 1
    for m in _TOKEN.finditer(text):
        t = m.group()
        if t == "\n":
            line += 1
        elif t.startswith("/*") or t == "\\\n":
            line += t.count("\n")
        elif t != "\\":
            yield t, line
            line += t.count("\n")


def _unquote(t):
    return t[1:-1] if t.startswith('"') else t


def parse_tree(text, fname="<lib>") -> Group:
    """A root Group (kind '') holding the file's top-level groups."""
    toks = _tokens(text)
    root = Group("", (), 0)
    stack, line = [root], 1

    def err(msg):
        return InputError(f"{fname}:{line}: {msg}")

    def upto(stop, what):
        nonlocal line
        out = []
        for t, line in toks:
            if t in stop:
                return out, t
            if t in "{}" and t not in stop:
                raise err(f"'{t}' inside {what}")
            out.append(t)
        raise err(f"end of file inside {what}")

    def close():
        if len(stack) == 1:
            raise err("'}' closes no group")
        stack.pop()

    for t, line in toks:
        if t == "}":
            close()
            continue
        if t in "{();:,":
            raise err(f"unexpected '{t}'")
        name = t
        nxt, line = next(toks, (None, line))
        if nxt == ":":
            vals, _ = upto((";",), f"attribute {name}")
            stack[-1].attrs.append((name, " ".join(_unquote(v) for v in vals)))
        elif nxt == "(":
            args, _ = upto((")",), f"{name}(...)")
            args = tuple(_unquote(a) for a in args if a != ",")
            after, line = next(toks, (None, line))
            if after == "{":
                g = Group(name, args, line)
                stack[-1].groups.append(g)
                stack.append(g)
                continue
            stack[-1].complex.append((name, args))
            if after == "}":             # a complex attribute without ';' closing its group
                close()
            elif after not in (";", None):
                raise err(f"expected '{{' or ';' after {name}(...), got '{after}'")
        else:
            raise err(f"expected ':' or '(' after '{name}', got '{nxt}'")
    if len(stack) > 1:
        raise err(f"end of file inside the {stack[-1].kind} group opened at line {stack[-1].line}")
    return root


def read_tree(path) -> Group:
    return parse_tree(require_file(path, "Liberty").read_text(errors="replace"), str(path))


def read_liberty(path):
    text = require_file(path, "Liberty").read_text(errors="replace")
    return parse_liberty(text, str(path))


def parse_liberty(text, fname="<lib>"):
    cells = {}
    for lib in parse_tree(text, fname).groups:
        for g in lib.groups:
            if g.kind == "cell" and g.args:
                cells[g.args[0]] = _cell(g)
    return cells


def _cell(g: Group) -> LibCell:
    c = LibCell(g.args[0], g.line)
    for p in g.groups:
        if p.kind in PIN_GROUPS and p.args:
            clock = p.attr("clock")
            c.pins[p.args[0]] = LibPin(p.attr("direction"), clock is not None and clock.lower() == "true")
        elif p.kind == "pg_pin" and p.args:
            c.pg_pins[p.args[0]] = p.attr("pg_type")
    return c
