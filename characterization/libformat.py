"""Write our Liberty files (shaped like the kit's) and read back the parts we wrote."""
import re
from pathlib import Path

from .cellset import OUR_LIB
from .corners import Corner
from .nldm import CellData, arc_key

DEL_TEMPLATE, POWER_TEMPLATE = "del_1_7_7", "power_outputs_1"


def _n(x):
    return f"{x:.10f}" if abs(x) < 1e3 else f"{x:.6f}"


def _table(name, template, d: CellData, rows, ind):
    vals = ", \\\n".join(f'{ind}    "' + ", ".join(_n(v) for v in r) + '"' for r in rows)
    return (f"{ind}{name} (\"{template}\") {{\n"
            f"{ind}    index_1(\"{', '.join(_n(s) for s in d.slews)}\");\n"
            f"{ind}    index_2(\"{', '.join(_n(c) for c in d.loads)}\");\n"
            f"{ind}    values({vals.lstrip()});\n{ind}}}\n")


def liberty_function(expr: str) -> str:
    return "(" + re.sub(r"\s+", "", expr.replace("~", "!")) + ")"


def header(lib: str, c: Corner) -> str:
    return f'''library ("{lib}") {{
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    revision : 1.0000000000;
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_max_transition : 1.5000000000;
    default_output_pin_cap : 0.0000000000;
    default_leakage_power_density : 0.0000000000;
    default_operating_conditions : "{c.name}";
    operating_conditions ("{c.name}") {{
        voltage : {_n(c.vdd)};
        process : 1.0000000000;
        temperature : {_n(c.temp)};
        tree_type : "balanced_tree";
    }}
    power_lut_template ("{POWER_TEMPLATE}") {{
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }}
    lu_table_template ("{DEL_TEMPLATE}") {{
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }}
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", {_n(c.vdd)});
    voltage_map("VPWR", {_n(c.vdd)});
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    slew_derate_from_library : 1.0000000000;
    nom_process : 1.0000000000;
    nom_temperature : {_n(c.temp)};
    nom_voltage : {_n(c.vdd)};
'''


_PG = "".join(f'''        pg_pin ("{n}") {{
            pg_type : "{t}";
{x}            voltage_name : "{n}";
        }}
''' for n, t, x in (("VGND", "primary_ground", '            related_bias_pin : "VNB";\n'),
                   ("VNB", "pwell", '            physical_connection : "device_layer";\n'),
                   ("VPB", "nwell", '            physical_connection : "device_layer";\n'),
                   ("VPWR", "primary_power", '            related_bias_pin : "VPB";\n')))


def _when(arc, ind) -> str:
    """The condition of an arc of a non-unate pin (empty for a unate pin)."""
    return f'{ind}when : "{arc.when}";\n' if arc.when else ""


def max_transition(tables) -> float:
    """An output pin's max_transition: the largest entry of its transition tables (rows of numbers)."""
    return max(v for rows in tables for r in rows for v in r)


def max_capacitance(loads) -> float:
    """An output pin's max_capacitance: the largest load of its tables' index."""
    return max(loads)


def cell_group(d: CellData, area: float) -> str:
    cell = d.cell
    out = [f'    cell ("{cell.name}") {{\n']
    for st, nw in sorted(d.leakage.items(), reverse=True):
        when = "&".join(("" if b else "!") + p for p, b in zip(cell.inputs, st))
        out.append(f'        leakage_power () {{\n            value : {_n(nw)};\n            when : "{when}";\n        }}\n')
    out.append(f"        area : {_n(area)};\n")
    out.append(f'        cell_footprint : "{re.sub(r"_[0-9]+$", "", cell.name)}";\n')
    out.append(f"        cell_leakage_power : {_n(sum(d.leakage.values()) / len(d.leakage))};\n")
    out.append(_PG)
    for pin in cell.inputs:
        caps = [a.cap for a in d.arcs if a.pin == pin]       # a non-unate pin: the mean over its arcs
        cr, cf = (sum(c[e] for c in caps) / len(caps) for e in ("rise", "fall"))
        out.append(f'''        pin ("{pin}") {{
            capacitance : {_n((cr + cf) / 2)};
            clock : "false";
            direction : "input";
            fall_capacitance : {_n(cf)};
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : {_n(cr)};
        }}
''')
    i8, i12 = " " * 12, " " * 16
    out.append(f'        pin ("{cell.outputs[0]}") {{\n{i8}direction : "output";\n'
               f'{i8}function : "{liberty_function(cell.function)}";\n')
    for arc in d.arcs:
        out.append(f"{i8}internal_power () {{\n")
        out.append(_table("fall_power", POWER_TEMPLATE, d, arc.tables["fall_power"], i12))
        out.append(f'{i12}related_pin : "{arc.pin}";\n')
        out.append(_table("rise_power", POWER_TEMPLATE, d, arc.tables["rise_power"], i12))
        out.append(_when(arc, i12) + f"{i8}}}\n")
    max_tr = max_transition(a.tables[t] for a in d.arcs for t in ("rise_transition", "fall_transition"))
    out.append(f"{i8}max_capacitance : {_n(max_capacitance(d.loads))};\n{i8}max_transition : {_n(max_tr)};\n"
               f'{i8}power_down_function : "(!VPWR + VGND)";\n'
               f'{i8}related_ground_pin : "VGND";\n{i8}related_power_pin : "VPWR";\n')
    for arc in d.arcs:
        out.append(f"{i8}timing () {{\n")
        for t in ("cell_fall", "cell_rise", "fall_transition"):
            out.append(_table(t, DEL_TEMPLATE, d, arc.tables[t], i12))
        out.append(f'{i12}related_pin : "{arc.pin}";\n')
        out.append(_table("rise_transition", DEL_TEMPLATE, d, arc.tables["rise_transition"], i12))
        out.append(f'{i12}timing_sense : "{arc.sense}";\n{i12}timing_type : "combinational";\n'
                   + _when(arc, i12) + f"{i8}}}\n")
    out.append("        }\n    }\n\n")
    return "".join(out)


def library_text(c: Corner, datas: list, areas: dict, lib: str = OUR_LIB) -> str:
    body = "".join(cell_group(d, areas[d.cell.name]) for d in sorted(datas, key=lambda d: d.cell.name))
    return header(f"{lib}__{c.name}", c) + "\n" + body + "}\n"


# ---------------------------------------------------------------- reading back (our own format only)
def _block(text, start):
    """Text of the {...} group starting at the first '{' after start."""
    i = text.index("{", start)
    depth = 0
    for k in range(i, len(text)):
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            return text[i + 1:k]
    raise ValueError("unbalanced braces")


def _nums(s):
    return [float(x) for x in re.findall(r"[-+0-9.eE]+", s)]


def _read_table(tb):
    """(index_1, index_2, rows) of one table group; a scalar table is ((), (), [[v]])."""
    vals = _nums(re.search(r"values\s*\((.*)\)", tb, re.S).group(1).replace("\\", ""))
    m1, m2 = re.search(r'index_1\("([^"]*)"\)', tb), re.search(r'index_2\("([^"]*)"\)', tb)
    if not m1:
        return (), (), [vals]
    i1 = _nums(m1.group(1))
    i2 = _nums(m2.group(1)) if m2 else [0.0]
    return i1, i2, [vals[k * len(i2):(k + 1) * len(i2)] for k in range(len(i1))]


def read_cells(path) -> dict:
    """cell name -> {"area", "leakage", "pins": {pin: cap}, "functions": {pin: function},
    "arcs": {arc key: {table: (idx1, idx2, rows)}}  (one-output cells: the arcs by input; the key is the
    related pin, "A when !B" for an arc with a condition, nldm.arc_key),
    "groups": {(pin, related_pin, timing_type or group, table): (idx1, idx2, rows)}  (every table)}."""
    text = open(path).read()
    cells = {}
    num = lambda pat, body: (lambda m: float(m.group(1)) if m else None)(re.search(pat, body, re.M))
    for m in re.finditer(r'^\s*cell \("([^"]+)"\)', text, re.M):
        body = _block(text, m.start())
        c = {"area": num(r"^\s*area : ([-0-9.eE+]+);", body),
             "leakage": num(r"^\s*cell_leakage_power : ([-0-9.eE+]+);", body),
             "pins": {}, "functions": {}, "arcs": {}, "groups": {}}
        for pm in re.finditer(r'^\s*pin \("([^"]+)"\)', body, re.M):
            pin, pb = pm.group(1), _block(body, pm.start())
            cap = re.search(r"^\s*capacitance : ([-0-9.eE+]+);", pb, re.M)
            if cap:
                c["pins"][pin] = float(cap.group(1))
            fn = re.search(r'^\s*function : "([^"]*)";', pb, re.M)
            if fn:
                c["functions"][pin] = fn.group(1)
            for g in re.finditer(r"^\s*(timing|internal_power) \(\)", pb, re.M):
                gb = _block(pb, g.start())
                when = re.search(r'^\s*when : "([^"]+)"', gb, re.M)
                rel = re.search(r'related_pin : "([^"]+)"', gb)
                rel = arc_key(rel.group(1) if rel else pin, when and when.group(1))   # no related pin: own power
                tt = re.search(r"timing_type : \"?(\w+)\"?;", gb)
                kind = tt.group(1) if tt else g.group(1)
                for t in re.finditer(r'^\s*(\w+) \(([^)]*)\)\s*\{', gb, re.M):
                    tab = _read_table(_block(gb, t.start()))
                    c["groups"][(pin, rel, kind, t.group(1))] = tab
                    if t.group(2).strip('"') != "scalar":
                        c["arcs"].setdefault(rel, {})[t.group(1)] = tab
        cells[m.group(1)] = c
    return cells


REL = 1e-3            # the stated tolerance: 0.1 %
FLOOR = 1e-6          # numbers within 1e-6 of their unit (ns, pF, nW) are equal: delays, transitions, caps and
                      # leakage of a fresh extraction came out bit-equal
ENERGY_FLOOR = 1e-4   # pJ, in *_power tables: a fresh pex extraction orders nodes differently, which moved
                      # energies by up to 1.8e-5 pJ (buf_16 rise_power, 4 cells x 49 points at tt)


def close(x: float, y: float, rel=REL, floor=FLOOR) -> bool:
    return abs(x - y) <= max(floor, rel * max(abs(x), abs(y)))


def _number(v):
    try:
        return float(v)
    except ValueError:
        return None


def _key(g):
    """How a group is matched with its counterpart: kind and name, and for an unnamed timing, power or
    leakage group its related pin, condition and timing type."""
    if g.kind == "library":
        return (g.kind,)
    return (g.kind, g.args) + (() if g.args else tuple(g.attr(k) for k in ("related_pin", "when", "timing_type")))


def _label(g):
    if g.kind in ("library", "cell") and g.args:
        return g.args[0]
    if g.args:
        return f"{g.kind} {' '.join(g.args)}"
    return " ".join([g.kind] + [f"{k} {v}" for k in ("related_pin", "when", "timing_type") if (v := g.attr(k))])


def _arg_nums(args):
    """The numbers of a complex attribute's arguments ("1, 2", "3" -> [1, 2, 3]); None if one is not a number."""
    vals = [_number(x) for a in args for x in a.replace("\\", "").split(",") if x.strip()]
    return None if any(v is None for v in vals) else vals


def _diff_values(where, a, b, cols, out, floor=FLOOR):
    """A table's values: how many entries differ, the first one by its [index_1, index_2]."""
    na, nb = _arg_nums(a), _arg_nums(b)
    if na is None or nb is None:
        if a != b:
            out.append(f"{where}: {' '.join(a)} vs {' '.join(b)}")
        return
    if len(na) != len(nb):
        out.append(f"{where}: {len(na)} vs {len(nb)} entries")
        return
    bad = [k for k, (x, y) in enumerate(zip(na, nb)) if not close(x, y, floor=floor)]
    if bad:
        k = bad[0]
        at = f"[{k // cols}, {k % cols}]" if cols > 1 else f"[{k}]"
        out.append(f"{where}: {len(bad)} of {len(na)} entries differ, e.g. {at} {na[k]:.6g} vs {nb[k]:.6g}")


def _diff_group(a, b, where, out):
    for n in sorted({n for n, _ in a.attrs} | {n for n, _ in b.attrs}):
        x, y = a.attr(n), b.attr(n)
        fx, fy = (None, None) if x is None or y is None else (_number(x), _number(y))
        same = x == y if fx is None or fy is None else close(fx, fy)
        if not same:
            out.append(f"{where}{n}: {x} vs {y}")
    cplx_a, cplx_b = {}, {}
    for cx, g in ((cplx_a, a), (cplx_b, b)):
        for n, args in g.complex:
            cx.setdefault(n, []).append(args)
    idx2 = cplx_a.get("index_2", [()])[0]
    cols = len(_arg_nums(idx2) or [0]) if idx2 else 1
    for n in sorted(set(cplx_a) | set(cplx_b)):
        la, lb = cplx_a.get(n, []), cplx_b.get(n, [])
        if len(la) != len(lb):
            out.append(f"{where}{n}: {len(la)} vs {len(lb)} times")
            continue
        for x, y in zip(la, lb):
            _diff_values(f"{where}{n}", x, y, cols if n == "values" else 1, out,
                         ENERGY_FLOOR if a.kind.endswith("power") and n == "values" else FLOOR)
    groups_a, groups_b = {}, {}
    for gs, g in ((groups_a, a), (groups_b, b)):
        for c in g.groups:
            k = _key(c)
            n = sum(1 for x in gs if x[0] == k)
            gs[(k, n)] = c
    for k in list(groups_a) + [k for k in groups_b if k not in groups_a]:
        ga, gb = groups_a.get(k), groups_b.get(k)
        if ga is None or gb is None:
            out.append(f"{where}{_label(ga or gb)}: only in the {'first' if gb is None else 'second'} file")
        else:
            if ga.args != gb.args:
                out.append(f"{where}{ga.kind} name: {' '.join(ga.args)} vs {' '.join(gb.args)}")
            _diff_group(ga, gb, f"{where}{_label(ga)}: " if ga.kind != "library" else "", out)


def differences(a_path, b_path) -> list:
    """Everything that differs between two Liberty files, each line naming its place (cell, pin, timing group
    by related pin, condition and type, table or attribute): every group and attribute, strings exactly,
    numbers within REL (FLOOR near zero), every table entry by its index."""
    from udon_audit.liberty import read_tree
    out = []
    _diff_group(read_tree(a_path), read_tree(b_path), "", out)
    return [x.replace(": : ", ": ") for x in out]


def compare_dirs(files, ref_dir) -> int:
    """Compare each written Liberty file with the one of the same name in ref_dir; print what
    differs; 0 if all equal within differences()' tolerance, else 1."""
    bad = 0
    for f in files:
        ref = Path(ref_dir) / Path(f).name
        diffs = differences(f, ref) if ref.exists() else [f"missing in {ref_dir}"]
        for d in diffs:
            print(f"DIFF {Path(f).name}: {d}")
        print(f"{Path(f).name}: {'same as ' + str(ref) + ' (numbers within 0.1 %)' if not diffs else f'{len(diffs)} differences'}")
        bad += bool(diffs)
    return 1 if bad else 0
