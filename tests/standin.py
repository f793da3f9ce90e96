"""Bench decks on stand-ins."""
import os
import subprocess

# Replace each named .include of the IP by a stand-in from tests/cases/, the bench sources by
# their absolute path, and add the tt header a sign-off deck gets (vdd 1.2 V, vddio 3.3 V,
# 27 C, the kit's HV MOS models, iref_nom) after the title; run ngspice -b on one thread.
ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK, "ihp-sg13g2", "libs.tech", "ngspice")
VDD, VDDIO = 1.2, 3.3
# the reference current that a sign-off deck's header gives irefsrc (design/gmax_values.spice's
# iref_nom): the stand-ins' known answers are worked out at 1 mA
IREF_NOM = 1e-3
SOURCES = ".include benches/lib/sources.spice"


def deck(path, standins, params=None, drop=()):
    """The text of ROOT/path with each `.include` line of `standins` replaced by its stand-in
    file and each line of `drop` taken out; every such line must stand in the deck once."""
    lines = open(os.path.join(ROOT, path)).read().split("\n")
    for inc in list(standins) + list(drop) + [SOURCES]:
        assert [l.strip() for l in lines].count(inc) == 1, f"{path} no longer holds '{inc}' once"
    new = {**{inc: ".include " + f for inc, f in standins.items()},
           SOURCES: ".include " + os.path.join(ROOT, "benches", "lib", "sources.spice")}
    lines = [new.get(l.strip(), l) for l in lines if l.strip() not in drop]
    header = [".lib " + os.path.join(KIT, "models", "cornerMOShv.lib") + " mos_tt",
              ".temp 27", ".param vdd=%g" % VDD, ".param vddio=%g" % VDDIO,
              ".param iref_nom=%g" % IREF_NOM]
    header += [".param %s=%r" % kv for kv in (params or {}).items()]
    return "\n".join(lines[:1] + header + lines[1:])


def run(text, tmp_path, timeout=60):
    """Run a deck in tmp_path with one thread and the kit's compiled models (irefsrc's
    sg13_hv_pmos is PSP 103); returns (stdout, stderr)."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    osdi = os.path.join(KIT, "osdi")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n" + "".join(
        "osdi '%s'\n" % os.path.join(osdi, f) for f in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")))
    (tmp_path / "run.sp").write_text(text)
    r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                       timeout=timeout, env=dict(os.environ, HOME=str(tmp_path)))
    return r.stdout, r.stderr
