# Algem: D-band transmit driver macro on IHP SG13G2

Algem is a transmit driver macro for a short-range radio chip on IHP SG13G2. It amplifies from
125 to 145 GHz from a 1.2 V RF rail with three common-emitter npn13G2 stages, each inside a
three-element Gmax embedding, between lumped-line matches to 50 ohm. A beta-helper bias mirror
on the 3.3 V I/O rail biases every base from a reference current, so the stages' currents track
a replica transistor over process, temperature and the rail. One enable pin sleeps the macro
between bursts. It is delivered as hand-written ngspice netlists with its benches; the output
stage's layout and a Verilog-A model come next (see the open items below).

## Block diagram

```
          VCC 1.2 V (RF rail, through its feed)              VDDIO 3.3 V   IREF    EN (1.2 V CMOS)
            |            |             |           |               |         |       |
RFIN -[match_in]-[stage1]-[match_12]-[stage2]-[match_23]-[stage3]-[match_out]- RFOUT |
 50 ohm   DC block  core1   stub+bypass  core2   stub+bypass  pa_out   stub+bypass      |
                     ^      +damping      ^      +damping      ^ (stage-3 core +       |
                     |                    |                    |  bias mirror)         |
                     +------- VB (rppd base feeds, Nx units each) <-- bias mirror <----+---+
                     +------- ENB_LV (lv shunts at each base) <------------ enable <-------+
```

Blocks, one file each: `models/tline.spice` (the lumped line), `cells/core1.spice`,
`cells/core2.spice`, `cells/pa_out.spice` (stage-3 core, Qref with its cascode, the hv
follower, switch and clamps, Ccomp, VB and VCC decoupling), `cells/enable.spice`; the levels
above in `circuit/` (`stage1..3`, `match_in`, `match_12`, `match_23`, `match_out`, `algem`).
The embedding is sized by `design/gmax.py` (writes `design/gmax_values.spice`), the matches by
`design/match.py` (writes `design/match_values.spice`); both files are generated and say so.

## Results

From `signoff run signoff/algem.toml` as `.ci/run` ran it on a clean clone at commit 63d7c80
(its `spec/table.md`), every figure on the **schematic** (transistors; no block is drawn or extracted yet). Corners: tt (1.2 V,
3.3 V, 27 C), slow_cold and slow_hot (ss/wcs, 1.1 V, 3.0 V, -20/85 C), fast_cold and fast_hot
(ff/bcs, 1.3 V, 3.6 V, -20/85 C).

| Row | Limit | Worst | Where | Range over corners | Status |
|---|---|---|---|---|---|
| Gain of a 135 GHz tone after enable, transient, tt | >= 10 dB | 19.2 dB | tt | | met, schematic |
| The same, every corner | >= 10 dB | 11.0 dB | slow_hot | 11.0 to 26.2 | met, schematic |
| S21, least from 125 to 145 GHz | >= 10 dB | 10.3 dB | slow_hot | 10.3 to 26.8 | met, schematic |
| S21, least, 10 mismatch samples (tt) | >= 10 dB | 18.4 dB | tt sample 7 | 18.4 to 19.8 | met, schematic |
| 3 dB bandwidth (tt) | >= 20 GHz | 34.6 GHz | tt | | met, schematic |
| Rollett K, least, 1-300 GHz | > 1 | 34.5 | fast_cold | 34.5 to 227 | met, schematic |
| \|Delta\|, greatest, 1-300 GHz | < 1 | 0.88 | fast_hot | 0.82 to 0.88 | met, schematic |
| Output P1dB at 135 GHz | >= 0 dBm | -1.71 dBm | slow_hot | -1.71 to 4.42 | **missed**, schematic |
| Gain change across VCC 1.1-1.3 V | <= 1 dB | 0.79 dB | slow_hot | 0.53 to 0.79 | met, schematic |
| Bias-current rejection of VCC ripple, 10 MHz | >= 20 dB | 4.8 dB | fast_cold | 4.8 to 10.0 | **missed**, schematic |
| Wake-up: every Ic within 5% | <= 100 ns | 12.7 ns | slow_cold | 9.1 to 12.7 | met, schematic |
| Off current, both rails, 85 C, every supply corner | <= 2 uA | 0.0041 uA | fast_hot, 1.3 V, 3.0 V | | met, schematic |
| DC power, enabled, idle (tt) | <= 60 mW | 29.6 mW | tt | | met, schematic |
| Bias-loop phase margin | >= 45 deg | 81.3 deg | fast_cold | 81.3 to 97.6 | met, schematic |
| Model peak gain against the transistors | <= 1 dB | | | | not built (model) |
| Model gain 100 ns after enable | <= 1 dB | | | | not built (model) |
| Interstage loops: encirclements of 1 (project's own row) | 0 | 4 | tt | 0 to 4 | **missed**, schematic |
| S11, greatest, 125-145 GHz (stretch) | <= -10 dB | -4.0 dB | fast_cold | -10.1 to -4.0 | stretch, missed |
| Peak Vce of stage 3 at P1dB (reported) | | 1.57 V at tt | | 1.35 to 1.80 | reported |
| PAE at saturation (stretch) | >= 5 % | 4.9 % | slow_hot | 4.9 to 14.3 | stretch, missed |

The verdict of that run was SIGNOFF OPEN: every row that fails is on `signoff/pending`; it
is not signed off. Peak Vce at compression exceeds the card's 1.6 V at fast_cold (1.80 V) and fast_hot.
The open items, each with its best figure and reason, are in `signoff/pending` (CI prints it):
OP1dB at slow_hot, ripple rejection, the interstage count, the model rows, the layout of
pa_out, the Verilog-A model, the planted faults, the flat dual-peak embedding and the datasheet.

## Pins

| pin | level | note |
|---|---|---|
| RFIN, RFOUT | 50 ohm, DC-blocked | benches drive RFIN from a 50 ohm port and load RFOUT with 50 ohm |
| VCC | 1.1-1.3 V | collector rail; its feed from the supply is stated as 0.1-1 ohm with 0.05-0.5 nH (benches: 0.2 ohm, 0.2 nH; sparam's K and Delta are the worst over the range's ends) |
| VDDIO | 3.0-3.6 V | bias mirror and enable's level shifter only (fed as VCC) |
| IREF | 1 mA sunk into the macro | from a source on its own supply, never above VDDIO's maximum; it sits at 1.7-2.0 V (review/op.sp), at least 0.66 V under VDDIO - 0.3 V |
| EN | 1.2 V CMOS, VCC domain | high = on; benches drive it through 1 kohm with 100 ps edges |
| GND | | emitters and substrate |

## Tools and commands

The project needs the sign-off command `signoff` (on this machine's image), ngspice, the IHP
SG13G2 kit under `$PDK_ROOT`, python3 with the packages in `requirements.txt`, and make.
`signoff` is the project's sign-off: the last line of `signoff run` is its verdict, and only
**SIGNOFF PASS** is signed off (SIGNOFF OPEN means that everything that fails is on
`signoff/pending`).

    make            # the main job: the whole amplifier's function bench at tt, printing its gain
    make test       # pytest, then `signoff run` whole on each configuration in signoff/ (what CI runs)

While designing, one bench at one corner: `signoff sim signoff/algem.toml BENCH --corner tt`.
`make design` re-runs the two design scripts; `make review` runs the review runs recorded in
`doc/design_review.rst`. CI (`.ci/run`) installs what it uses, prints the open items, runs
`make test`, each bench's run time and its own wall time.

## Documents

- `doc/design_review.rst`: the review of the plan (R1-R10, S1-S3), each case's fix and the run
  that covers it, with what it printed.
- `doc/failures.rst`: each design failure met, with its cause and fix.
- `doc/figures/gmax_curves.png`: X1 and X3 against X2 at both peaks (design/gmax.py).
