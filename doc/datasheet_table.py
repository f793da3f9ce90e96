"""The datasheet's table of rows."""
import argparse
import csv
import math
import os
import sys
import tomllib

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
DEFAULT_CONFIGS = (("algem", "signoff/algem.toml"), ("pa_out", "signoff/pa_out.toml"))
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
TABLE_COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")
# signoff's netlist column names a run with any cell still schematic "schematic"; in these
# configurations pa_out is simulated extracted and core 1, core 2 and enable are schematic
VIEWS = {("algem", "schematic"): "pa_out extracted",
         ("pa_out", "layout"): "pa_out alone, extracted"}


def load_specs(path, root=ROOT):
    """The [[spec]] rows of a configuration and its includes, includes first, as dicts."""
    full = path if os.path.isabs(path) else os.path.join(root, path)
    if not os.path.isfile(full):
        raise ValueError(f"configuration {path} not found")
    with open(full, "rb") as f:
        try:
            conf = tomllib.load(f)
        except tomllib.TOMLDecodeError as e:
            raise ValueError(f"{path}: {e}") from None
    inc = conf.get("include", [])
    specs = []
    for p in [inc] if isinstance(inc, str) else inc:
        specs += load_specs(p, root)
    for s in conf.get("spec", []):
        if "name" not in s or "figure" not in s or "about" not in s:
            raise ValueError(f"{path}: a [[spec]] without name, figure or about")
        specs.append(s)
    return specs


def read_values(path):
    """values.csv: row name -> list of (where, value, unit, netlist), in the file's order."""
    if not os.path.isfile(path):
        raise ValueError(f"{path} not found")
    out = {}
    with open(path, newline="") as f:
        rd = csv.reader(f)
        head = next(rd, None)
        if head is None or tuple(h.strip() for h in head) != VALUE_COLUMNS:
            raise ValueError(f"{path}: header {head} is not {','.join(VALUE_COLUMNS)}")
        for n, r in enumerate(rd, 2):
            if not r:
                continue
            if len(r) != len(VALUE_COLUMNS):
                raise ValueError(f"{path} line {n}: {len(r)} fields, not {len(VALUE_COLUMNS)}")
            try:
                v = float(r[2])
            except ValueError:
                raise ValueError(f"{path} line {n}: value '{r[2]}' is not a number") from None
            if not math.isfinite(v):
                raise ValueError(f"{path} line {n}: value '{r[2]}' is not finite")
            out.setdefault(r[0].strip(), []).append((r[1].strip(), v, r[3].strip(), r[4].strip()))
    if not out:
        raise ValueError(f"{path}: no rows")
    return out


def split_row(line):
    """The cells of one markdown table line, with '\\|' kept as '|'."""
    s = line.strip()
    if not (s.startswith("|") and s.endswith("|")):
        return None
    cells, cur, i = [], "", 1
    while i < len(s) - 1:
        if s[i] == "\\" and s[i + 1] == "|":
            cur += "|"
            i += 2
            continue
        if s[i] == "|":
            cells.append(cur.strip())
            cur = ""
        else:
            cur += s[i]
        i += 1
    cells.append(cur.strip())
    return cells


def read_table(path):
    """table.md: about text -> dict of its columns."""
    if not os.path.isfile(path):
        raise ValueError(f"{path} not found")
    lines = [l for l in open(path).read().splitlines() if l.strip()]
    if not lines or tuple(split_row(lines[0]) or ()) != TABLE_COLUMNS:
        raise ValueError(f"{path}: header is not | {' | '.join(TABLE_COLUMNS)} |")
    out = {}
    for l in lines[2:]:
        c = split_row(l)
        if c is None or len(c) != len(TABLE_COLUMNS):
            raise ValueError(f"{path}: garbled line '{l}'")
        out[c[0]] = dict(zip(TABLE_COLUMNS, c))
    return out


def fmt(v):
    """A figure to 4 significant digits."""
    return "%.4g" % v


def over_text(entries, samples):
    """What the figures span: corners, points per corner, or samples."""
    corners = list(dict.fromkeys(w.split()[0] for w, *_ in entries))
    if samples:
        return "%d mismatch samples at %s" % (len(entries), ", ".join(corners))
    pts = len(entries) // len(corners)
    if len(corners) == 1:
        s = corners[0]
    elif len(corners) == 5:
        s = "5 corners"
    else:
        s = ", ".join(corners)
    if pts > 1:
        conds = sorted({" ".join(w.split()[1:]) for w, *_ in entries})
        keys = sorted({kv.split("=")[0] for c in conds for kv in c.split()})
        s += " x %d points (%s)" % (pts, ", ".join(keys))
    return s


# Give each row its least, typical and greatest figure, its span, limit, margin, view and
# status. Any disagreement with table.md raises ValueError and nothing is written.
def summarize(config, spec, values, table):
    """One row of the datasheet's table, as a dict of text cells."""
    about = spec["about"]
    if about not in table:
        raise ValueError(f"{config}: row {spec['name']} ('{about}') is not in table.md")
    t = table[about]
    lo, hi = spec.get("min"), spec.get("max")
    unit = spec.get("unit", t["Unit"])
    limit = (">= %s" % fmt(lo) if lo is not None else "") + \
            (" and " if lo is not None and hi is not None else "") + \
            ("<= %s" % fmt(hi) if hi is not None else "")
    row = {"name": spec["name"], "about": about, "unit": unit, "limit": limit or "none (reported)",
           "stretch": bool(spec.get("stretch"))}
    if spec["figure"].startswith("model."):
        row["view"] = "model"
    entries = values.get(spec["name"], [])
    if not entries:
        if not t["Status"].startswith("not measured"):
            raise ValueError(f"{config}: row {spec['name']} has no figures but table.md says "
                             f"'{t['Status']}'")
        row.setdefault("view", "model" if spec["figure"].startswith("model.") else "")
        row.update(least="", typ="", greatest="", over="", margin="",
                   status="not measured in this run")
        return row
    samples = any("sample" in w for w, *_ in entries)
    vals = [v for _, v, *_ in entries]
    least, greatest = min(vals), max(vals)
    tt = [v for w, v, *_ in entries if w.split()[0] == "tt" and "sample" not in w]
    if samples or not tt:
        typ = ""
    elif len(tt) == 1:
        typ = fmt(tt[0])
    elif hi is not None and lo is None:
        typ = fmt(max(tt)) + " (worst at tt)"
    elif lo is not None and hi is None:
        typ = fmt(min(tt)) + " (worst at tt)"
    else:
        typ = "%s to %s" % (fmt(min(tt)), fmt(max(tt)))
    nets = {n for *_, n in entries}
    if "view" not in row:
        row["view"] = "; ".join(VIEWS.get((config, n), n) for n in sorted(nets))
    # the worst figure, its margin, and both against what the run printed
    margin = None
    if lo is not None and hi is None:
        worst, margin = least, least - lo
    elif hi is not None and lo is None:
        worst, margin = greatest, hi - greatest
    elif lo is not None:
        worst = least if least - lo < hi - greatest else greatest
        margin = min(least - lo, hi - greatest)
    else:
        worst = None
    if worst is not None:
        try:
            printed = float(t["Worst"])
        except ValueError:
            raise ValueError(f"{config}: row {spec['name']}: table.md's worst '{t['Worst']}' "
                             "is not a number") from None
        if not math.isclose(printed, worst, rel_tol=1e-3, abs_tol=1e-12):
            raise ValueError(f"{config}: row {spec['name']}: worst {worst:g} from values.csv, "
                             f"{printed:g} in table.md")
    st = t["Status"]
    if margin is not None:
        met = not st.startswith("missed")
        if not (st.startswith("met") or st.startswith("missed")):
            raise ValueError(f"{config}: row {spec['name']}: status '{st}' with figures")
        if (margin < 0 and met) or (margin > 0 and not met):
            raise ValueError(f"{config}: row {spec['name']}: margin {margin:+g} but table.md "
                             f"says '{st}'")
        status = "met" if met else "missed"
        if row["stretch"]:
            status = "stretch, " + status
        row["margin"] = ("%+.4g" % margin) + (" " + unit if unit else "")
    else:
        status = "reported"
        row["margin"] = ""
    row.update(least=fmt(least), typ=typ, greatest=fmt(greatest),
               over=over_text(entries, samples), status=status)
    return row


# Read RUN/NAME/values.csv and table.md for each configuration, and RUN/source.txt
def build(run, configs=DEFAULT_CONFIGS, root=ROOT, predates=()):
    """Every row of every configuration, in the configurations' order. A row named in
    predates (added to a configuration after the run was recorded) is left out where the
    run's table lacks it."""
    src = os.path.join(run, "source.txt")
    if not os.path.isfile(src):
        raise ValueError(f"{src} not found (one line naming the run)")
    source = open(src).read().strip()
    if not source:
        raise ValueError(f"{src} is empty")
    rows = []
    for name, conf in configs:
        specs = load_specs(conf, root)
        values = read_values(os.path.join(run, name, "values.csv"))
        table = read_table(os.path.join(run, name, "table.md"))
        known = {s["name"] for s in specs}
        for r in values:
            if r not in known:
                raise ValueError(f"{name}: values.csv has row '{r}', which {conf} does not define")
        for s in specs:
            if s["name"] in predates and s["about"] not in table:
                continue
            rows.append(summarize(name, s, values, table))
    return source, rows


HEADER = ("Row", "Limit", "Least", "Typ (tt)", "Greatest", "Over", "Margin", "View", "Status")


def rst(source, rows, command):
    """The generated reStructuredText: a note, then one list-table."""
    def cell(s):
        return s.replace("|", "\\|").replace("*", "\\*") if s else ""
    out = [".. Generated by doc/datasheet_table.py; do not edit. Command:",
           "   " + command, "", "Figures from: " + source + ".", "",
           ".. list-table:: Every row of the specification",
           "   :header-rows: 1", "   :widths: 34 9 8 8 8 14 9 10 9", ""]
    out.append("   * - " + "\n     - ".join(HEADER))
    for r in rows:
        unit = (" " + r["unit"]) if r["unit"] else ""
        lim = r["limit"] + (unit if r["limit"] != "none (reported)" else "")
        about = r["about"] + " (``%s``)" % r["name"]
        status = r["status"]
        if status == "missed":
            status = "**missed**"
        cells = [cell(about), cell(lim), cell(r["least"]), cell(r["typ"]), cell(r["greatest"]),
                 cell(r["over"]), cell(r["margin"]), cell(r["view"]), status]
        out.append("   * - " + "\n     - ".join(c if c else "" for c in cells))
    return "\n".join(out) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("run", help="folder with NAME/values.csv, NAME/table.md and source.txt")
    ap.add_argument("out", help="the .rst file to write")
    ap.add_argument("--config", action="append", default=None, metavar="NAME=CONFIG.toml")
    a = ap.parse_args(argv)
    configs = DEFAULT_CONFIGS
    if a.config:
        configs = tuple(tuple(c.split("=", 1)) for c in a.config)
        if any(len(c) != 2 for c in configs):
            ap.error("--config takes NAME=CONFIG.toml")
    try:
        source, rows = build(a.run, configs)
    except ValueError as e:
        print(f"datasheet_table: {e}", file=sys.stderr)
        return 1
    cmd = "python3 doc/datasheet_table.py " + " ".join(argv if argv is not None else sys.argv[1:])
    with open(a.out, "w") as f:
        f.write(rst(source, rows, cmd))
    print(f"wrote {a.out}: {len(rows)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
