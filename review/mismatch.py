#!/usr/bin/env python3
"""Mismatch review

Usage: python3 review/mismatch.py edges | area | summary VALUES.CSV [--nominal DB]
"""
import math
import os
import re
import subprocess
import sys

import numpy as np

SIGMA = 0.1                      # the kit's area draw: agauss(1, 0.1, 1)
# Name the review row and corner that `summary` reads
REVIEW_ROW, REVIEW_CORNER = "s21_edge_min_review", "slow_hot"
F_LO, F_HI, F_STEP = 125e9, 145e9, 1e9
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class ReviewError(Exception):
    """A deck, a table or a netlist that the review cannot use: it fails."""


DECK = """\
Algem mismatch review: S21 from 125 to 145 GHz
.include {header}
.include {netlist}
{extra}.include {root}/benches/lib/sources.spice
.include {root}/circuit/algem.spice
* the rails through their feed (benches/sparam.sp's nominal)
vvcc vccs 0 {{vdd}}
xfvcc vccs vcc railfeed
vvio vios 0 {{vddio}}
xfvio vios vddio railfeed
* the reference current, from its own supply at {{vddio}}
vref refs 0 {{vddio}}
xiref iref refs 0 irefsrc
* EN high through 1 kohm
ven ens 0 {{vdd}}
ren ens en 1k
* 50 ohm ports
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50
xdut rfin rfout vcc vddio iref en 0 algem
.control
set wr_singlescale
sp lin {n} {f_lo:g} {f_hi:g}
wrdata {table} S_2_1
.endc
.end
"""


# ---------------------------------------------------------------- the netlist
def npn_instances(text):
    """[(subckt, instance, line index)] of a netlist's npn13G2 instances, in order."""
    out, sub = [], None
    # Track the subcircuit; take an X line's last non-parameter token as its model
    for i, line in enumerate(text.splitlines()):
        tok = line.split()
        if not tok:
            continue
        head = tok[0].lower()
        if head == ".subckt" and len(tok) > 1:
            sub = tok[1]
        elif head == ".ends":
            sub = None
        elif head.startswith("x"):
            names = [t for t in tok[1:] if "=" not in t]
            if names and names[-1].lower() == "npn13g2":
                out.append((sub or "", tok[0], i))
    return out


def instance_key(sub, inst):
    """SUBCKT_INSTANCE in lower-case word characters, a figure-name key."""
    return re.sub(r"\W", "_", f"{sub}_{inst}".lower()).strip("_")


def with_area(text, line_index, qa):
    """The netlist with one npn13G2 instance made an npn13G2_qa of area factor qa."""
    lines = text.splitlines()
    tok = lines[line_index].split()
    models = [k for k, t in enumerate(tok) if "=" not in t and t.lower() == "npn13g2"]
    if not tok or not tok[0].lower().startswith("x") or not models:
        raise ReviewError(f"line {line_index + 1} is not an npn13G2 instance")
    tok[models[-1]] = "npn13G2_qa"
    lines[line_index] = " ".join(tok + [f"qa={qa:g}"])
    return "\n".join(lines) + "\n"


def hbt_library(header):
    """(file, section) of the kit's HBT models that the header's cornerHBT.lib includes."""
    # Find the header's section
    m = re.search(r"^\.lib\s+(\S*cornerHBT\.lib)\s+(\S+)", header, re.M | re.I)
    if not m:
        raise ReviewError("the header has no cornerHBT.lib section")
    path, section = m.group(1).strip("'\""), m.group(2)
    try:
        corner = open(path, encoding="latin-1").read()
    except OSError as err:
        raise ReviewError(f"{path}: {err}")
    # Find the one file the section includes
    body = re.search(r"^\.lib\s+%s\s*$(.*?)^\.endl" % re.escape(section), corner,
                     re.M | re.S | re.I)
    if not body:
        raise ReviewError(f"{path}: no section {section}")
    inc = re.findall(r"^\.include\s+(\S+)", body.group(1), re.M | re.I)
    if len(inc) != 1:
        raise ReviewError(f"{path}: section {section} includes {len(inc)} files, not one")
    return os.path.join(os.path.dirname(path), inc[0].strip("'\"")), section


def area_subckt(lib_text):
    """The kit's nominal npn13G2 renamed npn13G2_qa, its device given area=qa (qa=1)."""
    m = re.search(r"^\.subckt\s+npn13G2\s.*?^\.ends\s+npn13G2\s*$", lib_text,
                  re.M | re.S | re.I)
    if not m:
        raise ReviewError("the HBT library has no npn13G2 subcircuit")
    # Rename it, add qa and give it to the device
    lines = m.group(0).splitlines()
    out, params, device = [], 0, 0
    for line in lines:
        low = line.lower()
        if low.startswith(".subckt"):
            line = re.sub(r"npn13G2", "npn13G2_qa", line, count=1, flags=re.I)
        elif low.startswith(".ends"):
            line = ".ends npn13G2_qa"
        elif low.startswith(".param nx=") and not params:
            line += " qa=1"
            params += 1
        elif low.startswith("qnpn13g2 "):
            if "area=" in low:
                raise ReviewError("the npn13G2 device already has an area (a mismatch "
                                  "section): the area review runs on nominal models")
            line += " area=qa"
            device += 1
        out.append(line)
    if params != 1 or device != 1:
        raise ReviewError("the npn13G2 subcircuit's .param or device line was not found")
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------- a run
def s21_table(path):
    """(frequency, complex S21) of a wrdata table written with wr_singlescale."""
    if not os.path.isfile(path):
        raise ReviewError(f"{path}: no table (the simulation did not write it)")
    try:
        a = np.loadtxt(path, ndmin=2)
    except ValueError as err:
        raise ReviewError(f"{path}: garbled: {err}")
    if a.shape[0] < 2 or a.shape[1] != 3 or not np.all(np.isfinite(a)):
        raise ReviewError(f"{path}: not rows of frequency, Re S21, Im S21")
    return a[:, 0], a[:, 1] + 1j * a[:, 2]


def edges(freq, s21):
    """S21 [dB] at 125 and 145 GHz, the least edge, and the least over the band."""
    freq = np.asarray(freq, float)
    db = 20 * np.log10(np.abs(np.asarray(s21)))
    i_lo, i_hi = int(np.argmin(np.abs(freq - F_LO))), int(np.argmin(np.abs(freq - F_HI)))
    if abs(freq[i_lo] - F_LO) > 1e6 or abs(freq[i_hi] - F_HI) > 1e6:
        raise ReviewError("the table has no point at 125 or 145 GHz")
    band = (freq >= F_LO - 1e6) & (freq <= F_HI + 1e6)
    if not np.all(np.isfinite(db[band])):
        raise ReviewError("S21 is zero or not finite in the band")
    return {"s21_125_db": float(db[i_lo]), "s21_145_db": float(db[i_hi]),
            "s21_edge_min_db": float(min(db[i_lo], db[i_hi])),
            "s21_min_db": float(np.min(db[band]))}


def check_log(text, name):
    for line in text.splitlines():
        s = line.strip()
        if re.match(r"(error|fatal)\b", s, re.I) or re.search(r"\bsimulation\(s\) aborted", s,
                                                               re.I):
            raise ReviewError(f"{name}: ngspice: {s[:120]}")


def run(folder, name, header, netlist_text, root, extra=""):
    """edges() of NAME.sp, written with its own copy of the netlist and run in folder."""
    # Write the netlist and the deck
    print(f"mismatch: running {name}", file=sys.stderr)
    netlist = os.path.join(folder, name + "_cells.spice")
    with open(netlist, "w") as f:
        f.write(netlist_text)
    table = name + ".txt"
    deck = os.path.join(folder, name + ".sp")
    n = int(round((F_HI - F_LO) / F_STEP)) + 1
    with open(deck, "w") as f:
        f.write(DECK.format(header=header, netlist=netlist, extra=extra, root=root, n=n,
                            f_lo=F_LO, f_hi=F_HI, table=table))
    # Run it on a fresh table, then check its log
    tpath = os.path.join(folder, table)
    if os.path.exists(tpath):
        os.remove(tpath)
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as f:
        r = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=f, stderr=subprocess.STDOUT)
    text = open(log, errors="replace").read()
    if r.returncode != 0:
        raise ReviewError(f"{name}: ngspice exited {r.returncode}; see {log}")
    check_log(text, name)
    return edges(*s21_table(tpath))


def environment():
    folder, header, netlist = (os.environ.get(k) for k in
                               ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    if not (folder and header and netlist):
        raise ReviewError("run by signoff: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST unset")
    return os.path.abspath(folder), os.path.abspath(header), os.path.abspath(netlist)


def bench_edges(root):
    folder, header, netlist = environment()
    e = run(folder, "edges", header, open(netlist).read(), root)
    for k, v in e.items():
        print(f"{k} = {v:.4f}")


def per_sigma(lo, hi):
    """Move per sigma of draw from 1 - SIGMA (lo) to 1 + SIGMA (hi)."""
    return (hi - lo) / 2


def bench_area(root):
    folder, header, netlist = environment()
    # Refuse a mismatch section
    htext = open(header).read()
    lib, section = hbt_library(htext)
    if section.lower().endswith("mismatch"):
        raise ReviewError(f"the header's HBT section is {section}: run the area review at "
                          "nominal models (--samples 0)")
    # Copy the kit's npn13G2 with an area factor (Latin-1: a comment's byte is not UTF-8)
    sub = area_subckt(open(lib, encoding="latin-1").read())
    qa_lib = os.path.join(folder, "npn13g2_qa.spice")
    with open(qa_lib, "w", encoding="latin-1") as f:
        f.write("* the kit's npn13G2 (%s) with its area factor qa, for this review only\n"
                % lib + sub)
    extra = f".include {qa_lib}\n"
    # Run the nominal, then each instance at both ends
    text = open(netlist).read()
    inst = npn_instances(text)
    if not inst:
        raise ReviewError("the netlist has no npn13G2 instance")
    nom = run(folder, "nominal", header, text, root)
    for k, v in nom.items():
        print(f"nominal_{k} = {v:.4f}")
    for sub_name, name, i in inst:
        key = instance_key(sub_name, name)
        lo = run(folder, f"{key}_lo", header, with_area(text, i, 1 - SIGMA), root, extra)
        hi = run(folder, f"{key}_hi", header, with_area(text, i, 1 + SIGMA), root, extra)
        print(f"{key}_lo_s21_125_db = {lo['s21_125_db']:.4f}")
        print(f"{key}_lo_s21_145_db = {lo['s21_145_db']:.4f}")
        print(f"{key}_hi_s21_125_db = {hi['s21_125_db']:.4f}")
        print(f"{key}_hi_s21_145_db = {hi['s21_145_db']:.4f}")
        print(f"{key}_d145_per_sigma_db = {per_sigma(lo['s21_145_db'], hi['s21_145_db']):.4f}")
        print(f"{key}_d125_per_sigma_db = {per_sigma(lo['s21_125_db'], hi['s21_125_db']):.4f}")
        print(f"{key}_edge_min_lo_db = {lo['s21_edge_min_db']:.4f}")
        print(f"{key}_edge_min_hi_db = {hi['s21_edge_min_db']:.4f}")


# ---------------------------------------------------------------- the samples
def sample_stats(values, nominal):
    """Count, mean, sigma (n - 1), least and its sample, and both less the nominal."""
    if len(values) < 2:
        raise ReviewError("fewer than two samples")
    s = np.array([v for _, v in values], float)
    if not np.all(np.isfinite(s)) or not math.isfinite(nominal):
        raise ReviewError("a sample's figure or the nominal is not finite")
    i = int(np.argmin(s))
    return {"count": len(s), "mean": float(np.mean(s)), "sigma": float(np.std(s, ddof=1)),
            "least": float(s[i]), "least_sample": values[i][0],
            "mean_less_nominal": float(np.mean(s) - nominal),
            "least_less_nominal": float(s[i] - nominal),
            "under": int(np.count_nonzero(s < nominal))}


def read_values(path, row, corner):
    """([(sample, value)], nominal or None) of one row at one corner of spec/values.csv."""
    import csv
    try:
        with open(path, newline="") as f:
            rows = list(csv.DictReader(f))
    except OSError as err:
        raise ReviewError(f"{path}: {err}")
    if not rows:
        raise ReviewError(f"{path}: no rows")
    need = {"row", "where", "value"}
    if not need <= set(rows[0]):
        raise ReviewError(f"{path}: columns {sorted(rows[0])}, not {sorted(need)}")
    # Take "CORNER sample N" as a sample, "CORNER" as the nominal
    out, nominal = [], None
    pat = re.compile(r"^%s(?: sample (\d+))?$" % re.escape(corner))
    for r in rows:
        m = pat.match((r["where"] or "").strip())
        if r["row"] != row or not m:
            continue
        try:
            val = float(r["value"])
        except (TypeError, ValueError):
            raise ReviewError(f"{path}: a garbled value for {row} at {r['where']}: {r['value']}")
        if m.group(1) is None:
            nominal = val
        else:
            out.append((int(m.group(1)), val))
    if not out:
        raise ReviewError(f"{path}: no samples of {row} at {corner}")
    return sorted(out), nominal


def summary(argv):
    """Print the samples' statistics of the review row at slow_hot."""
    if len(argv) < 1:
        raise ReviewError("usage: python3 review/mismatch.py summary VALUES.CSV [--nominal DB]")
    nominal = None
    if "--nominal" in argv:
        try:
            nominal = float(argv[argv.index("--nominal") + 1])
        except (IndexError, ValueError):
            raise ReviewError("--nominal needs a number in dB")
    # Read the samples and the nominal
    values, nom0 = read_values(argv[0], REVIEW_ROW, REVIEW_CORNER)
    nominal = nom0 if nominal is None else nominal
    if nominal is None:
        raise ReviewError("no nominal in the run: give --nominal DB")
    # Print the statistics
    st = sample_stats(values, nominal)
    print(f"samples = {st['count']}")
    print(f"nominal_db = {nominal:.4f}")
    for k in ("mean", "sigma", "least", "mean_less_nominal", "least_less_nominal"):
        print(f"{k}_db = {st[k]:.4f}")
    print(f"least_sample = {st['least_sample']}")
    print(f"under_nominal = {st['under']}")
    print(f"under_10db = {sum(1 for _, v in values if v < 10.0)}")


def main(argv):
    root = os.getcwd()
    try:
        if argv[:1] == ["edges"]:
            bench_edges(root)
        elif argv[:1] == ["area"]:
            bench_area(root)
        elif argv[:1] == ["summary"]:
            summary(argv[1:])
        else:
            print(__doc__.split("\n\n")[-1].strip(), file=sys.stderr)
            return 2
    except (ReviewError, OSError) as err:
        print(f"mismatch: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
