"""Parsers for the block flow's logs (OpenROAD, OpenSTA). Each raises ToolFailed when its figure is missing."""
import re
from collections import Counter

from udon_audit.eda import ToolFailed


SUPPLIES = {"VDD", "VSS"}
SLACK_MIN_NS = 0.0       # setup and hold are met when the worst slack is at least this


def _one(pattern, text, what, conv=float, last=True):
    found = re.findall(pattern, text, re.M)
    if not found:
        raise ToolFailed(f"{what} not found in the log")
    return conv(found[-1] if last else found[0])


def steps(log: str) -> dict:
    """STEP <name> <seconds> lines printed by flow.tcl."""
    return {n: float(t) for n, t in re.findall(r"^STEP (\w+) ([0-9.]+)$", log, re.M)}


def openroad(log: str, drt_report: str) -> dict:
    """Figures of one OpenROAD run; the DRC count is the larger of the log's and the report's."""
    report_count = len(re.findall(r"^\s*violation type:", drt_report, re.M))
    area = re.findall(r"^Design area ([0-9.]+) um\^2 ([0-9.]+)% utilization\.$", log, re.M)
    die = re.findall(r"^DIE_UM ([0-9.]+) ([0-9.]+)$", log, re.M)
    if not die or not area:
        raise ToolFailed("die size or design area not found in the log")
    return {
        "drt_violations": max(_one(r"^DRT_VIOLATIONS (\d+)$", log, "detailed-route DRC count", int), report_count),
        "antenna_violations": _one(r"^ANTENNA (\d+)$", log, "antenna count", int),
        "wirelength_um": _one(r"^Total wire length = ([0-9.]+) um\.$", log, "wire length"),
        "cell_area_um2": float(area[-1][0]),
        "utilisation_pct": float(area[-1][1]),
        "die_um": [float(die[-1][0]), float(die[-1][1])],
        "steps_s": steps(log),
    }


def sta_met(f: dict) -> bool:
    """The STA verdict on sta()'s figures: worst setup and worst hold slack both at least SLACK_MIN_NS."""
    return f["setup_slack_ns"] >= SLACK_MIN_NS and f["hold_slack_ns"] >= SLACK_MIN_NS


def components(def_text: str) -> dict:
    """{master: instances} of a DEF's COMPONENTS section (as placed by the flow, fill cells included)."""
    m = re.search(r"^COMPONENTS (\d+) ;\n(.*?)^END COMPONENTS", def_text, re.M | re.S)
    if not m:
        raise ToolFailed("no COMPONENTS section in the DEF")
    found = re.findall(r"^\s*-\s+\S+\s+(\S+)", m.group(2), re.M)
    if len(found) != int(m.group(1)):
        raise ToolFailed(f"DEF COMPONENTS says {m.group(1)}, lists {len(found)}")
    return dict(Counter(found))


def sta(log: str) -> dict:
    """Worst setup and hold slack (ns) from block/sta.tcl; any Error line, an unconstrained design or a
    net without parasitics fails."""
    if "STA_DONE" not in log:
        raise ToolFailed("STA did not finish: " + log.strip()[-300:])
    err = re.search(r"^Error.*$", log, re.M)
    if err:
        raise ToolFailed("STA: " + err.group(0))
    m = re.search(r"^Found \d+ unannotated drivers\.\n((?: \S+\n)*)", log, re.M)
    if not m:
        raise ToolFailed("STA: no parasitic annotation report")
    open_outputs = set(re.findall(r"^OPEN_OUTPUT (\S+)$", log, re.M))   # no net, so nothing to annotate
    missing = [d for d in m.group(1).split() if d not in SUPPLIES | open_outputs]
    if missing:
        raise ToolFailed(f"STA: no parasitics from the SPEF for {', '.join(missing[:5])}")
    out = {}
    for key, tag in (("setup_slack_ns", "WNS"), ("hold_slack_ns", "WHS")):
        v = _one(rf"^{tag} (\S+)$", log, f"{tag} line", str)
        if v.upper() == "INF":
            raise ToolFailed(f"{tag} is INF: no constrained path (the Liberty or the SDC did not apply)")
        out[key] = float(v)
    return out
