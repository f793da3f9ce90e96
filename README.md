# Algem: D-band transmit driver macro on IHP SG13G2

Algem is a transmit driver macro for a short-range radio chip on IHP SG13G2. It amplifies from
125 to 145 GHz from a 1.2 V RF rail with three common-emitter npn13G2 stages, each inside a
three-element Gmax embedding, between lumped-line matches to 50 ohm. A beta-helper bias mirror
on the 3.3 V I/O rail biases every base from a reference current, so the stages' currents track
a replica transistor over process, temperature and the rail. One enable pin sleeps the macro
between bursts. You get it as hand-written ngspice netlists with their benches, and the
output stage with its bias mirror (pa_out) as a drawn layout: `layout/pa_out.py` (klayout.db)
draws it, and every bench of the macro simulates its C-only extraction with the inductances of
its drawn RF routes. A Verilog-A model (`model/algem.va`, compiled with OpenVAF), fitted at each
corner to the transistor macro, stands for it in your long sweeps; read the datasheet,
[`doc/datasheet.rst`](doc/datasheet.rst), before you integrate it.

## Block diagram

```
          VCC 1.2 V (RF rail, through its feed)              VDDIO 3.3 V   IREF    EN (1.2 V CMOS)
            |            |             |           |               |         |       |
RFIN -[match_in]-[stage1]-[match_12]-[stage2]-[match_23]-[stage3]-[match_out]- RFOUT |
 50 ohm   DC block  core1   stub+bypass  core2   stub+bypass  pa_out   stub+bypass      |
                     ^      +damping      ^      +damping      ^ (stage-3 core +       |
                     |                    |                    |  bias mirror)         |
                     +------- VB (split rppd base feeds, Nx units each) <-- mirror <----+---+
                     +------- ENB_LV (lv shunts at each base) <------------ enable <-------+
```

You find one block in each file: `models/tline.spice` (the lumped line), `cells/core1.spice`,
`cells/core2.spice`, `cells/pa_out.spice` (stage-3 core in two Nx=5 halves, Qref with its
cascode, the hv follower, switch and clamps, Ccomp, VB and VCC decoupling: kit devices only,
drawn by `layout/pa_out.py`), `cells/enable.spice`; the levels above in `circuit/`
(`stage1..3`, `match_in`, `match_12`, `match_23`, `match_out`, `algem`); `circuit/stage3.spice`
holds the wire inductances around pa_out's pins. The datasheet lists each block's ports. Each
base feed is split at its middle, where a cold injection with little lag (under 0.4 ns) gives
every base about the same ripple per transistor unit as Qref's, so the bias loop removes the
rail's ripple as a common change (doc/design_review.rst, V2; the ripple bench runs a transient,
so the transistors' self-heating is in its figure); Qref's share enters through a 6.5 kohm rppd,
which keeps the VCC feed's inductive answer to the stages' current out of the bias loop near its
unity gain. Do not edit the sizes by hand: `design/gmax.py` sizes the embedding (writes
`design/gmax_values.spice`), `design/match.py` the matches (writes `design/match_values.spice`),
and `layout/pa_out.py` the drawn routes' inductances (writes `layout/pa_out_routes.spice`);
these files are generated and say so.

In the drawn pa_out, each stage-3 half's base and collector strips are widened into plates with
cut arrays on every via level and TopVia1 arrays into the TopMetal1 base and collector buses.
The emitters' strips run to all four landings, which go down on Metal2-5 with cut arrays on
every level to seams over a Metal1-5 ground bar; the lines return on that bar, and Qref's
emitter shares the return. The seams are the one part of the return that the cell cannot hold
as a separate net (e3 and gnd stay apart for LVS): `circuit/stage3.spice` carries them. The
damped VCC decoupling sits east of the npn row beside the vccd pin (a 20 um loop); Ccomp and the
VB decoupling reach their MIMs through cut arrays and straps, and each of these branches has
its own pin (vcdc, irz, vbc), joined to its net in `circuit/stage3.spice` through the branch's
drawn R and L. `layout/pa_out_fill.py` fills the cell outside the RF core to the kit's global
densities (signoff's density check runs on pa_out). `layout/pa_out.py` (with
`layout/pa_out_stacks.py` and `layout/pa_out_draw.py`) prints every DC path's current against
the process specification's limits, stage 3 drawn for 30.2 mA (1.2 times its largest average
current, 25.2 mA in saturation at fast_cold), and refuses to write the GDS while a drawn path
is over. It writes into the generated include each route's inductance and each path's series
resistance, with the kit's parasitic-resistor temperature coefficient (TC1 3.53e-3 per K):
base 0.217 ohm (0.262 ohm at 85 C), collector 0.242 (0.291), emitter return 0.179 (0.215) with
2.85 pH. The emitter misses its 0.1 ohm aim (the kit cell's own emitter Via1 is 0.113 ohm of
it; `signoff/pending`). Run `make review-stacks` and `make review-supply` for the review runs
of these paths (doc/design_review.rst, F1, F2, F4).

## Results

The figures below come from `.ci/run` on a clean clone (empty HOME, shared/ beside it) at
commit 8243604: its `build/signoff/*/spec/table.md` and `values.csv`, kept in
`doc/records/run_8243604/`; 2702 s of wall time on 8 cores, 233 CPU-min of benches
(`tools/bench_times.py`), pytest 330 passed. Every stage and Qref run at 1.5 mA per npn13G2
unit (IREF 1.5 mA, `design/bias.py`), and stage 3 is drawn layout-true with its return and
supply paths (`layout/pa_out.py`). To read the View column: every row of `signoff/algem.toml`
simulates pa_out **extracted** (Magic, C only, plus `layout/pa_out_routes.spice`: the drawn
routes' inductance and the drawn paths' series resistance with its temperature coefficient)
with core 1, core 2 and enable on the schematic (their via stacks as estimated wire resistance);
signoff's own table calls such a run "schematic", since not every cell is drawn. Corners: tt
(1.2 V, 3.3 V, 27 C), slow_cold and slow_hot (ss/wcs, 1.1 V, 3.0 V, -20/85 C), fast_cold and
fast_hot (ff/bcs, 1.3 V, 3.6 V, -20/85 C). Margin: the worst figure's distance from the limit,
positive when met.

| Row | Limit | Worst | Where | Margin | Range over corners | View | Status |
|---|---|---|---|---|---|---|---|
| Gain of a 135 GHz tone after enable, transient, tt | >= 10 dB | 19.14 dB | tt | +9.14 dB | | pa_out extracted | met |
| The same, every corner | >= 10 dB | 11.33 dB | slow_hot | +1.33 dB | 11.33 to 26.14 | pa_out extracted | met |
| S21, least from 125 to 145 GHz | >= 10 dB | 10.11 dB | slow_hot | +0.11 dB | 10.11 to 24.78 | pa_out extracted | met |
| S21, least, 10 mismatch samples at tt and slow_hot | >= 10 dB | 8.44 dB | slow_hot sample 6 | -1.56 dB | tt 16.94 to 18.45; slow_hot 8.44 to 10.76 | pa_out extracted | **missed** (out of reach) |
| S21, least, MIM and rppd fast against slow transistors, 85 C, 1.1 V, 3.0 V (`signoff/crossings.toml`) | >= 10 dB | 9.51 dB | x_rc_fast_dev_slow_hot | -0.49 dB | | pa_out extracted | **missed** |
| 3 dB bandwidth (tt) | >= 20 GHz | 30.8 GHz | tt | +10.8 GHz | | pa_out extracted | met |
| Rollett K, least, 1-300 GHz | > 1 | 18.1 | fast_cold | +17.1 | 18.1 to 38.9 | pa_out extracted | met |
| \|Delta\|, greatest, 1-300 GHz | < 1 | 0.875 | fast_hot | +0.125 | 0.817 to 0.875 | pa_out extracted | met |
| Output P1dB at 135 GHz | >= 0 dBm | 0.52 dBm | slow_hot | +0.52 dB | 0.52 to 6.67 | pa_out extracted | met |
| Output P1dB, 5 mismatch samples at slow_hot | >= 0 dBm | 0.45 dBm | slow_hot sample 5 | +0.45 dB | 0.45 to 0.98 | pa_out extracted | met on these five seeds only |
| Output P1dB, 20 mismatch samples at slow_hot (`signoff/mismatch.toml`) | >= 0 dBm | -0.32 dBm | slow_hot sample 15 | -0.32 dB | -0.32 to 1.31 | pa_out extracted | **missed** |
| Gain change across VCC 1.1-1.3 V | <= 1 dB | 0.916 dB | slow_hot | +0.084 dB | 0.544 to 0.916 | pa_out extracted | met |
| Bias-current rejection of VCC ripple, 10 MHz, by transient | >= 20 dB | 21.4 dB | fast_cold | +1.4 dB | 21.4 to 38.0 | pa_out extracted | met |
| The same at fast_cold with VDDIO 3.0 V, VCC 1.1 and 1.3 V | >= 20 dB | 21.0 dB | fast_cold, 1.3 V, 3.0 V | +1.0 dB | 21.0 to 24.2 | pa_out extracted | met |
| The same, passives slow against fast transistors, -20 C, 1.3 V (`signoff/crossings.toml`) | >= 20 dB | 23.3 dB | VDDIO 3.0 V | +3.3 dB | 23.3 to 23.7 | pa_out extracted | met |
| Wake-up: every Ic within 5% | <= 100 ns | 11.2 ns | slow_cold | +88.8 ns | 8.0 to 11.2 | pa_out extracted | met |
| Off current, both rails, 85 C, every supply corner | <= 2 uA | 0.0077 uA | fast_hot, 1.3 V, 3.6 V | +1.99 uA | | pa_out extracted | met |
| DC power, enabled, idle (tt) | <= 60 mW | 43.3 mW | tt | +16.7 mW | | pa_out extracted | met |
| Bias-loop phase margin, least over the VCC feed's nominal and its range's four ends | >= 45 deg | 60.5 deg | fast_cold | +15.5 deg | 60.5 to 95.2 | pa_out extracted | met |
| Kick: late ring over earlier ring (project's own row) | <= 1 | 0.707 | fast_cold | +0.293 | 0.117 to 0.707 | pa_out extracted | met |
| pa_out alone: stage 3's Ic within 5% after its enable inputs | <= 100 ns | 9.6 ns | slow_cold | +90.4 ns | 6.1 to 9.6 | pa_out alone, extracted | met |
| pa_out: DRC errors (density included) / LVS (38767 um2) | 0 / match | 0 / match | | | | drawn | met |
| Model peak gain against the transistors (model fitted at each corner, pa_out extracted) | <= 1 dB | 0.115 dB | slow_cold | +0.885 dB | 0.009 to 0.115 | model | met |
| Model gain 100 ns after enable, against settled | <= 1 dB | 0.0001 dB | every corner | +1.000 dB | | model | met |
| S11, greatest, 125-145 GHz (stretch) | <= -10 dB | -2.3 dB | fast_cold | -7.7 dB | -5.3 to -2.3 | pa_out extracted | stretch, missed |
| PAE at saturation (stretch) | >= 5 % | 5.22 % | slow_hot | +0.22 % | 5.22 to 12.42 | pa_out extracted | stretch, met |
| Peak Vce of stage 3 at P1dB (reported) | | 1.92 V | fast_cold | | 1.43 to 1.92 | pa_out extracted | reported |

The kick figure at fast_cold is benches/kick.py's 1 nV floor over the early ring at s1i (1.415 nV
at 38-40 ns): the ring at 58-60 ns is 0.14 nV, under the floor, at every node there, so the
figure is the early ring's size, not a growth.

The verdicts of that run, as printed on each log's last line: `SIGNOFF OPEN algem (not signed
off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals`
(18 of the spec check's 19 items passed; the one that fails, S21 in mismatch, is on
`signoff/pending`), `SIGNOFF OPEN crossings (not signed off): 1 passed; open: spec` (the S21
row at the fast-MIM crossing misses and is on `signoff/pending`), `SIGNOFF OPEN mismatch (not
signed off): 1 passed; open: spec` (OP1dB over 20 draws at slow_hot misses and is on
`signoff/pending`) and `SIGNOFF PASS pa_out: 6 passed; not applicable: lef, rebuilt, goals`
(DRC with density, LVS, extraction, its wake row and the planted LVS fault).
The macro is not signed off: only SIGNOFF PASS is, so plan for the open rows. All three
planted faults are caught: core 2's X2 strapped inside its lines fails the S21 row (5.25 dB at
slow_hot); core 1's cold-injection MIM typed with a 168 um side for 16.8 um, the fault that
must move a figure of the model, fails the model's wake row (276.93 dB at fast_cold: stage 1
wakes 100-140 ns late, and the model's gain 100 ns after enable is far under its settled
gain); the layout fault fails LVS.

The output P1dB row in mismatch is met on its five fixed seeds only (+0.45 dBm at least). Over
20 fixed seeds at slow_hot, the five among them (`signoff/mismatch.toml`), one sample misses:
sample 15, -0.32 dBm, where stage 2, the driver that sets the compression at slow_hot, sits at
0.885 of its mirror ratio (the operating points read at 6fb636e, doc/failures.rst, "OP1dB over
more mismatch draws"). Each npn13G2 instance draws its own area factor against the one-unit
Qref; the row stays open on `signoff/pending` with its seven recorded attempts.

S21 misses its 10 dB at 9.51 dB where the MIM and rppd sit at their fast corner against slow
transistors, at 85 C and the low supplies (`signoff/crossings.toml`). The MIM's 10% lower
capacitance lowers the band, most of it through the embeddings' X2. X2 cannot grow, since K
then falls under 1 at the opposite crossing; four attempts are recorded in `signoff/pending`
and doc/failures.rst.

S21 in mismatch at slow_hot is out of reach single-ended: the kit draws one area factor per
npn13G2 instance, a stage's draw either way lowers the least band edge, and ten of ten samples
at 10 dB need about 11.5 dB of nominal (doc/records/s21_min_db_mc/analysis.rst, with the
records of the attempts; `make review-mismatch`). The differential version carries that margin.
The nominal S21 at slow_hot keeps only 0.11 dB over its row with the return and supply paths
drawn; at the process specification's maximum via and sheet resistances it read 9.70 dB on the
earlier matches (`make review-stacks` at af8ed2a, doc/design_review.rst), so that row holds at
the target figures only.

Peak Vce of stage 3 at compression (1.92 V at fast_cold) is over the 1.7 V limit that the
datasheet's absolute maximum ratings take (review/bvcer.sp: a unit fed as built stops drawing
base current at 1.83-1.91 V at fast_cold): at the fast corners keep the input power under -23.7
dBm (fast_cold) and -18.7 dBm (fast_hot), below the input 1 dB point (review/absmax.sp at
ce3342c). You find the open items, each with its figure, reason and recorded
attempts, in `signoff/pending` (CI prints it): S21 under mismatch at slow_hot and at the
fast-MIM crossing; OP1dB over 20 mismatch draws at slow_hot; the
emitter return's resistance over its 0.1 ohm aim; the interstage count, undecided at one plane (no row holds it: the kick row decides); the flat dual-peak embedding (shown out of
reach single-ended: doc/design_review.rst); the closing of the corners; and the differential
version (algem_d, pa_out_d), not built. `make review-stacks`, `make review-supply`, `make
review-mismatch`, `make integrator` and `make crossings` are the review runs recorded in
doc/design_review.rst and the datasheet.

## Known issues

- signoff's DRC does not report the kit's wide-line space rules M2.e-M5.e (0.24 um beside a
  line wider than 0.39 um over a parallel run of more than 1.0 um): it passed pa_out at 620f7f4
  with 20 such gaps on Metal2-5 (now redrawn). The kit's own run_drc.py reports none either:
  its check measures each metal against its own wide part in shielded mode, where the wide
  part's edges, lying on the metal's own, hide every neighbour. Its M1.e (0.22 um beside a
  Metal1 line wider than 0.3 um) is written the same way. `layout/wide_space.py` runs the same
  separation with shielding off on Metal1-5, and `make test` fails on any gap in
  build/gds/pa_out.gds (tests/test_wide_space.py, with its known-answer cases); it found none
  in `.ci/run` at 8243604. The pa_out DRC row in the table above is signoff's reading, without
  these rules.

## Pins

| pin | level | note |
|---|---|---|
| RFIN, RFOUT | 50 ohm, DC-blocked | benches drive RFIN from a 50 ohm port and load RFOUT with 50 ohm |
| VCC | 1.1-1.3 V at the VCC pin | collector rail; its feed from the supply is stated as 0.1-1 ohm with 0.05-0.5 nH (benches: 0.2 ohm, 0.2 nH; sparam's K and Delta and the loop bench's phase margin are the worst over the range's ends); raise the supply by the feed's drop so that the pin stays within the range |
| VDDIO | 3.0-3.6 V at the pin | bias mirror and enable's level shifter only (fed as VCC) |
| IREF | 1.5 mA sunk into the macro (1.5 mA per npn13G2 unit times Qref's one unit, `design/bias.py`) | from a current source on its own supply of 3.0-3.6 V (never above VDDIO's maximum) that holds 1.5 mA within 1% with the pin up to its supply less 0.6 V (2.4 V at 3.0 V); the pin sits at 1.76-2.16 V (review/op.sp, schematic), at least 0.54 V under VDDIO - 0.3 V. The benches' irefsrc (benches/lib/sources.spice) meets this at VDDIO 3.0 V. The bias-loop margin and the rail-step figures hold with the benches' irefsrc, an sg13_hv_pmos mirror of 800 um by 1 um; capacitance that your source or its route adds at IREF lowers the margin, so keep it no larger than that mirror's. The S21 row at slow_hot needs IREF no lower than 1% under 1.5 mA (the datasheet's IREF accuracy) |
| EN | 1.2 V CMOS, VCC domain | high = on; benches drive it through 1 kohm with 100 ps edges |
| GND | | emitters and substrate |

## Tools and commands

You need the sign-off command `signoff` (on this machine's image), ngspice, KLayout,
OpenVAF (the model's compiler), the IHP SG13G2 kit under `$PDK_ROOT`, python3 with the packages
in `requirements.txt`, and make.
`signoff` is the project's sign-off: the last line of `signoff run` is its verdict, and only
**SIGNOFF PASS** is signed off (SIGNOFF OPEN means that everything that fails is on
`signoff/pending`).

    make            # the main job: the whole amplifier's function bench at tt, printing its gain
    make test       # draw and extract pa_out, compile the model, pytest, then `signoff run`
                    # whole on each configuration in signoff/ (what CI runs): signoff/algem.toml
                    # (the macro, and the model against it), signoff/pa_out.toml (pa_out
                    # drawn: DRC, LVS, its wake row extracted), signoff/crossings.toml (rows at
                    # crossings of the ranges) and signoff/mismatch.toml (OP1dB at slow_hot over
                    # 20 mismatch draws)

While you design, run one bench at one corner: `signoff sim signoff/algem.toml BENCH --corner
tt`. `make layout` draws pa_out (build/gds/pa_out.gds, never committed) and rewrites the
generated route include; `make figures` draws its picture. `make design` refits the matches on
the stages with pa_out extracted (`design/match.py`; it refuses, and writes nothing, a fit whose
least S21 at any design corner falls under the values it starts from); `make embedding` reruns
the embedding (`design/gmax.py`) first. The review runs recorded in `doc/design_review.rst`:
`make review` (operating points, sequencing, base ripple, cores, thermal coupling, the
lengthened base route), `make review-stacks` (S21 at slow_hot with stage 3's drawn
resistances, without them, with the base stack doubled, with the return at 5 pH, and S21 and
OP1dB at the process specification's maximum figures), `make review-supply` (kick and K at
fast_cold with the decoupling loop's inductance doubled), `make review-mismatch` (each
npn13G2's area at 0.9 and 1.1 in turn, and 100 samples of S21's band edges at slow_hot) and
`make crossings` (each block's shortest benches at the crossings of the specification's
ranges). `make integrator` runs the review runs for the datasheet's ratings, one at a time
(log: build/integrator.log): the peak Vce against breakdown (review/bvcer.sp,
review/absmax.sp), S22 and the input impedance from 125 to 145 GHz (rec_sp, then
review/s22_zin.py writes doc/s22_zin.rst), sparam and p1db with IREF at 0.9 and 1.1 of its
nominal (review/iref_scaled.py), and the gain while VCC steps by 100 mV (review/railstep.sp,
review/railstep.py). `make model` compiles `model/algem.va` into build/model/algem.osdi
(every bench of signoff/algem.toml loads it; the model bench fits and runs it); `make sweeps`
runs the model's long sweeps, `make datasheet-records` and `make plots` the datasheet's runs
and figures. CI (`.ci/run`) installs what it uses, prints the open items, runs `make` once
(the main job, as on a fresh clone), then `make test`, each bench's run time and its own wall
time. Every target that simulates depends on what it needs (the layout and its route include,
the model), so you can run each on a fresh clone.

## Documents

- `doc/datasheet.rst`: the datasheet: pins, operating conditions, every row of the
  specification with its least, typical and greatest figure, margin and view, and the main curves
  (`make datasheet-records`, then `make plots`); the model's sweeps are in `doc/sweeps.rst`
  (`make sweeps`).
- `doc/design_review.rst`: the reviews of the plan (R1-R10, S1-S3, V1-V5, W1-W5 and F1-F5 of
  its revisions), each case's fix and the run that covers it, with what it printed; the record
  of closing the corners (gain, dual peak, output power, ripple, stability, crossings).
- `doc/records/`: the recorded sign-off runs behind the README's and the datasheet's tables,
  and the records of the attempts on the row held out of reach (`s21_min_db_mc/`).
- `doc/failures.rst`: each design failure met, with its cause and fix, and the sizing trials
  behind the netlists' sizes.
- `doc/s22_zin.rst`: S22 and the input impedance from 125 to 145 GHz at the five corners,
  generated by review/s22_zin.py from the rec_sp runs (`make integrator`).
- `doc/figures/gmax_curves.png`: X1 and X3 against X2 at both peaks (design/gmax.py).
- `doc/figures/pa_out_layout.png`: the drawn pa_out (layout/plot.py, from layout/pa_out.py's GDS).
