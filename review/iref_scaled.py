"""A bench with the reference current scaled."""
import os
import re
import subprocess
import sys

IREFSRC = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+irefsrc\b(.*)$", re.I)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class DeckError(Exception):
    """The deck cannot be rewritten or its run cannot be used: the bench fails."""


# Keep the deck's irefsrc line, move its output to OUT_s, and add (IREF_SCALE - 1) times its
# current from SUP at OUT through a 0 V probe and a CCCS: no current is written here. The
# added part is ideal, which the pin's 1.7-2.0 V never tests.
def scale_deck(text, scale, root):
    """The deck text with its one irefsrc's output scaled by `scale` and absolute includes."""
    if not (scale > 0):
        raise DeckError(f"iref_scale {scale!r} is not a positive number")
    lines = text.split("\n")
    found = [i for i, l in enumerate(lines) if IREFSRC.match(l.strip())]
    if len(found) != 1:
        raise DeckError(f"{len(found)} irefsrc instances in the deck; expected one")
    i = found[0]
    name, out, sup, gnd, rest = IREFSRC.match(lines[i].strip()).groups()
    lines[i:i + 1] = [
        f"{name} {out}_s {sup} {gnd} irefsrc{rest}",
        f"* review/iref_scaled.py: the reference's output times {scale:g}",
        f"virsc {out}_s {out} dc 0",
        f"firsc {sup} {out} virsc {scale - 1:.9g}",
    ]
    for k, line in enumerate(lines):
        m = re.match(r"^(\.include|\.lib)\s+(\S+)(.*)$", line.strip(), re.I)
        if m and not os.path.isabs(m.group(2).strip('"')):
            lines[k] = f"{m.group(1)} {os.path.join(root, m.group(2).strip(chr(34)))}{m.group(3)}"
    return "\n".join(lines)


def check_log(text):
    """Raise DeckError on an ngspice error or a failed operating point."""
    for line in text.splitlines():
        s = line.strip()
        if re.match(r"(error|fatal)\b", s, re.I) or "Transient op" in s or \
                re.search(r"simulation\(s\) aborted|timestep too small", s, re.I):
            raise DeckError(f"ngspice: {s[:120]}")


# Run by signoff as a command bench: python3 review/iref_scaled.py BENCH. IREF_SCALE comes
# from --at iref_scale=... (SIGNOFF_IREF_SCALE), 1 when unset. CPU: the bench's own.
def main(argv):
    if len(argv) != 2:
        print("usage: python3 review/iref_scaled.py BENCH", file=sys.stderr)
        return 2
    bench = argv[1]
    root = os.getcwd()
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        print("iref_scaled: run by signoff: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST unset",
              file=sys.stderr)
        return 2
    try:
        scale = float(os.environ.get("SIGNOFF_IREF_SCALE", "1"))
        src = os.path.join(root, "benches", bench + ".sp")
        print(f"iref_scaled: {bench} with IREF times {scale:g}", file=sys.stderr)
        text = scale_deck(open(src).read(), scale, root)
        lines = text.split("\n")
        lines[1:1] = [f".include {os.path.abspath(header)}", f".include {os.path.abspath(netlist)}"]
        deck = os.path.join(folder, f"{bench}_iref.sp")
        with open(deck, "w") as f:
            f.write("\n".join(lines))
        log = os.path.join(folder, f"{bench}_iref.log")
        with open(log, "w") as f:
            r = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=f,
                               stderr=subprocess.STDOUT)
        out = open(log, errors="replace").read()
        if r.returncode != 0:
            raise DeckError(f"ngspice exited {r.returncode}; see {log}")
        check_log(out)
        figs = [l.strip() for l in out.splitlines() if FIGURE.match(l)]
        if not figs:
            raise DeckError(f"the bench printed no figure; see {log}")
    except (DeckError, OSError, ValueError) as err:
        print(f"iref_scaled: {type(err).__name__}: {err}", file=sys.stderr)
        return 1
    for line in out.splitlines():
        if line.startswith(f"{bench}") or line.startswith("p1db:"):
            print(line)
    print(f"iref_scale = {scale:g}")
    for l in figs:
        print(l)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
