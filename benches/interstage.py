"""Interstage loop bench."""
import math
import os
import re
import subprocess
import sys

import numpy as np

# K at the outer ports can stay above 1 while a loop between two stages grows, so each plane
# between two blocks is looked at both ways: Za into the RFIN side, Zb into the RFOUT side,
# each ended by 50 ohm. A natural frequency there is a root of 1 - L, L = Ga Gb.
Z0 = 50.0
F_LO = 0.1e9
F_HI = 300e9
POINTS_PER_DECADE = 1000      # fine enough that arg(1 - L) steps under MAX_STEP_DEG
CHAIN = ["match_in", "stage1", "match_12", "stage2", "match_23", "stage3", "match_out"]
MAX_STEP_DEG = 60.0           # a larger step between points leaves the count undecided


class Undecided(Exception):
    """The data cannot decide the count: the bench must fail."""


# ---------------------------------------------------------------- the netlist cut
def read_subckt(text, name):
    """Lines of `.subckt name ... .ends` in text (continuations joined), and the lines before."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    start = end = None
    for i, line in enumerate(lines):
        words = line.split()
        if start is None and len(words) >= 2 and words[0].lower() == ".subckt" \
                and words[1].lower() == name:
            start = i
        elif start is not None and words and words[0].lower() == ".ends":
            end = i
            break
    if start is None or end is None:
        raise ValueError(f"no complete .subckt {name} in the netlist")
    return lines[:start], lines[start:end + 1]


def chain_planes(body):
    """[(net, rfin_side_instance, rfout_side_instance)] between the chain's blocks, in order."""
    inst = {}
    for line in body:
        words = line.split()
        if words and words[0][0].lower() == "x" and words[-1].lower() in CHAIN:
            if words[-1].lower() in inst:
                raise ValueError(f"block {words[-1]} is instantiated twice")
            inst[words[-1].lower()] = words
    missing = [b for b in CHAIN if b not in inst]
    if missing:
        raise ValueError(f"the chain lacks {', '.join(missing)}")
    planes = []
    for left, right in zip(CHAIN, CHAIN[1:]):
        out_net, in_net = inst[left][2].lower(), inst[right][1].lower()
        if out_net != in_net:
            raise ValueError(f"{left}'s output {out_net} is not {right}'s input {in_net}")
        planes.append((out_net, inst[left][0], inst[right][0]))
    return planes


def cut_algem(text, plane, root):
    """The netlist text with a copy `algem_cut` in which `plane` is cut and probed: the
    RFOUT-side block gets its own net, joined by a 0 V probe, and 1 A AC is injected at the
    RFIN side. Only bench elements are added; the IP is unchanged."""
    # Read the block and the lines before it
    before, body = read_subckt(text, "algem")
    net, _, right = plane
    out = []
    # Make the includes absolute
    for line in before:
        words = line.split()
        if words and words[0].lower() == ".include":
            path = words[1].strip("'\"")
            if not os.path.isabs(path):
                path = os.path.join(root, path)
            line = f".include {path}"
        out.append(line)
    # Rename the copy, split the net, add the probe and the injection
    for line in body:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            words[1] = "algem_cut"
            line = " ".join(words)
        elif words and words[0] == right:
            words[1] = net + "_cutr"       # the RFOUT-side block's own copy of the net
            line = " ".join(words)
        elif words and words[0].lower() == ".ends":
            out.append(f"vprobe_cut {net} {net}_cutr dc 0")
            out.append(f"iinj_cut 0 {net} dc 0 ac 1")
        out.append(line)
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------- the measurement
def facing_impedances(v, i_probe, i_inj=1.0):
    """Za (RFIN side) and Zb (RFOUT side) at a node fed by i_inj and split by a probe that
    carries i_probe into the RFOUT side."""
    v = np.asarray(v, dtype=complex)
    ib = np.asarray(i_probe, dtype=complex)
    ia = i_inj - ib
    return v / ia, v / ib


def gamma(z, z0=Z0):
    return (z - z0) / (z + z0)


def winding(freq, loop):
    """Signed times the Nyquist contour of `loop` (given for f > 0 only) winds about 1,
    counter-clockwise positive; raises Undecided when the data cannot decide."""
    # By the argument principle the count is P - Z: Z the chain's right half-plane natural
    # frequencies, P the poles of the sides ended by 50 ohm. Clockwise (negative) proves an
    # oscillation; counter-clockwise says a side has poles and leaves Z undecided.
    # Check the sweep
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if freq.ndim != 1 or freq.size < 3 or freq.size != loop.size:
        raise Undecided("the sweep has too few points, or frequencies and values differ in count")
    if np.any(np.diff(freq) <= 0) or not np.all(np.isfinite(loop)):
        raise Undecided("the sweep is not increasing, or holds a value that is not finite")
    # Require |L| < 1 at both ends, where the contour closes through DC and infinity
    for end, value in (("lowest", loop[0]), ("highest", loop[-1])):
        if abs(value) >= 1:
            raise Undecided(f"|L| = {abs(value):.3g} at the {end} frequency: the contour's closure "
                            "through DC or infinity is unknown")
    # Unwrap arg(1 - L); a step over MAX_STEP_DEG is too coarse to count
    d = 1.0 - loop
    phase = np.unwrap(np.angle(d))
    steps = np.abs(np.diff(phase))
    if np.any(steps > math.radians(MAX_STEP_DEG)):
        k = int(np.argmax(steps))
        raise Undecided(f"arg(1 - L) steps {math.degrees(steps[k]):.0f} deg near "
                        f"{freq[k] / 1e9:.3g} GHz: the sweep is too coarse to count")
    # Complete the contour by symmetry, L(-jw) = conj L(jw)
    total = 2 * (phase[-1] - phase[0]) + 2 * np.angle(d[0]) - 2 * np.angle(d[-1])
    turns = total / (2 * math.pi)
    n = round(turns)
    if abs(turns - n) > 0.05:
        raise Undecided(f"the winding {turns:.3f} is not near a whole number")
    return int(n)


def read_wrdata(path):
    """freq, v, i_probe from ngspice `wrdata` of [v, i] for a complex (AC) plot."""
    if not os.path.isfile(path):
        raise Undecided(f"{path}: no data (the simulation did not write it)")
    rows = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            if not line.strip():
                continue
            try:
                vals = [float(x) for x in line.split()]
            except ValueError:
                raise Undecided(f"{path}:{n}: a line that is not numbers: {line.strip()[:60]}")
            if len(vals) != 6:
                raise Undecided(f"{path}:{n}: {len(vals)} columns where 6 are written")
            rows.append(vals)
    if not rows:
        raise Undecided(f"{path}: empty")
    a = np.array(rows)
    return a[:, 0], a[:, 1] + 1j * a[:, 2], a[:, 4] + 1j * a[:, 5]


# ---------------------------------------------------------------- the runs
DECK = """interstage plane {net}
.include {header}
.include {netlist}
.include {root}/benches/lib/sources.spice
.include {cut}
* bench: supplies through their feeds, IREF from its own supply, EN high through 1 kohm
vvcc vccs 0 {{vdd}}
xfvcc vccs vcc railfeed
vvio vios 0 {{vddio}}
xfvio vios vddio railfeed
viref irs 0 {{vddio}}
xiref iref irs 0 irefsrc
ven ens 0 {{vdd}}
ren ens en 1k
* RF ends: 50 ohm at the input (the source) and at the output (the load)
rsrc rfin 0 50
rload rfout 0 50
xdut rfin rfout vcc vddio iref en 0 algem_cut
.control
set num_threads=1
save v(xdut.{net}) i(v.xdut.vprobe_cut)
ac dec {ppd} {flo} {fhi}
let vn = v(xdut.{net})
let ip = i(v.xdut.vprobe_cut)
wrdata {data} vn ip
.endc
.end
"""


def spiceinit(folder, root):
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                       "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", f"setcs sourcepath = ( $sourcepath '{root}' )"]
    for osdi in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        lines.append(f"osdi {os.path.join(kit, osdi)}")
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("\n".join(lines) + "\n")


def run_plane(plane, text, root, folder, header, netlist):
    net = plane[0]
    # Write the cut netlist and the plane's deck
    cut = os.path.join(folder, f"cut_{net}.spice")
    with open(cut, "w") as f:
        f.write(cut_algem(text, plane, root))
    data = os.path.join(folder, f"plane_{net}.dat")
    if os.path.exists(data):
        os.remove(data)
    deck = os.path.join(folder, f"plane_{net}.sp")
    with open(deck, "w") as f:
        f.write(DECK.format(net=net, header=header, netlist=netlist, root=root, cut=cut,
                            ppd=POINTS_PER_DECADE, flo=F_LO, fhi=F_HI, data=data))
    # Run ngspice; an error leaves the count undecided
    print(f"interstage: plane {net}", file=sys.stderr)
    log = os.path.join(folder, f"plane_{net}.log")
    with open(log, "w") as f:
        r = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=f, stderr=subprocess.STDOUT)
    text_log = open(log).read()
    if r.returncode != 0 or re.search(r"^\s*Error", text_log, re.M):
        raise Undecided(f"ngspice failed at plane {net}; see {log}")
    return read_wrdata(data)


def main():
    root = os.getcwd()
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        print("interstage: run by signoff: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST unset",
              file=sys.stderr)
        return 2
    # Count each plane (about 12 s at tt on one thread for the six)
    try:
        text = open(os.path.join(root, "circuit", "algem.spice")).read()
        _, body = read_subckt(text, "algem")
        planes = chain_planes(body)
        spiceinit(folder, root)
        worst_n, worst_d = 0, math.inf
        for plane in planes:
            freq, v, ip = run_plane(plane, text, root, folder, header, netlist)
            za, zb = facing_impedances(v, ip)
            loop = gamma(za) * gamma(zb)
            n = winding(freq, loop)
            d = float(np.min(np.abs(1 - loop)))
            k = int(np.argmin(np.abs(1 - loop)))
            way = ("none" if n == 0 else
                   f"{n} counter-clockwise: a side ended by 50 ohm has poles, the chain's are not decided"
                   if n > 0 else f"{-n} clockwise: the chain oscillates at this plane")
            print(f"plane {plane[0]} ({plane[1]} | {plane[2]}): winding {n:+d} ({way}); "
                  f"least |1-L| {d:.3f} at {freq[k] / 1e9:.1f} GHz")
            worst_n, worst_d = max(worst_n, abs(n)), min(worst_d, d)
    except (Undecided, ValueError, OSError) as err:
        print(f"interstage: {err}", file=sys.stderr)
        return 1
    # Print the figures: the largest count either way, the least |1 - L|
    print(f"encirclements = {worst_n}")
    print(f"min_distance = {worst_d:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
