Algem datasheet: D-band transmit driver macro on IHP SG13G2
=============================================================

Algem is a transmit driver macro for a short-range radio chip on IHP SG13G2. It amplifies from
125 to 145 GHz between 50 ohm ports with three common-emitter npn13G2 stages, each inside a
three-element Gmax embedding, between lumped-line matches. Its RF stages run from a 1.2 V rail;
a beta-helper bias mirror on the 3.3 V I/O rail sets every stage's collector current from a
reference current IREF, so the currents track a replica transistor over process, temperature
and the rail. One enable pin EN sleeps the whole macro between bursts. It is delivered as
hand-written ngspice netlists with their benches; the output stage with its bias mirror
(pa_out) is a drawn layout, and every figure here simulates pa_out's C-only extraction with
the inductances of its drawn RF routes, with core 1, core 2 and the enable cell on the
schematic. A Verilog-A model (``model/algem.va``) stands for the macro in system runs.

Before you integrate it, note that the macro is **not signed off**: the last sign-off run
ended ``SIGNOFF OPEN`` (every failing row is on ``signoff/pending``). S21 misses its limit
under mismatch at slow_hot and where the MIM's fast corner meets slow transistors at 85 C
(below); you get each figure as the run printed it.

Pins
----

===========  =========================  ==============================================================
pin          level                      note
===========  =========================  ==============================================================
RFIN, RFOUT  50 ohm, DC-blocked         the benches drive RFIN from a 50 ohm port and load RFOUT with
                                        50 ohm
VCC          1.1-1.3 V at the VCC pin   collector rail of the three stages (the RF rail); its feed
                                        from the supply is stated as 0.1-1 ohm with 0.05-0.5 nH
                                        (benches: 0.2 ohm, 0.2 nH; K, Delta and the bias loop's
                                        margin are the worst over the range's ends); raise the
                                        supply by the feed's drop so that the pin stays within the
                                        range
VDDIO        3.0-3.6 V at the pin       bias mirror and the enable level shifter only
IREF         1.5 mA sunk into the       from a source on its own 3.0-3.6 V supply (never above
             macro                      VDDIO's maximum) that holds 1.5 mA within 1% up to 0.6 V
                                        under that supply; the pin sits at 1.76-2.16 V; IREF is
                                        sunk in every state; the bias-loop margin and the
                                        rail-step figures hold with the benches' irefsrc, an
                                        sg13_hv_pmos mirror of 800 um by 1 um; capacitance that
                                        your source or its route adds at IREF lowers the margin,
                                        so keep it no larger than that mirror's
EN           1.2 V CMOS, VCC domain     high = on; the benches drive it through 1 kohm with 100 ps
                                        edges
GND                                     emitters and substrate; one ground
===========  =========================  ==============================================================

Block ports
-----------

If you simulate a block on its own, connect its ports in this order (the ``.subckt`` line of
its file):

=============================  =================================  ===============================================
block (file)                   ports                              meaning
=============================  =================================  ===============================================
algem (circuit/algem.spice)    rfin rfout vcc vddio iref en gnd   the pins above
core1 (cells/core1.spice)      in b c out vb vccd enb_lv gnd      in, out: the embedding's outer nodes (X2 hangs
                                                                  between them); b, c: the device's base and
                                                                  collector; vb: the bias mirror's output (each
                                                                  base voltage driven through R_B); vccd: the
                                                                  decoupled VCC node, the cold injection's
                                                                  source; enb_lv: high while off (the shunt pulls
                                                                  the base to ground); gnd: emitter return and
                                                                  substrate
core2 (cells/core2.spice)      in b c out vb enb_lv gnd           as core1's, without vccd (its injection comes
                                                                  from out, which is at VCC below RF)
enable (cells/enable.spice)    en enb_lv enb_hv vcc vddio gnd     en: 1.2 V CMOS, VCC domain, high = on; enb_lv:
                                                                  high while off, on VCC, for the lv base shunts;
                                                                  enb_hv: high while off, on VDDIO, for the
                                                                  mirror's hv PMOS series switch and the hv NMOS
                                                                  clamp that holds X low
stage1 (circuit/)              in out vb vccd enb_lv gnd          the stage's input and output (the embedding's
                                                                  outer nodes), the rest as core1's
stage2 (circuit/)              in out vb enb_lv gnd               the same, the rest as core2's
pa_out (cells/pa_out.spice)    in b c out e3 vb iref vccd vddio   in, out: X2's plates; b, c: stage 3's base and
                               enb_hv enb_lv gnd vcdc irz vbc     collector; e3: stage 3's and Qref's emitters,
                                                                  apart from gnd (circuit/stage3.spice holds the
                                                                  return's R and L and its join to gnd); vb: the
                                                                  mirror's output; iref: IREF, sunk into it;
                                                                  vccd: the decoupled VCC node; vddio: the 3.3 V
                                                                  bias rail; enb_hv, enb_lv: high while off
                                                                  (VDDIO and VCC domains); gnd: substrate and
                                                                  ground; vcdc, irz, vbc: the VCC decoupling's,
                                                                  Ccomp's and the VB decoupling's branch ends,
                                                                  which circuit/stage3.spice joins to vccd, iref
                                                                  and vb through each branch's drawn R and L
stage3 (circuit/)              in out vb iref vcc vccd vddio      in, out: the stage's input and output (X1's and
                               enb_hv enb_lv gnd                  X3's outer ends); vcc: the RF rail, routed to
                                                                  vccd; the rest as pa_out's
match_in (circuit/)            rfin out gnd                       the 50 ohm pin, stage 1's input
match_12, match_23 (circuit/)  in out vccd gnd                    in: the upstream stage's output (its collector
                                                                  through X3, at VCC); out: the next stage's
                                                                  input (at Vbe); vccd: the decoupled VCC node in
                                                                  pa_out
match_out (circuit/)           in rfout vccd gnd                  stage 3's output, the 50 ohm pin, vccd
tline (models/tline.spice)     a b                                the line's two ends; its return is node 0;
                                                                  parameters z0 [ohm], deg [degrees at 135 GHz]
                                                                  and q (20 unless stated)
=============================  =================================  ===============================================

Operating conditions
--------------------

==========================  ============================  =============================================
quantity                    range                         note
==========================  ============================  =============================================
RF rail VCC                 1.1-1.3 V at the VCC pin      1.2 V typical; may carry the baseband's ripple
I/O rail VDDIO              3.0-3.6 V at the VDDIO pin    3.3 V typical
temperature                 -20 to 85 C                   27 C typical
reference current IREF      1.5 mA, -1% to +10%           keep IREF no lower than 1% under 1.5 mA
                                                          (below: IREF accuracy)
RF source and load          50 ohm                        band 125 to 145 GHz
==========================  ============================  =============================================

Every figure below is given at the five corners of the specification (its locked
``signoff/algem.limits.toml``), each a combination of the kit's process corner with the ends of
the ranges above:

=========  =======  ===========  ======  ===========  ======  ===========================
corner     process  res/cap/hbt  VCC     VDDIO        temp    why
=========  =======  ===========  ======  ===========  ======  ===========================
tt         tt       typical      1.2 V   3.3 V        27 C    typical
slow_cold  ss       wcs          1.1 V   3.0 V        -20 C   the bias rail's headroom
slow_hot   ss       wcs          1.1 V   3.0 V        85 C    least gain and output power
fast_cold  ff       bcs          1.3 V   3.6 V        -20 C   most gain, least stability margin
fast_hot   ff       bcs          1.3 V   3.6 V        85 C    most leakage and power
=========  =======  ===========  ======  ===========  ======  ===========================

The passives (MIM and rppd) may sit at the other end of their spread from the transistors.
Two such crossings are rows of ``signoff/crossings.toml``:

- **S21 misses its 10 dB where the MIM is at its fast corner against slow transistors** (MOS
  ss, HBT wcs, res and cap bcs, 85 C, VCC 1.1 V, VDDIO 3.0 V): S21 reads 9.51 dB at least
  from 125 to 145 GHz. The MIM's 10% lower capacitance lowers the whole band, mostly
  through the embeddings' X2. The row stays open on ``signoff/pending``, with its four
  attempts. Expect up to 0.5 dB less gain than the limit at 85 C when your wafer's MIM
  runs fast and its transistors slow.
- The ripple rejection at passives slow against fast transistors, -20 C, VCC 1.3 V, VDDIO 3.0
  and 3.6 V: met (below).

Both figures come from ``signoff run signoff/crossings.toml`` in the table's ``.ci/run`` (8243604;
``doc/records/run_8243604/crossings/``), with pa_out extracted. The ripple rejection there is
23.32 dB (VDDIO 3.0 V) and 23.66 dB (3.6 V).

Block diagram
-------------

::

            VCC 1.2 V (RF rail, through its feed)              VDDIO 3.3 V   IREF    EN (1.2 V CMOS)
              |            |             |           |               |         |       |
  RFIN -[match_in]-[stage1]-[match_12]-[stage2]-[match_23]-[stage3]-[match_out]- RFOUT |
   50 ohm   DC block  core1   stub+bypass  core2   stub+bypass  pa_out   stub+bypass      |
                       ^      +damping      ^      +damping      ^ (stage-3 core +       |
                       |                    |                    |  bias mirror)         |
                       +------- VB (split rppd base feeds, Nx units each) <-- mirror <----+---+
                       +------- ENB_LV (lv shunts at each base) <------------ enable <-------+

Stage currents (idle, tt): about 6, 9 and 15 mA; stage 1 has 4 npn13G2 units, stage 2 has 6,
stage 3 two halves of 5, each unit at about IREF, 1.5 mA (``design/bias.py``).

Electrical characteristics
--------------------------

The table gives you one row for every row of the specification, and the project's own kick
row. *Least* and
*greatest* are over what *Over* names: the five corners, the supply and temperature points of
a row that the specification gives at several, or the mismatch samples (fixed seeds) of a
mismatch row. *Typ* is the figure at tt. *Margin* is the worst figure's distance from the
limit, positive when met. *View*: "pa_out extracted" is the whole macro with pa_out's
extraction and core 1, core 2 and enable on the schematic (signoff's own table calls such a run
"schematic", since not every cell is drawn); "pa_out alone, extracted" is pa_out's own
configuration ``signoff/pa_out.toml``; "model" is the Verilog-A model. Rows marked stretch
(S11, PAE at saturation) gate nothing; the peak Vce row is reported, with no limit. The two
model rows are the model bench's figures (``benches/model.py``): the model fitted at each
corner to the transistor macro with pa_out extracted, then simulated.

.. include:: datasheet_table.rst

pa_out as drawn: DRC (with the kit's density rules) no errors and an LVS match (the same
run's ``signoff run signoff/pa_out.toml``: ``SIGNOFF PASS pa_out``). That DRC does not report
the kit's wide-line space rules M2.e-M5.e (the kit's deck writes M1.e alike);
``layout/wide_space.py`` checks these and M1.e in ``make test`` and found no gap on Metal1-5
in the table's ``.ci/run`` (README, Known issues).
Stage 3 is drawn layout-true: every DC path, the emitter return and the supply paths
included, within the process specification's current densities at 1.2 times its largest
current in saturation at fast_cold (30.2 mA for stage 3), and the drawn paths' series
resistance and inductance in ``layout/pa_out_routes.spice``, which every row simulates: base
0.217 ohm, collector 0.242 ohm, emitter return 0.179 ohm and 2.85 pH at 27 C, each resistance
with the kit's parasitic TC1 (0.262, 0.291 and 0.215 ohm at 85 C); the damped VCC
decoupling's loop 16 pH and 0.29 ohm, Ccomp's branch 21.2 ohm and 136 pH, the VB decoupling's
4.7 ohm and 65 pH. The emitter return misses its 0.1 ohm aim (the kit cell's own emitter Via1
is 0.113 ohm of it).

Notes on the rows missed or close, as that run printed them (the reasons and the attempts are on
``signoff/pending``):

- S21 under mismatch at slow_hot is 8.44 dB in the worst of 10 samples (limit 10 dB; 7 of
  the 10 under it), and is out of reach single-ended: the kit draws one area factor per
  npn13G2 instance, and a stage's draw either way lowers the least band edge
  (``doc/records/s21_min_db_mc/analysis.rst``). Nominal S21 at slow_hot is 10.11 dB, 0.11 dB
  over its limit; at the process specification's maximum via and sheet resistances it read
  9.70 dB on the earlier matches (``make review-stacks`` at af8ed2a), so that row holds at the
  target figures only.
- S21 at the crossing of the MIM's fast corner against slow transistors, 85 C, is 9.51 dB
  (``signoff/crossings.toml``; the corner table above).
- Output P1dB under mismatch at slow_hot is met on its five fixed seeds only: +0.45 dBm in
  the worst of five samples (limit 0 dBm; nominal +0.52 dBm). Other draws miss 0 dBm: over 20
  fixed seeds, the five among them, the worst sample reads -0.32 dBm (``signoff/mismatch.toml``
  in the table's ``.ci/run``, ``doc/records/run_8243604/mismatch/``, pa_out extracted; sigma
  0.38 dB). Each stage's device draws its own mismatch against the one-unit replica, so a
  stage's current moves (0.88 to 1.17 times its mirror ratio over the 20 samples, read at
  6fb636e), and at slow_hot stage 2, the driver, sets the compression. The row stays open on
  ``signoff/pending``.
- Stretch: S11 is -2.3 dB at worst (fast_cold) against -10 dB; PAE at saturation is met at
  every corner (5.22 % at slow_hot, the least).
- Peak Vce of stage 3 at its 1 dB compression point is 1.92 V at fast_cold, over the 1.7 V
  limit that the absolute maximum ratings below take.

Absolute maximum ratings
------------------------

===============================================  ==============  ===============================
quantity                                         rating          run
===============================================  ==============  ===============================
available input power at 135 GHz, fast_cold      -23.7 dBm       ``signoff sim review/review.toml
                                                                 absmax --corner fast_cold``
available input power at 135 GHz, fast_hot       -18.7 dBm       the same at fast_hot
stage 3's peak Vce (the limit the ratings take)  1.7 V           ``review/bvcer.sp``, below
VCC                                              1.3 V           the specification's range
VDDIO, and IREF's source supply                  3.6 V           the specification's range
===============================================  ==============  ===============================

The limit on stage 3's peak collector-emitter voltage is taken from the kit's npn13G2 card as
its units are driven here, each base fed through its own R_B unit from a voltage-driven VB.
The process specification gives BVCEO 1.4 V minimum and 1.6 V typical (open base) and BVCBO
3.8 V minimum. An open base is not this circuit's case: with the base fed through its
resistor, avalanche current first cancels the unit's forward base current; above that the
base current reverses into VB, which the mirror's follower cannot sink, and the stages'
currents run away. ``review/bvcer.sp`` (self-heating off at the idle junction temperature,
since an RF peak lasts picoseconds) at 73f4344: at fast_cold the base current reaches zero at
1.907 V through R_B and 1.833 V with the base held, Ic doubles at 2.179 V, and the card's BVCEO
is 1.50 V by the specification's method (1.60 V at tt). The limit is 1.7 V, under every one of
those points. The card's avalanche is the same at every HBT corner; a part at the
specification's BVCEO minimum would have each figure about 0.2 V lower, which this limit does
not cover.

``review/absmax.sp`` steps the 135 GHz tone's available power at fast_cold and fast_hot and
interpolates where the peak reaches the limit: -23.70 dBm at fast_cold and -18.67 dBm at
fast_hot (runs at ce3342c, pa_out extracted). These lie under the input 1 dB compression point
(-19.25 and -15.93 dBm on the same grid): **at the fast corners the macro reaches the limit
before it compresses**, so its output 1 dB point there (+6.67 dBm at fast_cold, sign-off run
8243604) is above its rated output, and you must hold the input under the ratings above, not
under the compression point. In saturation the peak reaches 2.18 V (fast_cold) and 2.04 V
(fast_hot), under BVCBO.

Port impedances
---------------

.. include:: s22_zin.rst

IREF accuracy
-------------

``signoff sim review/review.toml iref_sparam|iref_p1db --corner C --at iref_scale=S`` (the
sparam and p1db benches with the IREF pin's current scaled; pa_out extracted). The slow_hot
rows are from runs at 2aa7cb1, on the redrawn pa_out before xrrep (no DC through it); the
fast_cold rows from runs at 73f4344, on the earlier drawing (not run again):

=========  =====  =================  ==============  ====================
corner     IREF   S21 least, dB      OP1dB, dBm      peak Vce at P1dB, V
=========  =====  =================  ==============  ====================
slow_hot   0.9    9.621              -0.08           1.397
slow_hot   1.0    10.047             +0.48           1.418
slow_hot   1.1    10.259             +0.88           1.433
fast_cold  0.9    23.192             +5.34           1.813
fast_cold  1.0    23.781             +6.10           1.862
fast_cold  1.1    24.276             +6.79           1.910
=========  =====  =================  ==============  ====================

**S21 at slow_hot reaches its 10 dB limit at 0.989 IREF** and OP1dB its 0 dBm at 0.915 IREF
(linear between the points), nominal, without mismatch: hold IREF within -1% of 1.5 mA, which
the source that the pin table asks for (1.5 mA within 1%) just meets. Above it the rows hold
to +10% (DC power rises about 10%; peak Vce at fast_cold by 0.05 V on the earlier drawing).

Rail load steps
---------------

``signoff sim review/review.toml railstep --corner C -j 1`` (``review/railstep.sp`` and
``review/railstep.py``; runs on a clean clone at bbfef6f, the circuit of this datasheet's
table, pa_out extracted): a -30 dBm tone at 135 GHz runs while the VCC source steps by 100 mV
with 1 ns edges, at 40 ns and back at 80 ns, before the rail feed (0.2 ohm, 0.2 nH): down
first at tt and fast_cold, up first at slow_hot, so that VCC stays in 1.1-1.3 V. The gain is
the tone's envelope, demodulated over a sliding one-period window.

=========  =====================  ==========================  ======================
corner     largest excursion, dB  settled within 0.1 dB, ns   static change, dB
=========  =====================  ==========================  ======================
tt         1.35                   4.5                         0.23
slow_hot   1.06                   4.7                         0.31
fast_cold  1.48                   3.9                         0.18
=========  =====================  ==========================  ======================

**The gain moves by up to 1.48 dB (fast_cold), and by more than 1 dB at each corner run**,
more than the 1 dB that the specification allows across the rail's range, for the few
nanoseconds of the edge and its overshoot; the largest excursion follows the step down at
tt and fast_cold and the step back down at slow_hot. The gain is within 0.1 dB 3.9-4.7 ns
after the edge. The step's edge (100 mV in 1 ns) is faster than the bias loop (unity gain
347 MHz at fast_cold on the nominal feed, loop bench at e369823) can follow, and the rail
reaches the bases within the edge: core 1's cold-injection MIM hangs straight from vccd,
stage 3's through 0.65 kohm, and Qref's base follows through its share's 0.25 ns lag
(xrrep with xcrep); this cause is read from the circuit, and no run has isolated it. The
static change (0.18-0.31 dB) is the supply row's kind of figure. No row holds the
excursion: if your baseband steps the rail this fast, expect it.

Curves
------

``doc/plots.py`` draws the curves from the datasheet's record runs on the transistors
(``make datasheet-records``: ``review/datasheet.toml``, which is ``signoff/algem.toml`` with
record benches added; the same five corners, pa_out extracted). Each plot names, at its foot,
the bench, corners and commit that made it.

.. figure:: figures/sparams.png

   S21, S11 and S22 from 1 to 300 GHz at the five corners, 50 ohm ports, EN high, the nominal
   rail feed (0.2 ohm, 0.2 nH). Record deck ``review/records/sp_curves.sp`` (rec_sp), the
   method of ``benches/sparam.sp``.

.. figure:: figures/stability.png

   Rollett K and \|Delta\| from 1 to 300 GHz at the five corners, at the nominal rail feed
   (rec_sp). The sign-off row takes the worst over the nominal feed and the four ends of the
   stated feed range (``benches/sparam.sp``); the table above gives that.

.. figure:: figures/pout.png

   Output power, gain and PAE against available input power at 135 GHz, from a 50 ohm source
   into 50 ohm (rec_pout, ``review/records/pout_curve.sp``: the method of ``benches/p1db.sp``
   in one run, 800 ps levels, -40 dBm then -30 to +6 dBm in 2 dB steps, the fundamental by
   correlation over 20 whole periods; PAE = (Pout - Pavail) / Pdc with Pdc from VCC, VDDIO
   and the IREF pin's current times its supply).

.. figure:: figures/wake.png

   The three stages' collector currents after EN rises (through 1 kohm, 100 ps edge), read
   as ``benches/wake.sp`` reads them (rec_wake, ``review/records/wake_curve.sp``). The dashed
   line is the specification's 100 ns.

.. figure:: figures/pa_out_layout.png

   pa_out as drawn by ``layout/pa_out.py`` (``make figures``).

What the record runs printed
----------------------------

Each record deck prints a few figures beside its curves (the grid of rec_pout is coarser than
the sign-off bench's search, so its op1db_dbm is a check on the curve, not the row's figure;
its pae_max_pct uses 800 ps levels where ``benches/p1db.sp`` uses 300 ps ones, which read PAE a
little high in saturation). rec_wake's settle_ns repeats ``benches/wake.sp``'s arithmetic on
the same run. Against the sign-off run at their commit (ce3342c, ``doc/records/run_ce3342c/``):
rec_pout's op1db_dbm on its 2 dB grid is within 0.10 dB of ``benches/p1db.sp``'s at every
corner (tt 4.19 against 4.15 dBm, slow_hot 0.55 against 0.54 dBm, fast_cold 6.57 against 6.67
dBm), and rec_wake's settle_ns equals the wake row's figure at every corner (8.1 to 11.3 ns).

.. include:: records/record_figures.rst

The model
---------

``model/algem.va`` (OpenVAF, continuous-time) holds the macro's gain against frequency, its
compression, its bias current and its wake-up; ``model/fit.py`` takes its parameters from the
block simulations of the transistor macro at the same corner (``benches/model.py``, the model
bench of ``signoff/algem.toml``, writes them to blocks.json and fits the card). ``make sweeps``
(``model/sweeps.py``) runs that bench at each corner and then the model's long sweeps; its
record is ``doc/sweeps.rst``: at each corner the bench's peak_gain_err_db and
wake_gain_err_db, the model's gain and phase from 100 to 170 GHz, AM-AM and AM-PM at 125, 135
and 145 GHz, output power and PAE at 135 GHz and the gain after enable. In the sign-off run of
the table above the bench printed peak_gain_err_db 0.0053 to 0.1526 dB (fast_hot) and
wake_gain_err_db 0.0001 dB at each of the five corners, both against a limit of 1 dB (met).
The sweeps' record and the model's plots below are from ``make sweeps`` at commit ba4f719,
on the earlier circuit at 1.0 mA a unit (its bench printed 0.0333 to 0.0836 dB then); they
have not been run again on this circuit. The model's compression
is memoryless and real: it has no AM-PM, where the transistors' own stepped tone at 135 GHz
moves the phase by up to 9.4 deg (tt) before saturation (``doc/sweeps.rst``).

How the model bench makes its two figures (``benches/model.py``, one command bench at the
corner). It runs the transistor macro (pa_out extracted) in five plain decks with the other
benches' fixture (rails through their 0.2 ohm, 0.2 nH feed, IREF from irefsrc, EN through
1 kohm with 100 ps edges, 50 ohm ports): S-parameters from 100 to 170 GHz; an operating point
and S21 at 135 GHz with IREF at 1.0, 0.9, 0.8, 0.7 and 0.5 times its nominal; a 135 GHz tone
stepped from -40 to -3 dBm; the wake, EN rising at 200 ns with each stage's Ic recorded for
1.5 us after it; the sleeping bias. ``model/fit.py`` fits the card from these runs
(``python3 model/fit.py BLOCKS.json CARD.spice``): S21 at nine points from 115 to 155 GHz
(the peak is a prediction, never a fitted point), the compression, the bias law and each
stage's wake (a delay and one lag, and a second, slow lag only where one lag leaves an rms
error over 0.03 of the step and the slow part is identified: weight at least 5%, at least 3
times the quick lag, a run of at least 3 of it). Each stage's settled current is its
operating point at the nominal IREF. Then the compiled model runs:

- peak_gain_err_db: the model's greatest \|S21\| from 125 to 145 GHz (1 GHz grid) against
  the transistor macro's, in dB;
- wake_gain_err_db: the model's 135 GHz gain in the window that ends 100 ns after EN rises,
  against the same with EN high throughout.

The model (``module algem_model``, pins RFIN RFOUT VCC VDDIO IREF EN GND) is continuous-time
only. It holds S21 between 50 ohm ports and its ports' reflection at 135 GHz; it has no S12,
no AM-PM, no noise, and its supply currents do not follow the rails. Any failed simulation,
parse or fit exits the bench with no figure.

.. figure:: figures/model_s21.png

   S21 of the model (dashed) against the transistors' (solid, the model bench's own block run,
   pa_out extracted) at the five corners (``doc/plots.py`` from the sweeps' runs).

.. figure:: figures/model_wake.png

   The model's 135 GHz gain after EN rises at the five corners (``model/sim.py`` run_wake);
   dotted, the same with EN high throughout.

How each figure was made
------------------------

==================================  ===========================================================  ======================
figure                              run                                                          view
==================================  ===========================================================  ======================
the table's rows                    ``.ci/run`` on a clean clone at commit 8243604, its          pa_out extracted,
                                    ``signoff run`` of ``signoff/algem.toml`` and
                                    ``signoff/pa_out.toml``; files in                            and model for the
                                    ``doc/records/run_8243604/``; table by                       two model rows
                                    ``doc/datasheet_table.py``
S-parameters, K, \|Delta\|          ``signoff sim review/datasheet.toml rec_sp --corner C``      pa_out extracted
                                    at the five corners (``make datasheet-records``)
Pout, gain, PAE at 135 GHz          ``signoff sim review/datasheet.toml rec_pout --corner C``    pa_out extracted
collector currents after enable     ``signoff sim review/datasheet.toml rec_wake --corner C``    pa_out extracted
model figures                       ``make sweeps`` (``model/sweeps.py``; ``doc/sweeps.rst``)    model
layout                              ``make figures`` (``layout/plot.py``)                        drawn
==================================  ===========================================================  ======================

To regenerate them, run ``make datasheet-records`` (the runs, about an hour on one core:
rec_pout takes about 10 minutes a corner), then ``make plots`` (the table and the PNGs; ``make
plots DATASHEET_RUN=doc/records/RUN`` for another recorded sign-off run).
