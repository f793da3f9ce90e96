"""Review decks at every locked corner."""
import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# name -> (relation, limit, what): values held to the review's limits (architecture.md,
# design-review.md R1, R5, R9). The worst corner of each is printed beside the table.
CHECKS = {
    "qref_vce": ("le", 1.5, "Qref's Vce at most 1.5 V (R1)"),
    "qref_ib_ua": ("gt", 0.0, "Qref's base current positive: avalanche does not cancel it (R1)"),
    "x_margin": ("ge", 0.0, "X at most VDDIO - 0.3 V (R5)"),
    "cascode_vds": ("ge", 0.25, "cascode's Vds at least its Vdsat, 0.25 V"),
    "vcc_first_qref_vce_peak": ("le", 1.6, "Qref's peak Vce, VCC first, under the card's 1.6 V (R9)"),
    "vddio_first_qref_vce_peak": ("le", 1.6, "Qref's peak Vce, VDDIO first, under 1.6 V (R9)"),
}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?\s*$', re.IGNORECASE)


def parse_values(text):
    """The "name = number" lines of an ngspice log, as {name: float}.

    A line of that form whose value is not a number raises ValueError; a log with no such
    line raises ValueError too (a run that printed nothing measured nothing)."""
    values = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if not m:
            continue
        try:
            values[m.group(1)] = float(m.group(2))
        except ValueError:
            raise ValueError(f"value of {m.group(1)} is not a number: {m.group(2)!r}")
    if not values:
        raise ValueError("no 'name = number' line in the log")
    return values


def run_errors(text):
    """Lines of an ngspice log that void a run."""
    bad = []
    for line in text.splitlines():
        low = line.lower()
        if low.startswith("error") or "transient op" in low or "timestep too small" in low:
            bad.append(line.strip())
    return bad


def corner_header(corner, pdk_root):
    """The kit libraries, temperature and parameters of one corner, as the sign-off writes them."""
    for key in ("name", "process", "vdd", "temp"):
        if key not in corner:
            raise KeyError(f"corner {corner.get('name', '?')} has no {key}")
    m = f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice/models"
    process = corner["process"]
    lines = [
        f"* review run at {corner['name']}",
        f".lib {m}/cornerMOSlv.lib mos_{process}",
        f".lib {m}/cornerMOShv.lib mos_{process}",
        f".lib {m}/cornerRES.lib res_{corner.get('res', 'typ')}",
        f".lib {m}/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
        f".lib {m}/cornerHBT.lib hbt_{corner.get('hbt', 'typ')}",
        f".lib {m}/cornerDIO.lib dio_{process}",
        f".include {m}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    for k, v in corner.get("params", {}).items():
        lines.append(f".param {k}={v}")
    return lines


def inline(path, root, seen=()):
    """The lines of a netlist file with every project-relative .include replaced by the file's
    own lines, recursively; absolute includes stay. A missing file raises FileNotFoundError."""
    full = path if os.path.isabs(path) else os.path.join(root, path)
    if full in seen:
        raise ValueError(f"{path} includes itself")
    with open(full) as f:
        lines = f.read().splitlines()
    out = []
    for line in lines:
        m = INCLUDE.match(line)
        if m and not os.path.isabs(m.group(1)):
            out.append(f"* inlined: {m.group(1)}")
            out.extend(inline(m.group(1), root, seen + (full,)))
        else:
            out.append(line)
    return out


def spice_options(config, root):
    """The configuration's [spice] options line, or None."""
    with open(os.path.join(root, config), "rb") as f:
        return tomllib.load(f).get("spice", {}).get("options")


def load_config(config, root):
    """Corners, [spice] include files and leaf-cell files of a sign-off configuration."""
    with open(os.path.join(root, config), "rb") as f:
        cfg = tomllib.load(f)
    with open(os.path.join(root, cfg["include"]), "rb") as f:
        limits = tomllib.load(f)
    corners = limits["corner"]
    if not corners:
        raise ValueError("no corner in the limits file")
    includes = cfg.get("spice", {}).get("include", [])
    lib = cfg["library"]
    cells = [lib["schematic"].replace("{cell}", c) for c in lib["cells"]]
    return corners, includes, cells


# Build a deck as the sign-off builds a bench: corner libraries, .temp and .params, the
# configuration's [spice] includes, the leaf cells, then the deck with its .includes inlined.
def build_deck(deck, corner, includes, cells, root, pdk_root, options=None):
    """The whole netlist of one review run."""
    body = inline(deck, root)
    title = body[0]
    lines = [title] + corner_header(corner, pdk_root)
    if options:
        lines.append(f".options {options}")
    for inc in includes + cells:
        lines.append(f"* {inc}")
        lines.extend(inline(inc, root))
    lines.extend(body[1:])
    return "\n".join(lines) + "\n"


# Run in build/review/DECK/CORNER/ with the kit's .spiceinit, one thread.
def run_one(deck, corner, includes, cells, root, pdk_root, options=None):
    name = os.path.splitext(os.path.basename(deck))[0]
    d = os.path.join(root, "build", "review", name, corner["name"])
    # Report the run as it starts
    print(f"run_dc: {name} at {corner['name']}", file=sys.stderr)
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, "run.sp"), "w") as f:
        f.write(build_deck(deck, corner, includes, cells, root, pdk_root, options))
    with open(f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice/.spiceinit") as f:
        init = f.read()
    with open(os.path.join(d, ".spiceinit"), "w") as f:
        f.write(init + "\nset num_threads=1\n")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=pdk_root)
    p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=d, env=env,
                       capture_output=True, text=True)
    log = p.stdout + p.stderr
    with open(os.path.join(d, "run.log"), "w") as f:
        f.write(log)
    bad = run_errors(log)
    if p.returncode != 0:
        bad.append(f"ngspice exit {p.returncode}")
    return name, corner["name"], parse_values(log) if not bad else {}, bad


def check(name, value):
    """True when a checked value meets its limit, None for a value that is not checked."""
    if name not in CHECKS:
        return None
    rel, lim, _ = CHECKS[name]
    return {"le": value <= lim, "ge": value >= lim, "gt": value > lim}[rel]


def worst(name, by_corner):
    """(corner, value) of the corner nearest to failing a checked value's limit."""
    rel = CHECKS[name][0]
    items = list(by_corner.items())
    if rel == "le":
        return max(items, key=lambda kv: kv[1])
    return min(items, key=lambda kv: kv[1])


def table(results, corner_names):
    """Text table: one row a value, one column a corner, then the worst corner and its check."""
    names = []
    for vals in results.values():
        for n in vals:
            if n not in names:
                names.append(n)
    w = max([len(n) for n in names] + [8])
    out = [f"{'value':<{w}} " + " ".join(f"{c:>10}" for c in corner_names) + "   worst"]
    for n in names:
        row = [results.get(c, {}).get(n) for c in corner_names]
        cells = " ".join(f"{v:>10.4g}" if v is not None else f"{'-':>10}" for v in row)
        tail = ""
        if n in CHECKS:
            have = {c: results[c][n] for c in corner_names if n in results.get(c, {})}
            wc, wv = worst(n, have)
            tail = f"   {wc} {wv:.4g} {'ok' if check(n, wv) else 'MISS'} ({CHECKS[n][2]})"
        out.append(f"{n:<{w}} {cells}{tail}")
    return "\n".join(out)


# Default decks: review/op.sp, review/sequence.sp and review/bases.sp. Every name = number
# line is a value; CHECKS holds a few to the review's limits.
def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("decks", nargs="*", default=["review/op.sp", "review/sequence.sp", "review/bases.sp"])
    ap.add_argument("--config", default="signoff/algem.toml")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--root", default=ROOT)
    a = ap.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("PDK_ROOT is not set", file=sys.stderr)
        return 2
    corners, includes, cells = load_config(a.config, a.root)
    options = spice_options(a.config, a.root)
    for deck in a.decks:
        if not os.path.exists(os.path.join(a.root, deck)):
            print(f"no such deck: {deck}", file=sys.stderr)
            return 2
    failed = False
    with concurrent.futures.ThreadPoolExecutor(max_workers=a.jobs) as ex:
        futs = [ex.submit(run_one, deck, c, includes, cells, a.root, pdk_root, options)
                for deck in a.decks for c in corners]
        done = [f.result() for f in futs]
    names = [c["name"] for c in corners]
    for deck in a.decks:
        dname = os.path.splitext(os.path.basename(deck))[0]
        results = {}
        print(f"\n{deck}")
        for name, cname, vals, bad in done:
            if name != dname:
                continue
            if bad:
                failed = True
                print(f"  {cname}: run failed: {'; '.join(bad[:3])}")
            else:
                results[cname] = vals
        if results:
            print(table(results, [n for n in names if n in results]))
            for n in results[next(iter(results))]:
                if n in CHECKS:
                    have = {c: results[c][n] for c in results if n in results[c]}
                    if not check(n, worst(n, have)[1]):
                        failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
