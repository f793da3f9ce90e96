Design review
=============

One round of review of the plan before design work, by reviewers who had no part in it and got
only the requirements and the plan (findings R1-R10), and a second reading of the plan and the
specification (cases S1-S3). Nothing was simulated in either review; the table gives each case,
its severity, the fix or the reason for none, the test or run that covers it, and what that run
printed. All runs are on the schematic (pa_out is not drawn yet). ``make review`` runs
``review/run_dc.py`` (review/op.sp and review/sequence.sp at the five locked corners) and
``review/cores.py`` (each stage alone, five corners).

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 26 32

   * - id
     - severity
     - failing case
     - fix
     - covered by, and what it printed
   * - R1
     - high
     - Qref's collector at VB + Vgs of the follower (2.1-2.25 V), above the card's 1.6 V; its
       avalanche current cancels its base current, VB settles low and the stages run at 6-30% of
       their current.
     - hv NMOS cascode from X to Qref's collector, its gate one Vgs above VCC (diode-connected
       hv NMOS on vccd fed by rppd from the switched supply), so Qref's Vce follows VCC.
     - review/op.sp: Qref's Vce 0.83-1.12 V (worst fast_cold 1.124 V); its base current
       positive at every corner (least 0.59 uA, fast_cold); Ic/(N IREF) 1.007-1.072 for the
       three stages. Rows s21_min_db and function (met at every corner).
   * - R2
     - high
     - K = (G+1)^2/(4GU) - 1 off by 2; a margin taken below Gmax leaves every core potentially
       unstable.
     - Margin taken outward from a target K_t, \|A\| = G above Gmax; MAG = G (K_t - sqrt(K_t^2-1)).
     - tests/test_gmax.py: K from the embedded Y is 1 within 1% at A = -Gmax and meets K_t
       within 1%; a target below Gmax is refused (passes). review/cores.py: K at 125/145 GHz.
   * - R3
     - high
     - X1, X3 as pure series reactances leave out the lines' pi shunts and loss.
     - design/gmax.py embeds the full ABCD of the lossy 4-section ladder of models/tline.spice.
     - tests/test_gmax.py: the ladder against an independent cascade at theta >= 40 deg within
       1% (passes). review/cores.py: the K that ngspice gives for each stage alone agrees with
       the script's within 0.3% at every corner.
   * - R4
     - high
     - A margin set at typical does not survive fast_cold (U about 1.9x).
     - Margin set at fast_cold with K_t >= 1.2 there; MAG checked at slow_hot.
     - review/cores.py: least K at 125/145 GHz at fast_cold 1.211 (stage 3, 145 GHz), every
       stage >= 1.2; MAG at slow_hot 4.9-6.3 dB per stage. Row k_min at fast_cold.
   * - R5
     - high
     - Ripple rejection by base-feed degeneration does not close at the fast corners; sizing R_B
       for it breaks headroom at slow_cold.
     - Rejection by tracking: Qref at the stages' density and Vce, base feeds under 3 VT,
       VB <= 1.3 V.
     - review/op.sp: VB 0.84-0.97 V; X at most VDDIO - 0.3 V with 0.66 V to spare at slow_cold.
       Row ripple_rejection_db: first 6.7 dB at tt and 4.8 dB at fast_cold, missed (the
       interstage DC blocks inject ripple that Qref does not see); with equal base ripple per
       unit (V2 below) 23.1 to 28.8 dB, met at every corner (.ci/run at 559c74d).
   * - R6
     - medium
     - Base-feed resistance does not stabilise the cores below the band.
     - Every collector stub ends in a small RF bypass plus a larger cap_cmim through a
       tens-of-ohm rppd, at every stage.
     - review/cores.py: each stage alone has K down to 0.01 at 1 GHz, as expected; with the
       damped stubs the whole amplifier's k_min (1-300 GHz) is at least 34.5 at every corner
       (.ci/run at 63d7c80).
   * - R7
     - medium
     - Bias-loop phase margin about 22 deg at fast_cold.
     - Ccomp at X with a series rppd, sized at fast_cold; fixed sink current for the follower.
     - Row bias_loop_pm_deg: 91.4 deg at tt, 81.3 deg at fast_cold (least), 97.6 deg at
       slow_hot at the first build; after the ripple fix (Qref's ripple share at its base,
       Ccomp's zero lowered) 58.5 deg at fast_cold (least) to 95.8 deg. Row wake_ns: 9.1-12.7 ns
       at the first build, 14.1-20.1 ns now (slow_cold the longest; .ci/run at 559c74d).
   * - R8
     - medium
     - CPU of the whole run with faults near 26-29 min on 8 cores.
     - Model bench <= 3 min, p1db coarse then fine, faults on short benches; CI prints each
       bench's time.
     - tools/bench_times.py in ``make signoff`` prints each bench's runs and seconds; .ci/run
       prints its wall time. From .ci/run on a clean clone at 63d7c80: longest run per bench
       p1db 141 s, function 22 s, wake 6 s, interstage 6 s, sparam 2.2 s, off 2.3 s, power,
       supply, ripple and loop under 1 s; 810 CPU-s in all; 213 s of wall time for the whole
       of .ci/run on 8 cores (pytest included). Every budget of the plan holds.
   * - R9
     - medium
     - VDDIO absent with VCC and IREF on: Qref carries IREF by avalanche at an open base.
     - The cascode's gate bias comes from the VDDIO-switched supply, so without VDDIO the
       cascode is off; the reference's supply never exceeds VDDIO's maximum.
     - review/sequence.sp: VCC first, Qref's peak Vce 0.83-1.12 V; VDDIO first, 1.32-1.48 V
       (it was 1.623 V at fast_cold with an 8 um cascode-gate diode, at wake while Qref carries
       no current; fixed with 24 um). A late VDDIO also caused an inrush into stage 3
       (53-81 mA): fixed by a PMOS clamp on X (stage 3's peak now 10.1-11.6 mA).
   * - R10
     - medium
     - The embedding amplifies Cbc's change across the rail into about 0.9 dB over three cores.
     - The script prints each core's d\|A\|/dCbc; bias near peak fmax; designed <= 0.6 dB.
     - design/gmax.py at tt: d\|A\|/dCbc +1.68/+0.52, +1.09/+0.40, +0.37/+0.13 dB per fF (cores
       1-3, 125/145 GHz); about 0.55 dB for 2% of Cbc. Row gain_supply_db: 0.53-0.79 dB over
       the corners (met; over the 0.6 dB design aim at tt, slow_cold, slow_hot and fast_hot).

Second review
-------------

Cases S1-S3.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 26 32

   * - id
     - severity
     - failing case
     - fix
     - covered by, and what it printed
   * - S1
     - high
     - k_min uses only the outer ports of three cascaded stages: a small total S12 can keep K
       above 1 while a loop between stages has growing poles, and no run looks at each core's K
       between the peaks or below the band.
     - benches/interstage.py: at each of the six planes between the chain's blocks, the loop
       L = Ga Gb of the facing reflection coefficients (50 ohm) from 0.1 to 300 GHz, its
       Nyquist winding about 1, counted with its sign; the project's row
       interstage_encirclements wants 0. review/cores.py prints each stage's K and least K over
       1-300 GHz at every corner.
     - Row interstage_encirclements at tt: 4, missed at the first build. Planes s1i, s1o, s2i
       and s3o wind 0; s2o winds +4 and s3i +2, both counter-clockwise, which counts right
       half-plane poles of a side ended by 50 ohm, so those planes' own natural frequencies
       are not decided by it. The row is replaced by the kick row (V1 below), which decides:
       met at every corner; the count stays a bench for a look by hand.
   * - S2
     - high
     - An ideal VCC source makes the collector-feed nodes an AC ground from 1 to 300 GHz: the
       bypass and damping of R6 do nothing in the bench, and stage 3 cannot reach stage 1
       through the rail.
     - The rail's path is stated in the pin table (README: 0.1-1 ohm, 0.05-0.5 nH) and every
       bench feeds VCC and VDDIO through benches/lib/sources.spice's railfeed (0.2 ohm,
       0.2 nH); on chip each stub reaches vccd through its estimated route (40-320 pH);
       sparam takes k_min and delta_max as the worst of the range's ends.
     - Row k_min: least 34.5 (fast_cold) over the range's ends at every corner; delta_max at
       most 0.88 (fast_hot).
   * - S3
     - high
     - Wires carry no inductance in the schematic or in a C-only extraction: 5 pH in stage 3's
       emitter is 4.2 ohm at 135 GHz against 1/gm of 2.6 ohm, and a 40 um strap to X2 adds
       27 ohm in series with the element that sets both peaks.
     - Series inductance estimated from route length (0.8 pH/um) in the emitter returns
       (corek_le: 3.2, 3.2, 2.0 pH), the X2 straps (corek_lx2: 12.8 pH), the RF bypass straps and
       the feed routes; design/gmax.py includes le and lx2 in the embedding it solves.
     - design/gmax.py and review/cores.py (agree within 0.3%); every RF row. Updating the
       inductances from drawn lengths comes with the layout (signoff/pending: pa_out_layout).

Revision 2 review
-----------------

Findings V1-V5.

The second reading of the plan after the first build (revision 2) found five faults; each is
restated here in the project's words with the test or run that covers it and what that run
printed. "Extracted" means pa_out's Magic C-only extraction, which every bench of the macro
now simulates; the other cells are schematic. Row figures named ".ci/run at 559c74d" come from
that clean-clone run (README).

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 26 32

   * - id
     - severity
     - failing case
     - fix
     - covered by, and what it printed
   * - V1
     - high
     - Comparing the late envelope of a kick's response with the early one measures how hard
       the kick struck a mode, not whether it grows: a slowly growing mode started 30 dB
       under the in-band ring reads as a pass for many ns.
     - benches/kick.sp kicks the whole chain, enabled and biased, at the six planes, VB and
       vccd (2 ps, 1 mA, staggered 0.5 ns from 30 ns); benches/kick.py takes out a cubic fit
       over 1 ns (the bias and thermal drift) and compares the ring's RMS at 58-60 ns with
       38-40 ns at every node whose ring stands over a 1 nV floor (a stable chain leaves
       1e-10 to 2e-10 V of rounding there). Row kick_growth (at most 1), one run a corner.
     - tests/test_kick.py: a 5 mV in-band ring with a 20 GHz tone growing with tau = 4.8 ns
       from 30 dB under it reads exp(20/4.8) = 64 within 5% (unstable); a damped ring reads
       under 1; a growth by two reads 2.0 within 3%; a steady tone under a drift 300 times
       larger reads 1.00; a mode growing from under the floor is seen; missing, garbled,
       short or all-silent data fail. Row kick_growth, .ci/run at 559c74d: 0.050 to 0.779,
       met at every corner (a moving average in its place read 2.22 at slow_hot on drift
       under 1 nV, doc/failures.rst).
   * - V2
     - medium-high
     - The same injected current per unit at the middle of a split base feed leaves half of
       stage 2's ripple (5 dB becomes about 11 dB); smaller DC blocks cost over 0.2 dB of S21.
     - Equal base ripple per unit: every base gets the same capacitance to the rail per
       transistor unit (cu, set by stage 2's block and X2, 37.8 fF), stages 1 and 3 through
       cold injections at the middle of split base feeds scaled by (R1 + R2) / R1, Qref
       through a 5 um MIM at its base; the phases matched by rppd lags and a lead on stage 2's
       feed; Ccomp's zero lowered for the loop's margin.
     - review/bases.sp (make review) prints each base's ripple at the five corners: with VB
       held, 374-428 uV per 1% of VCC at the stages' bases and 357-413 uV at Qref's at tt and
       fast_cold (before: 70, 372, 230 and 36 uV at tt). Row ripple_rejection_db, extracted:
       25.2 (tt), 26.4 (slow_cold), 28.8 (slow_hot), 23.1 (fast_cold), 27.4 dB (fast_hot)
       (signoff sim ripple at each corner); S21 cost at most 0.14 dB (fast_cold, schematic).
   * - V3
     - medium-high
     - A C-only extraction gives the routes from pa_out's pins to the device no inductance, so
       the extracted rows read the same for a 5 um or a 40 um base route.
     - layout/pa_out.py writes every RF route it draws (base, collector, emitter, X2 plates)
       as series inductance at 0.8 pH/um into the generated layout/pa_out_routes.spice;
       circuit/stage3.spice puts them at pa_out's pins and shortens X1 and X3 by the same.
       Longest route: the base, 12.71 um (5.08 pH with the two halves in parallel).
     - ``signoff sim review/review.toml sparam --corner tt --at pa3_lb=32e-12`` (a 40 um base
       route): S21 least 17.83 dB against 18.71 dB with the drawn 12.7 um (extracted, the
       matches before their refit on the extracted cell). The emitter bus as drawn (4.16 pH)
       replaced the plan's 2 pH estimate and cost 0.31 dB at tt (doc/failures.rst).
   * - V4
     - medium
     - The pa_out-alone wake row cannot see thermal tracking: each transistor heats only
       itself; heat reaching Qref from stage 3 after 100 ns would move every current.
     - Qref drawn between stage 3's two Nx=5 halves in one orientation with dummies at both
       ends and the same metal over all (10.4 um centre to centre); the pa_wake bench loads
       VB with core 1's and core 2's base feeds. review/thermal.sp couples the thermal nodes
       of the halves and Qref through Rc = Ri Rj / Rm, Rm = 1 / (2 pi k s) with k = 148 W/(m K),
       delayed by s^2 / D (1.35 us at 10.4 um).
     - ``signoff sim review/review.toml thermal`` (schematic pa_out): coupled, Qref runs 0.33 K
       warmer at 10 us (11.63 against 11.30 K at tt) and the stages' currents move 0.57-0.98%
       from 100 ns after EN to 10 us at tt, 0.11-0.21% at slow_hot; uncoupled under 0.06%.
       Inside the 5% band. Row pa_out_wake_ns (signoff/pa_out.toml, extracted), .ci/run at
       559c74d: 10.1 to 14.7 ns (slow_cold the longest), met at every corner.
   * - V5
     - medium-high
     - The output-power margin is thin and the S-parameter mismatch row cannot see it: one
       Qref unit sets 8-10 stage units; 1 mV of offset moves stage 3's current by about 3%.
     - Locked row op1db_dbm_mc (5 samples at slow_hot); p1db prints each stage's
       Ic / (Nx IREF); schematic aim +2 dBm at slow_hot.
     - Not met: OP1dB -2.19 dBm at slow_hot on the schematic (p1db --corner slow_hot, before
       the extracted refit), samples -2.66 to -0.98 dBm; Ic / (Nx IREF) over the samples
       0.864-1.142 (stage 1), 0.967-1.176 (stage 2), 0.932-1.116 (stage 3). Four attempts in
       signoff/pending. A replica of 2-4 units was not tried: Qref at one unit keeps its
       density and heating per unit equal to the stages', which the ripple fix relies on.

Closing the corners
-------------------

Revision 2, parts 1-5.

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - item
     - what was done
     - run, and what it printed
   * - Gain where it is least
     - design/gmax.py characterises the cores from 1 to 299 GHz, stage 3 as two Nx=5 halves;
       ``--networks`` chooses cores 1 and 2 jointly with the networks; design/match.py prints
       each network's loss at tt and slow_hot and refits the matches on the extracted pa_out.
     - Not met. The joint choice gave lower-Q ports (networks 0.3-1.9 dB each) but cores with
       K < 0 near 200 GHz; with a stability rule only the dual-peak points remain. Network
       loss (match.py, worst over the band, extracted pa_out): match_in 2.67, match_12 2.17,
       match_23 3.74, match_out 0.49 dB at tt (9.06 in all against the 4 dB aim); 7.68 in all at
       slow_hot. S21 least at slow_hot 10.25 dB against the 13 dB aim.
   * - Dual peak
     - The embedding as built cannot put A = -G at both peaks: at A = -G the device needs a
       base-collector feedback of (Y21 + G Y12) / (1 + G), a negative capacitance of a few fF
       that grows with frequency, and with series lines for X1 and X3 and a capacitor for X2
       that means a line reactance falling by about 0.85 from 125 to 145 GHz, which a line
       gives only past 90 deg. The closest point is kept.
     - design/gmax.py: core 1 at fast_cold 3.9 dB short of G at 125 GHz and 2.5 dB at 145 GHz;
       MAG per core at tt 9.57 / 9.35 / 8.70 dB at 125 / 135 / 145 GHz (a droop, not two
       peaks); the chain at tt is flat within 1.0 dB from 125 to 145 GHz (match.py's chain
       18.66-19.68 dB). The neutralized differential stage's cross-coupled capacitors give
       exactly this negative capacitance (signoff/pending: dual_peak_embedding).
   * - Output power
     - Higher stage currents (stage 2 at 10 mA, stage 3 at 20 mA), and refits, tried.
     - Not met (signoff/pending: op1db_dbm). Peak Vce at P1dB: 1.77 V at fast_cold (samples
       1.73-1.84 V), 1.68 V at fast_hot. The card's 1.6 V is BVceo; a unit fed through its
       20 kohm R_B unit (/tmp DC sweep, hbt_bcs) keeps a positive base current to 1.85 V at
       -20 C and 1.90 V at 85 C, so the limit stated is 1.8 V at the fast corners: met
       nominally; the highest fast_cold mismatch sample (1.84 V) is over it. No run here shows
       how much the RF peak's shortness adds.
   * - Ripple rejection
     - V2 above.
     - Met at every corner, 23.1 dB least (fast_cold).
   * - Stability between stages
     - V1 above. The 50 ohm count (benches/interstage.py) stays a bench for a look by hand
       (signoff sim only; no row holds it, so signoff run does not run it): a side ended by
       50 ohm can have right half-plane poles of its own, so a counter-clockwise winding
       counts those, not the chain's, and leaves the plane undecided.
     - Row kick_growth, .ci/run on a clean clone at 559c74d: 0.756 (tt), 0.050 (slow_cold),
       0.726 (slow_hot), 0.757 (fast_cold), 0.779 (fast_hot); met at every corner.
   * - Crossings
     - ``make crossings`` (review/review.toml): sparam, loop, ripple, wake and off once at
       slow_cold, at ff/bcs 85 C with VCC 1.1 V and VDDIO 3.0 V, with res and cap wcs against
       ff MOS and bcs HBT, and with res and cap bcs against ss MOS and wcs HBT (typical supply
       and 27 C), pa_out extracted.
     - Every block works and every row of these benches is met there. slow_cold: S21 15.55 dB,
       PM 77.7 deg, ripple 26.4 dB, wake 20.1 ns. Fast and hot at low supply: 19.82 dB, 67.5 deg,
       23.8 dB, 14.3 ns. Passives slow, devices fast: 25.14 dB, K 13.3 (mismatch samples down
       to 3.5), 65.0 deg, 22.2 dB, 20.4 ns; its S11 is -1.2 dB and one sample's 3 dB bandwidth
       11.4 GHz (the row holds bandwidth at tt only). Passives fast, devices slow: 12.19 dB,
       82.5 deg, 28.6 dB, 14.1 ns. Off current at most 0.0042 uA. Before the ripple fix the
       same crossings missed the ripple row (3.2-10.3 dB) and the passives-slow crossing had
       K down to 1.03 in a sample.

Model, fault, datasheet
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - item
     - what was done
     - run, and what it printed
   * - Gain against frequency
     - model/algem.va: three band-pass and two all-pass sections of ddt() states; model/fit.py
       fits them by least squares to the transistors' complex S21 at nine fixed frequencies,
       115-155 GHz in 5 GHz steps. The architecture names five: five complex points hold 10
       real numbers, fewer than the sections' 11 parameters, and two band-pass sections erred
       up to 3.8 dB (doc/failures.rst). The grid never includes a point chosen at the peak,
       so the model's peak is a prediction.
     - Row model_gain_err_db, .ci/run on a clean clone at d0a1fed: 0.0776 (tt), 0.0664
       (slow_cold), 0.061 (slow_hot), 0.0333 (fast_cold), 0.0836 dB (fast_hot); met.
   * - Ports, compression, bias
     - The ports reflect the transistors' S11 and S22 exactly at 135 GHz (a G || C || L each;
       their rms error over 125-145 GHz is written in the card); S21 between 50 ohm ports does
       not depend on them. Compression: ``vsat sgn(v) tanh(|v/vsat|^p)^(1/p)`` through the
       transistors' OP1dB and top-level output; no AM-PM. Rail currents on and off, IREF pin.
     - The model bench's stepped tone reads OP1dB 1.42 dBm at tt where benches/p1db.sp reads
       1.36 (its 0.6 ns levels do not wait out the bias shift): no row reads the model's
       compression. The transistors' own tone moves the phase by up to 9.4 deg at tt; the
       model's by none (doc/sweeps.rst).
   * - Wake
     - One delay state and one lag a stage, fitted to each stage's Ic after EN; the states set
       the stages' current and scale the gain by a law fitted to S21 at 135 GHz against the
       reference current (0.5-1.0 mA), shared equally by the three stages. Since revision 4
       (F3, below) a stage is normalised by its operating-point current and takes a second,
       slow lag where one lag leaves too much and the data identify it.
     - Row model_wake_gain_db at d0a1fed: 0.0001 dB at every corner; met. With the slow lag
       (F3 below): 0.0001 dB at every corner, one lag at every stage.
   * - Model-moving fault
     - tests/faults/core1_injection_density.patch (until revision 4): core 1's cold-injection
       MIM sized with a capacitance density 20 times too low, so stage 1 wakes late. Since
       revision 4, tests/faults/core1_injection_side.patch: the same MIM with a side of 168 um
       for 16.8 um (a decimal slip), so stage 1 jumps to part of its current and creeps.
     - Caught at d0a1fed: model_wake_gain_db 1.7338 dB at fast_cold, 4 of 5 corners over 1 dB
       (0.765 dB at slow_hot). A 54 um square moved the transistors' wake to 125.6 ns at tt
       but the model's gain only 0.28 dB; a 100 um one stopped the fit at slow_hot. At
       1.5 mA per unit not caught (0.5687 dB at tt, model bench on a patched copy at e8433ae).
       The 168 um slip with the revision-4 fit: caught, 1.6056 dB at fast_cold (F3 below).
   * - Datasheet
     - doc/datasheet.rst; its table from the run at d0a1fed (doc/datasheet_table.py), its
       curves from ``make datasheet-records`` on the transistors and ``make sweeps`` on the
       model (doc/plots.py names the run and commit on each plot).
     - The record runs' OP1dB within 0.06 dB of benches/p1db.sp at every corner, their settle
       times equal to the wake row's (doc/datasheet.rst).

Revision 3 review
-----------------

Findings W1-W5 and those of the layout.

Revision 3 of the plan (stage current density, a layout-true stage 3, the differential version
algem_d) was read once more by a reviewer who had no part in it; nothing was simulated in that
reading. W1-W3 concern algem_d, which is not built yet (signoff/pending: algem_d, pa_out_d);
W4 and the findings on the drawn stage 3 are covered below. Runs named "at 7c2b400" are
``signoff run signoff/algem.toml`` or ``signoff sim`` in the work tree at that commit (stages at
1.5 mA a unit, pa_out drawn layout-true and extracted, the other cells schematic); "at 73f4344"
the same circuit (that commit changed only the current-density table's text).

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 26 32

   * - id
     - severity
     - failing case
     - fix
     - covered by, and what it printed
   * - W1
     - high
     - algem_d: a base centre tap fed from VB through the 50 ohm common-mode damping drops
       2.5 mV where the mirror needs Qref's 49 mV: the pair runs 1.75-2.7 times its current;
       no cold injection; the pair's Cpi on VB costs the loop its margin.
     - The damping rppd to a grounded MIM, each base fed by its own R_B units, a cold
       injection for the pair.
     - Not built yet (signoff/pending: algem_d).
   * - W2
     - high
     - algem_d's DC power at Nx 10 a side is 61.4 mW at tt, over the 60 mW row.
     - Nx <= 8 a side (PDC <= 56 mW, both rails); output power recomputed for the chosen Nx.
     - Not built yet. The single-ended macro at 1.5 mA a unit: power 42.57 mW at tt (signoff
       run at 7c2b400).
   * - W3
     - medium-high
     - A MIM Cn follows the cap corner and Cbc the HBT corner: no MIM value holds the pair's
       K window at both passive-against-transistor crossings.
     - Cn from dummy npn13G2 base-collector junctions, a MIM trim at most.
     - Not built yet (signoff/pending: algem_d).
   * - W4
     - medium-high
     - Stacks sized by current density alone: one cut a level leaves 38 ohm an emitter,
       3.8 ohm at stage 3's base and collector pins; S21 at slow_hot falls about 1 dB or more.
     - layout/pa_out.py draws cut arrays on every level from plates over each half's strips,
       TopVia1 arrays into TopMetal1 buses, emitter strips on Metal2-5 to four landings over a
       drawn Metal1 ground plane; layout/pa_out_stacks.py sums each stack's resistance from the
       process specification's figures into layout/pa_out_routes.spice (rb3, rc3, re3 in
       circuit/stage3.spice); cores 1 and 2 carry the same per-unit figures as wire loads.
     - Drawn: 0.273 ohm at the base, 0.242 at the collector (budget 0.3 each), 0.176 ohm in
       the emitter (budget 0.1: missed, the kit cell's own emitter Via1 is 0.11 ohm of it).
       ``make review-stacks`` at 73f4344: S21 at slow_hot 10.290 dB drawn, 10.605 dB with none,
       10.114 dB with the base stack doubled (-0.176 dB; -0.169 dB predicted from the same
       run at 1.0 mA a unit; details below).
   * - W5
     - medium-high
     - CI for both versions near 48 min run one after the other, over the 30 min aim.
     - Budget rebuilt from tools/bench_times.py when algem_d lands: configurations run
       concurrently, algem_d's fault aimed at sparam, p1db and the model transient cheaper.
     - Not built yet. The single-ended configurations alone: ``.ci/run`` on a clean clone at
       96f099e took 747 s of wall time on 8 cores, 54 CPU-min of benches (p1db 32, kick 11,
       model 6).

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - layout finding
     - what was done
     - run, and what it printed
   * - Via stacks
     - W4 above; Qref's emitter through a 16-cut Via1 array (1.87 ohm against a stage-3
       unit's 1.76 ohm).
     - layout/pa_out.py's print: Qref's emitter path within 0.2 mV of a stage-3 unit's at
       1.5 mA a unit.
   * - Ground return
     - Each half's emitter strips run to landings at both ends over a drawn Metal1 ground
       plane carrying the GND pin; the return's length gives pa3_le (2.82 um, 2.25 pH, four
       paths in parallel; the earlier Metal4 bus label was 4.16 pH).
     - The extracted rows see it through the include: S21 at slow_hot 10.29 dB (sparam at
       7c2b400). The joining cut arrays were left to the level above and never drawn, so
       pa3_re and pa3_le described a path the drawing did not hold (F1 below).
   * - Current density of the buses and the mirror
     - layout/pa_out_stacks.py lists every DC path with its current, cuts or width and the
       process specification's limit (section 2.15); layout/pa_out.py writes no GDS while a
       drawn path is over. Stage 3 checked at 1.2 x its largest saturated current at fast_cold.
     - benches/p1db.sp at fast_cold (a /tmp copy with one echo, 7c2b400): stage 3 at most
       25.2 mA (+5 dBm in), 15.5 mA idle. Every path that the table then listed was within its
       limit (the PCell's own emitter Via1 at 3.08 against 3.2 mA a unit), but the table held no
       emitter return: the landings lay over the Metal1 plane with no cut, so the whole
       stage-3 current would have crossed that plane, about 2.7 mA at its limit. The return is
       drawn and its every segment listed since (F1 below).
   * - Density
     - ``density = true`` in signoff/pa_out.toml; layout/pa_out_fill.py fills outside the RF
       core (the kit's filler fills only inside a seal ring, which a macro has none of).
     - ``signoff run signoff/pa_out.toml``: SIGNOFF PASS with density (the clean-clone run in
       the README).
   * - IREF
     - Stages and Qref at 1.5 mA a unit, IREF 1.5 mA; the bench source an 800 um / 1 um hv
       PMOS mirror holding 1.5 mA within 1% to 0.6 V under its supply.
     - ``signoff sim review/review.toml iref_sparam|iref_p1db --at iref_scale=S`` at 73f4344:
       S21 at slow_hot 9.859 / 10.290 / 10.510 dB at 0.9 / 1.0 / 1.1 IREF; OP1dB at slow_hot
       -0.13 / +0.50 / +0.85 dBm; at fast_cold 23.19 / 23.78 / 24.28 dB and +5.34 / +6.10 /
       +6.79 dBm, peak Vce at P1dB 1.81 / 1.86 / 1.91 V. The S21 row needs IREF no lower than
       -6.7% (interpolated), OP1dB -7.9%.
   * - Overdrive
     - review/bvcer.sp (the card's breakdown figures for a unit fed as built, self-heating off
       at the idle temperature) and review/absmax.sp (the input power where stage 3's peak
       Vce reaches the limit taken, 1.7 V at the fast corners).
     - At 73f4344: fast_cold, a unit through its R_B stops drawing base current at 1.907 V,
       1.833 V with the base held, runaway at 2.179 V; the card's BVCEO 1.50 V (1.60 at tt).
       absmax: the peak reaches 1.7 V at -22.8 dBm available input at fast_cold (-17.9 dBm at
       fast_hot), where the input 1 dB point is -19.4 dBm (-16.0): the limit is reached below
       compression at the fast corners; in saturation 2.21 V (2.02 V). The datasheet gives
       these as its absolute maximum ratings.

   * - Crossings at 1.5 mA a unit
     - ``make crossings``'s runs again (sparam, loop, ripple, wake, off at slow_cold and the
       three crossings of review/review.toml), one run a core, on the circuit of 96f099e.
     - Every block works and every row of these benches is met. slow_cold: S21 14.95 dB, PM
       77.4 deg, ripple 28.1 dB, wake 16.6 ns. Fast and hot at low supply: 19.17 dB, 65.2 deg,
       26.3 dB, 12.1 ns. Passives slow, devices fast: 24.38 dB, K 7.94, 61.5 deg, 23.6 dB,
       17.3 ns. Passives fast, devices slow: 11.43 dB, 84.1 deg, 34.0 dB, 11.6 ns. Off current
       at most 0.0081 uA. S11 (stretch) -1.3 to -4.7 dB.

Stage 3 drawn (W4)
------------------

Stage 3 drawn layout-true.

Runs: ``signoff sim review/review.toml sparam --corner slow_hot --samples 0`` (``make
review-stacks``), pa_out extracted (Magic, C only) with the generated include, the circuit at
1.0 mA a unit, on the drawing committed with this record.

- Currents drawn for: benches/p1db.sp at fast_cold, stage 3's mean Ic per drive level read in
  its X3 line (a /tmp copy of the deck with one echo added): 10.6 mA idle and at most 23.3 mA
  at 1.0 mA a unit; with the reference source at 2.0 mA, 21.0 mA idle and at most 27.35 mA.
  Drawn for 1.2 x 27.35 = 32.8 mA (3.28 mA a unit); Qref and the mirror's IREF paths for
  2.0 mA. The table layout/pa_out.py prints lists every path; open: the PCell's own emitter
  Via1 (8 a unit: 3.35 against 3.2 mA), which no drawing outside the cell can add to.
- Series resistance (layout/pa_out_routes.spice): rb 0.273, rc 0.242, re 0.176 ohm (budget
  0.3, 0.3, 0.1); per unit, for cores 1 and 2 as estimated wire loads: collector 2.07, base
  2.39, emitter 1.76 ohm.
- S21, least, 125-145 GHz, slow_hot: 9.063 dB with them, 9.393 dB with each at a micro-ohm
  (0.33 dB for the three, W4's 0.3 dB for the full budget).
- Doubling the base stack (pa3_rb 0.547 ohm): 8.894 dB, a move of -0.169 dB. Predicted
  -0.127 dB: W4's measurement, 3.8 ohm at the base and at the collector costing 3.54 dB, is
  0.466 dB an ohm a pin if base and collector weigh alike and the loss is linear; 0.273 ohm
  more then costs 0.127 dB. The base weighs about 1.3 times that (it adds to the card's base
  resistance, which sets the gain), which the collector's share in W4's figure hid.
- Before this drawing (the earlier stacks with the budget written as a stand-in): 9.922 dB;
  with the earlier stacks' figures unresolved (no resistance) 10.25 dB. The new metal's
  capacitance (b to e3 10.8 fF against 3.6) costs about 0.5 dB until the matches are refitted
  on the extraction.

At 1.5 mA a unit, with the embedding characterised on the extraction's capacitances and the
matches refitted (``make review-stacks`` at 73f4344, pa_out extracted; the same runs):

- S21, least, slow_hot: 10.290 dB with the drawn resistances, 10.605 dB with each at a
  micro-ohm (0.32 dB for the three); base stack doubled (pa3_rb 0.547 ohm): 10.114 dB, a move
  of -0.176 dB, against -0.169 dB at 1.0 mA a unit, which predicts it within 5% (0.62 dB an
  ohm at the base), and against -0.127 dB from W4's own figure.
- Currents checked (layout/pa_out_stacks.py): stage 3 at most 25.2 mA in saturation at
  fast_cold (benches/p1db.sp with one echo added, a /tmp copy, at 7c2b400), with 20% margin:
  the PCell's emitter Via1 carries 3.08 mA against 3.2 mA a unit, every drawn path within its
  limit; the drawing itself keeps its sizes for 2.0 mA a unit.
- The extraction's capacitances at stage 3 (b to e3 10.7 fF, b to gnd 15.1 fF, c to e3 8.5 fF,
  c to gnd 8.5 fF, b to c 1.5 fF) cost 0.86 dB of S21 at slow_hot with the embedding sized on
  the bare device (10.85 dB with pa_out's schematic, 9.99 dB extracted, matches refitted on the
  extraction); design/gmax.py now lumps them at the device it characterises, which gave back
  0.30 dB (10.29 dB). Emitter strips on Metal2-3 only, in place of Metal2-5 (a trial): b to e3
  8.8 fF, c to e3 6.7 fF, but b to c 2.2 fF, and S21 10.24 dB: kept on Metal2-5.

Revision 4 review
-----------------

Findings F1-F5.

Revision 4 of the plan (the drawn return, the supply paths, the wiring at its corner, the
mismatch as the kit draws it, a wake model that follows slow wakes) was read by a reviewer who
had no part in it; nothing was simulated in that reading. The table gives each case and where
its runs are; the two sections after it hold the runs and what they printed. Figures are from
the schematic cells with pa_out drawn and extracted (Magic, C only, with the generated
include), unless "model" is named.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 26 32

   * - id
     - severity
     - failing case
     - fix
     - covered by, and what it printed
   * - F1
     - high
     - An e3 pad reached only from the two outer landings lengthens the return to about
       4.6 pH, 0.33 dB of S21 at slow_hot, more than its margin; a strap's DC drop sits in
       stage 3's emitter and not in Qref's.
     - The return drawn down all four landings to seams over a Metal1-5 ground bar sized for
       30.2 mA, on which the lines return; Qref's emitter on the same return; the seams, the
       one part the cell cannot hold apart, in circuit/stage3.spice with their length.
     - The return 2.85 pH (budget 3.5) and 0.179 ohm at 27 C (aim 0.1: missed, on
       signoff/pending as pa_out_emitter_r). ``make review-stacks``: S21 at slow_hot 10.047 dB
       as drawn, 9.847 dB with the return at 5 pH (next section).
   * - F2
     - medium-high
     - A match centred on the draws cannot lift the least of two band edges; the base stack
       is 0.329 ohm at 85 C, over its 0.3 ohm.
     - s21_min_db_mc locked out of reach with its records (doc/records/s21_min_db_mc/); the
       match fit keeps each corner's nominal S21 as a floor; the base stack redrawn to
       0.217 ohm at 27 C (0.262 at 85 C); the include's resistors carry the kit's TC1.
     - ``make review-mismatch`` and tests/test_match.py (the section after next);
       ``make review-stacks`` at the specification's maximum figures: S21 9.700 dB at slow_hot
       (the row missed there), OP1dB +0.287 dBm (next section).
   * - F3
     - medium-high
     - A second wake lag for every stage makes the unfaulted fit degenerate and the model
       bench exit at every corner.
     - The settled current from the operating point; a slow lag only where one lag leaves an
       rms error over 0.03 and the slow part is identified (weight >= 5%, tau2 >= 3 tau1, a
       run of >= 3 tau2).
     - Model bench: one lag at every stage at every corner unfaulted, both model rows met; the
       planted decimal slip in core 1's injection MIM caught by model_wake_gain_db, 1.6056 dB
       at fast_cold (the section after next).
   * - F4
     - medium
     - The decoupling loop of about 430 um (0.34 nH) resonates with its 9.6 pF at 2.8 GHz,
       above which the damping does not act; the C-only extraction hides its path.
     - The damped decoupling east of the npn row beside the vccd pin, a 20 um loop (16 pH,
       0.30 ohm); Ccomp and the VB decoupling on cut arrays and straps; each branch's R and L
       in the include, at its pins in circuit/stage3.spice.
     - ``make review-supply`` at fast_cold with that loop's L doubled: kick growth 0.3947
       (row <= 1), k_min 28.585 (next section).
   * - F5
     - medium
     - algem_d: with a side's device as one instance, Cn/Cbc spreads at least 10% (sigma)
       against a K window of about +/-8%.
     - Split each side's device into several instances, or a Cn target with a wider window.
     - Not built yet (signoff/pending: algem_d, pa_out_d).

Review of revision 4 (F1, F2, F4)
---------------------------------

F1, F2 and F4 of the fourth round concern the drawn pa_out; F2's mismatch half (the least
sample of S21) is the locked out-of-reach row s21_min_db_mc, F3 the model, F5 algem_d's Cn
window (not built). Runs named "at e20bb1f" are ``signoff sim`` in the work tree at that
commit, pa_out drawn and extracted (Magic, C only) with the generated include, the other cells
schematic, one bench at one corner, ``--samples 0`` unless samples are named (the commits
after it change comments, documents and signoff/pending only). Nothing here is from a whole
``signoff run signoff/algem.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 32 33

   * - id
     - what was drawn
     - run
     - what it printed
   * - F1
     - The emitter return drawn: each half's emitter strips (Metal2, and Metal3-5 through their
       Via3 and Via4 arrays) to the landings beside it; all four landings go down on Metal2-5
       with cut arrays on every level to a seam 0.24 um over a Metal1-5 ground bar (3.27 um
       tall, the row's width, cut arrays in three pieces) on which the lines return; Qref's
       emitter on the same return (its Metal3 strip into the landing qb). The seams are the
       only part the cell cannot hold as a separate net (e3 and gnd stay apart for LVS):
       circuit/stage3.spice carries them (0.048 pH, 0.42 mohm, four in parallel, length
       stated). The density table lists every segment of e3 and gnd (its rows start "e3:",
       "e3 to gnd:" and "gnd:"), drawn for 30.2 mA; none is over.
     - ``make review-stacks`` (its signoff sim lines run one after another, at e20bb1f):
       sparam at slow_hot as drawn; with the return's inductance stepped to 5 pH in all
       (``--at pa3_le=4.958e-12`` plus the seams' 0.042 pH, 0.21 um then; the target now
       gives 4.952e-12 for the 0.24 um seams).
     - The return 2.83 pH at e20bb1f, 2.85 pH as drawn now (pa3_le 2.80 pH and the seams;
       budget 3.5 pH) and 0.179 ohm at 27 C, 0.215 ohm at 85 C (aim 0.1: missed, pending
       pa_out_emitter_r; the cell's own emitter Via1 is 0.113 ohm of it). S21 least 125-145 GHz, slow_hot: 10.047 dB drawn;
       9.847 dB at 5 pH (-0.200 dB for 2.17 pH, 0.09 dB a pH; the row missed there, as the
       budget says). With the three stage-3 resistances at a micro-ohm: 10.340 dB.
   * - F2
     - The include's resistors carry the kit's parasitic-resistor TC1 (Rparasitic in
       resistors_mod.lib: TC1 = 3.53e-3 per K, checked there; pa_tc1 in the include, on rb3,
       rc3, re3, the seams and the three branches in circuit/stage3.spice). The base stack
       redrawn (Metal2-5 plates and TopVia1 array to 5.4 um off the row, the base bus as wide):
       0.217 ohm at 27 C, 0.262 ohm at 85 C (budget 0.3 at 85 C); the collector 0.242 / 0.291
       ohm. The include also holds the process specification's maximum column (pa3_rb_max
       0.440, pa3_rc_max 0.479, pa3_re_max 0.338 ohm at 27 C).
     - ``make review-stacks`` at e20bb1f: S21 and OP1dB at slow_hot with stage 3's paths at
       the maximum figures (``--at pa3_rb=0.4402 --at pa3_rc=0.4788 --at pa3_re=0.3384``, the
       same TC1 on top at 85 C); the base stack doubled (``--at pa3_rb=0.4348``).
     - At the maximum figures: S21 9.700 dB, under the 10 dB row (missed there: -0.347 dB
       against the target figures' 10.047 dB); OP1dB +0.287 dBm (met; +0.499 dBm at target),
       PAE at saturation 4.76% (under the 5% row there; 5.13% at target). Base stack doubled:
       9.878 dB, a move of -0.169 dB, against -0.162 dB predicted (0.62 dB an ohm at the
       base, W4, times 0.262 ohm at 85 C).
   * - F4
     - The damped decoupling beside the vccd pin, east of the npn row: its four 40 um MIMs
       there (bottom plates one Metal5 plane, joined to the ground bar), the damping rppd
       upright along their west edge, each end on a Metal1-TopMetal1 strap with cut arrays on
       every level, vcd on TopMetal1 onto the top plates, the vccd pad beside the vcdc strap
       and a Metal5 gnd plate under the pad: a 19.8 um loop (16 pH, 0.30 ohm of straps). The
       vccd pin is about 10 um from the row's east end (55 um before). Ccomp's branch on 1 um
       drops with Via1 and Via2 arrays, a 1.4 um track and a TopMetal1 riser with Via3, Via4
       and TopVia1 arrays (21.2 ohm, 136 pH, beside its 270 ohm rppd); the VB decoupling on a
       2 um TopMetal1 riser (4.7 ohm, 65 pH); the MIM band's ground onto the gnd track and the
       rail through cut arrays, no single cut left. Each branch stops short of its main net at
       a pin (vcdc, irz, vbc) and circuit/stage3.spice joins it through the branch's R and L
       from the include (pa_rdc, pa_ldc, pa_rcc, pa_lcc, pa_rvbd, pa_lvbd), so the kick, K
       and rail rows see them. Qref's emitter path is in the netlist through the stage-3
       return (its own 1.99 ohm against a unit's 1.79 ohm, 0.3 mV of Vbe, stated in the
       include).
     - ``make review-supply`` at e20bb1f: kick and sparam at fast_cold with the decoupling
       loop's inductance doubled (``--at pa_ldc=3.2128e-11``); the rows' own runs below.
     - kick growth 0.3947 (row at most 1), k_min 28.585, S21 23.580 dB; as drawn 0.8173,
       28.615, 23.598 dB. Both kick figures are benches/kick.py's 1 nV floor over the ring at
       38-40 ns (the ring at 58-60 ns is under the floor at every node): as drawn the largest
       early ring, at s2o, is 1.2 nV (6.4 nV with the decoupling drawn at the MIM band's south
       edge, growth 0.1552 there), so the figure rises as the ring falls.

Rows with pa_out redrawn and extracted (at e20bb1f, ``signoff sim signoff/algem.toml BENCH
--corner CORNER --samples 0``; the matches refitted on the redrawn extraction, the embedding of
the earlier drawing kept: doc/failures.rst):

- sparam, S21 least 125-145 GHz (row >= 10 dB): tt 17.287, slow_cold 14.767, slow_hot 10.047,
  fast_cold 23.598, fast_hot 19.267 dB; k_min 28.6-66.6, delta_max 0.818-0.878, bandwidth
  27.2-31.8 GHz: every row met. S11 (reported, no lock) -2.35 to -4.89 dB.
- p1db at slow_hot: OP1dB +0.499 dBm (row >= 0), PAE at saturation 5.13%; its 5 mismatch
  samples -0.233 to +1.048 dBm (op1db_dbm_mc, open: -0.25 dBm before).
- supply at slow_hot 0.906 dB (row <= 1, aim 0.9); power at tt 43.27 mW; kick at fast_cold
  growth 0.8173 (above); loop at fast_cold 54.84 deg; ripple at fast_cold 23.78 dB; wake at
  slow_cold 16.5 ns: every row met.
- S21 at slow_hot with its 10 mismatch samples (the decoupling at the south edge, at
  089691e): 8.33-10.36 dB, sigma 0.50 (s21_min_db_mc, locked out of reach).
- ``signoff run signoff/pa_out.toml -j 1`` at e20bb1f: SIGNOFF PASS (drc with density, lvs,
  pex, the pa_out_wake_ns row 11.9 ns, the planted LVS fault caught: "rppd: 9 in the layout,
  8 in the schematic"); cell area 38767 um2 (31928 with the decoupling in the MIM band).
- pytest (``python3 -m pytest -q tests``): 268 passed. At 2ab84ea (the drawing code split into
  layout/pa_out_draw.py, the same geometry and labels by a layer-by-layer XOR and a text
  compare against e20bb1f's GDS): ``signoff run signoff/pa_out.toml -j 1`` SIGNOFF PASS again,
  ``make pytest`` 268 passed.
- Crossings again on the redrawn pa_out (``make crossings``'s commands, ``signoff sim
  review/review.toml BENCH --corner C``, one run at a time, at 2aa7cb1; sparam with its 10
  samples): every row of these benches met at every crossing. slow_cold: S21 14.77 dB
  (samples 13.05-15.19), PM 76.9 deg, ripple 28.1 dB, wake 16.5 ns. Fast and hot at low
  supply: 18.96 dB (17.78-19.64), 65.2 deg, 26.3 dB, 12.0 ns. Passives slow, devices fast:
  24.17 dB, K 7.95, 61.2 deg, 23.9 dB, 17.2 ns. Passives fast, devices slow: 11.23 dB
  (10.28-11.74), 84.2 deg, 34.6 dB, 11.5 ns. Off current at most 0.0081 uA. S11 (stretch)
  -1.3 to -4.6 dB.

Review of revision 4: the mismatch and the wake model (F2, F3)
--------------------------------------------------------------

The fourth reading of the plan (F1-F5 in the plan's review) found, among others, the two faults
below; this section keeps their runs. F1, F4 and F5 belong to the drawn cell and the
differential version and are recorded with them.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 26 32

   * - id
     - severity
     - failing case
     - fix
     - covered by, and what it printed
   * - F2
     - medium-high
     - A match fit "centred on the draws" cannot help the least of two band edges: a sample's
       least edge is G - \|t + d/2\| for a tilt t and a pre-tilt d, best at d = 0, so the
       balanced nominal is already the best centring; ten of ten samples at 10 dB need about
       11.5 dB of nominal.
     - s21_min_db_mc locked out of reach with its analysis and attempts
       (doc/records/s21_min_db_mc/); no further attempt on the single-ended match. The match
       fit keeps each design corner's nominal S21 as a floor: design/match.py refuses a fit
       whose least S21 at any corner falls under the current values' (by more than 0.01 dB),
       exits 1 and writes nothing.
     - ``make review-mismatch`` (table below, schematic cells with pa_out extracted). Floor:
       tests/test_match.py (a fit above the floor in both orders of corners; one under at tt
       or at slow_hot in both orders, refused and naming that corner; a corner missing; main
       writes a fit at its floor and refuses, writing nothing, a fit with every DC block at its
       smallest side). Same input, same output: design/match.py of 7ec7f2a and of 5bad0fe,
       each run as ``python3 design/match.py --sdir build/match --out DIR`` on one set of
       stage files (``--check --cells`` with pa_out extracted), wrote the same 28 sizes; the
       floors printed were tt 17.544, fast_cold 23.825, slow_hot 10.439 dB (cascade) and the
       written sizes give 17.544, 23.823 and 10.440 dB: fast_cold 0.003 dB under its floor,
       inside the 0.01 dB tolerance, so the fit was written. design/match_values.spice was not
       rewritten.
   * - F3
     - medium-high
     - A second wake time constant for every stage makes the unfaulted fit degenerate (the
       macro settles in 12-17 ns; a second lag has nothing to fit, ends at a bound and the
       model bench exits at every corner).
     - Each stage's settled current from the operating point; the wake run 1.5 us after EN; a
       second, slow lag only where one lag leaves an rms error over 0.03 of the step in the
       first 400 ns and the two-lag fit is identified (weight >= 5%, taus >= 3 tau, a run of
       >= 3 taus, inside the bounds), else one lag; model/algem.va carries the weighted quick
       and slow lags.
     - tests/test_model_fit.py (one lag, two lags and their order, a weight of 3%, taus at 2.5
       tau, a slow part longer than a third of the run, the settled current, garbled inputs);
       tests/test_model_sim.py (the compiled model's gain 100 ns after EN with a slow lag,
       against the hand computation and fit.wake_state). Model bench runs below: one lag at
       every stage at every corner unfaulted, both rows met; the planted slip caught.

The per-device sensitivity (``signoff sim review/mismatch.toml mismatch_area --corner slow_hot
--samples 0``, from ``make review-mismatch`` at f5d712e; S21 in dB, each npn13G2 instance's
area factor at 0.9 and 1.1 in turn, the others at 1; per sigma: half the difference):

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 14 14 18

   * - instance
     - 125 GHz, 0.9 / 1.1
     - 145 GHz, 0.9 / 1.1
     - 145 GHz per sigma
     - 125 GHz per sigma
     - least edge, 0.9 / 1.1
   * - core 2 (xq, Nx 6)
     - 10.042 / 10.577
     - 10.763 / 9.780
     - -0.491
     - +0.268
     - 10.042 / 9.780
   * - core 1 (xq, Nx 4)
     - 10.172 / 10.469
     - 10.535 / 9.971
     - -0.282
     - +0.148
     - 10.172 / 9.971
   * - stage 3, each half (X63, X64, Nx 5)
     - 10.409 / 10.299
     - 10.466 / 10.106
     - -0.180
     - -0.055
     - 10.409 / 10.106
   * - Qref (Nx 1)
     - 10.587 / 10.146
     - 10.418 / 10.161
     - -0.129
     - -0.220
     - 10.418 / 10.146
   * - the two dummies (X66, X67)
     - 10.360 / 10.360
     - 10.290 / 10.290
     - 0.000
     - 0.000
     - 10.290 / 10.290

Nominal: 10.360 dB at 125 GHz, 10.290 dB at 145 GHz (the sparam bench's s21_min_db at
slow_hot, 10.29 dB). Cores 1 and 2 tilt the band (one edge up, the other down), so the least
edge falls for a draw either way; stage 3 and Qref lower both edges with a larger area.

The samples (``signoff sim review/mismatch.toml mismatch_edges --corner slow_hot --samples 100
-j 2``, the kit's fixed seeds, then ``python3 review/mismatch.py summary ... --nominal
10.2896``, from ``make review-mismatch`` at f5d712e): the least band edge over 100 samples has
mean 9.809 dB (0.481 dB under the nominal), sigma 0.455 dB, least 8.509 dB (sample 63, 1.780 dB
under the nominal); 86 samples lie under the nominal and 63 under 10 dB. The 125 GHz edge
spreads 9.33-11.35 dB (sigma 0.392), the 145 GHz edge 8.51-11.52 dB (sigma 0.694). Sample 2
reads 8.628 dB, the locked row's least sample (8.63 dB): the same seeds. This is the study of
the plan's revision 4 (0.48 dB under the nominal, sigma 0.46 dB, 63% under 10 dB), now a run
of the project; it does not replay the study's draws of HBTs alone against every device's.

The runs above are on the pa_out drawn at ea12b85 (f5d712e holds that drawing). Again on the
redrawn pa_out (the return, the base stack and the supply paths of F1, F2 and F4), ``make
review-mismatch`` at 1f0f396 (the same commands; pa_out extracted): nominal 10.114 dB at
125 GHz and 10.047 dB at 145 GHz. Per sigma of area, the 145 GHz edge moves -0.513 dB for
core 2, -0.293 for core 1, -0.174 for each stage-3 half and -0.126 for Qref (the 125 GHz edge
+0.268, +0.163, -0.045 and -0.218); the dummies 0.000. Over the 100 samples the least band
edge has mean 9.549 dB (0.498 dB under the nominal), sigma 0.459 dB, least 8.240 dB (sample
63, 1.807 dB under the nominal); 88 samples lie under the nominal and 85 under 10 dB. The
spread is that of the earlier drawing; the nominal fell by 0.24 dB with the redrawn paths.

The wake model and its fault (``signoff sim signoff/algem.toml model --corner C``, pa_out
extracted, on the tree of 94c2566; the fault on a copy of that tree with
tests/faults/core1_injection_side.patch applied):

.. list-table::
   :header-rows: 1
   :widths: 14 18 18 22 28

   * - corner
     - model_gain_err_db
     - model_wake_gain_db
     - with the 168 um slip
     - stage 1's slow lag (weight, taus)
   * - tt
     - 0.0124
     - 0.0001
     - 0.6225
     - 0.423, 317 ns
   * - slow_cold
     - 0.1247
     - 0.0001
     - 0.5530
     - 0.429, 373 ns
   * - slow_hot
     - 0.1137
     - 0.0001
     - 0.3075
     - 0.242, 366 ns
   * - fast_cold
     - 0.1170
     - 0.0001
     - 1.6056 (over 1 dB: caught)
     - 0.760, 285 ns
   * - fast_hot
     - 0.1439
     - 0.0001
     - 0.7280
     - 0.431, 269 ns

Unfaulted, every stage keeps one lag at every corner (ws1-ws3 = 0). The model bench's CPU:
70-91 s a corner unfaulted, 78-97 s with the slip.

``signoff run signoff/algem.toml --only faults -j 2`` at 101865f (2908 s; it also runs the
whole specification unpatched, its clean-spec run): ``PASS faults 2 of 2 items passed``;
x2_inside_lines caught by s21_min_db (5.50 dB at slow_hot), core1_injection_side caught by
model_wake_gain_db (``1.6056 dB (at most 1) at fast_cold; 5 values from 0.3075 to 1.6056, 1
outside``). In the clean-spec run only the two pending rows failed (s21_min_db_mc 8.628 dB at
slow_hot sample 2, op1db_dbm_mc -0.247 dBm at slow_hot sample 4); model_gain_err_db read
0.0124-0.1439 dB and model_wake_gain_db 0.0001 dB at all five corners, as in the table.

Cases after revision 4
----------------------

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - case
     - fix
     - run, and what it printed
   * - Bias-loop margin 42.3 deg at fast_cold with the VCC feed at 0.1 ohm, 0.5 nH: the feed's
       inductive answer reaches Qref's base through xcrep.
     - xcrep fed through a 6.5 kohm rppd.
     - Loop bench over five feeds, fast_cold: 58.3 deg (signoff sim at e369823).
   * - Ripple 16.6 dB at fast_cold by transient: AC missed the HBTs' self-heating; lagged
       injections spoiled the cancellation.
     - Transient bench; core1's MIM from vccd, xri3 1 um, xci2 7 um.
     - signoff sim ripple: fast_cold 21.37 dB; worst crossing 23.67 dB.
   * - S21 8.72 dB with the MIM fast against slow transistors, 85 C: the band falls 1.3 dB,
       X2 most.
     - Two bypass MIMs a stub; matches refitted there. X2 kept (K).
     - 9.51 dB, open on signoff/pending.
   * - OP1dB in mismatch at slow_hot: its five locked seeds pass, other draws miss; the driver,
       stage 2, compresses first.
     - The p1db bench over 20 fixed seeds: signoff/mismatch.toml. Listed, not mended.
     - -0.32 dBm, sample 15 (.ci/run at 8243604); open on signoff/pending.
