Design failures
===============

Each design failure met while building Algem, with its cause and its fix. Runs named
``signoff sim`` are ``signoff sim signoff/algem.toml BENCH --corner CORNER`` on the schematic;
``/tmp`` trials were sizing runs outside the repository, not kept.

Design script (design/gmax.py)
------------------------------

No exact dual-peak point
  Cause: with X1 and X3 as series lines and X2 between the outer nodes, meeting A = -G at both
  125 and 145 GHz needs X3 (or, on the other branch, X1) to fall with frequency by about 0.85
  from 125 to 145 GHz; an inductive line rises by 145/125, and only a line past about 90 deg
  falls. A search with lossless lines (z0 5-400 ohm, up to 170 deg, cap sides 1-20 um) found
  nothing closer than 4% of G. The script's embedding agrees with an ngspice netlist of the
  embedded core within 0.1%, so this is not a sign error.
  Fix: none in this topology; the script takes the closest point (MAG shortfall at the peaks)
  that keeps K >= 1.2 at fast_cold across the band and prints the miss (2.5-4.4 dB short of
  the K_t = 1.2 target at fast_cold). MAG per core is 8.4-9.6 dB at tt, not Gmax - 2 to 3 dB.
  A different X2 or a shunt element is the open route (signoff/pending: dual_peak_embedding).

The first closeness measure rewarded loss
  Cause: G was set from the embedded circuit's own U, so lossy points looked close; MAG at tt
  fell to about 9.0 dB. Fix: the shortfall is measured against the bare device's U (9.6 dB).

Lines capped at 70 deg gave no gain over the bare device
  Cause: at 70 deg A's phase is off by about 97 deg at 125 GHz; MAG at tt 8.2 dB.
  Fix: X1 up to 120 deg, after the 4-section ladder was checked within 2.5% of a true line
  there (models/tline.spice states 1% to 70 deg; the script embeds the same ladder).

Stage 3 at K = 1.19996 in ngspice against 1.2 designed
  Cause: the script's embedding and the netlist differ by up to 0.3% in K.
  Fix: the solve aims 1% above K_t; review/cores.py then gives 1.211.

The first script took 177 s
  Cause: a full exact-solution search at 36 cap sizes. Fix: closest point first, one exact
  solve per cap size from there, and a faster line formula: 27 s.

RF chain (cells/core*.spice, circuit/, design/match.py)
-------------------------------------------------------

Gear integration damped the 135 GHz tone
  Cause: at the steps that its error control chose, gear read the fundamental 6% low.
  Fix: trapezoidal integration with trtol=1 in function and p1db, which agreed with gear at a
  0.05 ps step within 0.6%.

Large DC blocks gave a gain peak near 9 GHz
  Cause: 20 um blocks with the feed stubs left about 20 dB of gain near 9 GHz; in mismatch
  samples K fell to -7 and |Delta| rose to 3.3. Fix: blocks at most 12 um, and the match fit
  holds S21 under 0 dB below 80 GHz.

High-Q stage inputs make the interstage matches lossy
  Cause: the embedded stages' inputs are of high Q (stage 3 about 13 - j64 ohm at 135 GHz);
  with Q = 20 lines each interstage match lost 2-3 dB against the 0.7 dB budget.
  Fix (partial): series lines up to 140 deg, drawn as two halves of at most 70 deg.

A load-line output match lowered OP1dB
  Cause: pulling the output match toward R_opt dropped OP1dB at slow_hot from -1.7 to -2.5 dBm
  and cost 0.8 dB of S21, because the driver stages compress together with stage 3.
  Fix: the conjugate output match is kept; OP1dB at slow_hot stays unmet (signoff/pending).

Short p1db levels read high
  Cause: drive shifts each stage's bias through its base feed (tau about 0.5 ns); 300 ps
  levels read OP1dB 0.2-0.45 dB high. Fix: 800 ps levels in the fine run.

Damped input stubs at the stage inputs
  Cause: tried against the interstage count; they cost 0.5-1.2 dB of S21 at slow_hot and the
  count stayed. Fix: removed.

Bias mirror and enable (cells/pa_out.spice, cells/enable.spice)
---------------------------------------------------------------

Ripple rejection through the interstage DC blocks (open)
  Cause: the interstage blocks couple each upstream collector (the rippling rail below RF)
  into the next stage's base, fed through kohms of R_B; Qref sees no such injection, so the
  loop does not correct it: 15.6 dB at tt with 7 um blocks; 6.7 dB at tt and 4.8 dB at
  fast_cold (stage 2) once the matches took 12 um blocks (.ci/run at 63d7c80).
  Attempt 2: the injection equalised per transistor unit (stage 1 and 3 inputs given a
  cap_cmim from vccd through a 20 kohm rppd, Qref a share in proportion, sized from the block
  sides by formula): 25.1 dB at tt, 22.4 dB at fast_cold (/tmp trial on the sign-off's decks),
  but the rppd's end capacitance (about 2 fF) on the high-Q stage inputs cost 0.89 dB of S21 at
  tt (the slow_hot S21 row, 10.29 dB, would fail) and the loop fell to 49.6 deg at fast_cold.
  Not kept; the row stays open (signoff/pending).

Own-collector coupling into the bases
  Cause: each stage's X2 and Cbc couple its rippling collector into its base through R_B; Qref
  had no equivalent. Fix: a replica X2 share on Qref's base: +3.4 dB at tt, +2 dB at fast_cold.

Thermal tracking of Qref
  Cause: in the kit's model an Nx=1 npn13G2 lags about 34 deg at 10 MHz, against 16-19 deg
  for Nx 2-10, so Qref under-corrects; and Qref's Vce followed only 0.78 of VCC's ripple.
  Fix: the cascode-gate diode from 4 to 8 um: Qref's Vce follows 0.83 of VCC, +1.9 dB at
  fast_cold; the stage currents run up to 5.9% above Nx IREF at fast_cold.

Bias-loop phase margin at fast_cold
  Cause: with 0.6 pF on VB, 33 ohm in series with a 2.4 pF Ccomp, fast_cold had 31 deg: the VB
  pole was too low. Fix: 150 fF on VB, about 110 ohm and 3.75 pF: 73 deg at fast_cold.

Qref's Vce over 1.6 V at wake, VDDIO first
  Cause: while Qref carries no current at wake, the cascode's source floats to its gate less a
  threshold; with an 8 um cascode-gate diode (high Vgs) the peak was 1.623 V at fast_cold
  (review/sequence.sp). Fix: the diode to 24 um: 1.476 V at fast_cold, 1.32-1.48 V over the
  corners; the stages' Ic / (N IREF) is then 1.007-1.072 (review/op.sp).

Inrush when VDDIO arrives late (EN high, IREF on)
  Cause: X charged to the reference's supply; when VDDIO came up, stage 3 reached 53 mA (tt)
  and 81 mA (fast_cold) for a few ns (review/sequence.sp). Fix: a PMOS clamp from X to ground
  with its gate on the cascode's gate: 10.8-13.4 mA.

Benches
-------

meas lines are judged as figures
  Cause: ngspice's meas prints ``name = value``, which signoff judges as a figure.
  Fix: results by vector arithmetic, figures only by echo.

A stage that never woke gave 0 ns
  Cause: the settle search found no point outside the band. Fix: a stage under 0.1 mA at the
  end counts as the whole run (400 ns); checked with EN held low.

Trapezoidal ringing in the off bench
  Cause: a few nA of numerical ringing, as large as the leakage. Fix: gear in that deck only.

ngspice quirks
  ``compose values`` with negative numbers was read as one sum (a single -185 dBm level):
  levels are built by vector arithmetic. A vector made during a first transient was not seen
  in the second run's plot: result vectors are made before the first run. Any ``save`` in an
  ``.sp`` run dropped the S vectors: sparam and supply save nothing.

The loop bench read a margin for positive feedback and past its sweep
  Cause: benches/loop.sp took 180 deg plus cph(T) without looking at T's sign at low
  frequency, so T = -100 / (1 + jf/1 MHz), an unstable loop, read pm_deg = 270.5; and when
  |T| was still over 1 at 10 GHz it interpolated beyond its last two points (85.2 deg with unity
  gain at 98 GHz). Both were found by tests/test_bench_measurements.py on stand-in loops of
  known margin. Fix: no figure (the row fails) unless T has a positive real part at 100 kHz
  and falls through 1 inside the sweep; the real loop's figures did not move (81.3-97.6 deg).

The p1db bench counted the bench's reference branch as DC power
  Cause: benches/p1db.sp took Pdc from the whole supply of irefsrc, which also feeds the bench's
  own 1 mA reference branch (3.3 mW at 3.3 V); on a stand-in drawing 18.68 mW it read 21.98 mW
  and PAE 4.62% for 5.44% (tests/test_bench_measurements.py). Fix: a 0 V source senses the IREF
  pin's current, and Pdc counts it times the reference's supply, as benches/power.sp does.
  PAE at tt went from 9.78% to 10.55%; OP1dB did not move.

The p1db bench extrapolated a 1 dB point it had not bracketed
  Cause: when the first coarse level past 1 dB of compression was -25 dBm (the first after the
  -40 dBm reference), the fine run's bracket was built on -40 dBm, found no compression and
  extrapolated from its last two levels: a stand-in compressing at -26.2 dBm in read
  op1db_dbm = +25.7 dBm for -13.2 dBm, a figure that passes the row. The fine run's own
  fall-backs also extrapolated. Fix: when 1 dB is reached at -25 dBm already, or the fine levels
  do not bracket it, op1db_dbm and vce_peak_v are not printed, and the row fails.

The review run of stage 3 alone failed at slow_cold
  Cause: review/cores3.sp's .sp analysis starts its own operating point, which needed more
  than ngspice's 100 DC iterations once the cascode-gate diode was 24 um. Fix: itl1=500 in
  that deck (the answer is unchanged; the search converged to the same 10 mA).

Interstage count at too few points
  Cause: at 100 points a decade, arg(1 - L) stepped 68 deg near 189 GHz at plane s3i, so the
  count was undecided (the bench failed, as it must); at 400 points a decade it still stepped
  70 deg near 33 GHz at slow_cold. Fix: 1000 points a decade (about 5 s for the six planes).

Gain where it is least, output power, stage 3 in two halves (revision 2)
------------------------------------------------------------------------

Trials ran design/gmax.py and design/match.py into /tmp (not kept) and, where named,
``signoff sim signoff/algem.toml BENCH --corner CORNER`` on a /tmp copy of the worktree; the
figures are what they printed. "Cascade" figures are match.py's own chain of the simulated
stages and the modelled matches.

Cores chosen for the least network loss fell unstable above the band
  Cause: ``design/gmax.py --networks`` sweeps candidates for cores 1 and 2 with X1 capped
  at 120 to 35 deg (stage 3 with X3 capped), fits match_in, match_12 and match_23 between the
  candidates' conjugate terminations at tt and slow_hot at once (match.py's own network
  model) and keeps the pair with the highest estimated gain from RFIN to stage 3's input.
  Short X1 lines gave ports of low Q: each network alone lost 0.3-1.9 dB (against 2.3-4.8 dB
  for the dual-peak points), and the estimated gain to stage 3's input at slow_hot rose from
  4.7 to 7.5 dB. But those cores had K < 0 near 180-215 GHz at fast_cold and tt (the embedded
  core alone, from Y over 1-299 GHz): the cascade on them had K_min -54 (tt) and -287
  (fast_cold) near 200-226 GHz, and the chain fit, held to K >= 1.1 over 1-300 GHz, gave the
  gain back (cascade S21 at tt 3.5-8.6 dB).
  Fix (partial): a candidate must be unconditionally stable by itself from 100 to 299 GHz at
  fast_cold (K > 1, |Delta| < 1); the characterisation now runs 1-299 GHz. Then only 3 and 7
  candidates of cores 1 and 2 remain, all long-X1 dual-peak points, and the choice keeps the
  least-shortfall ones of its coarser sweep; with those the cascade gave 16.9 dB at tt and
  9.1 dB at slow_hot, 2.4 and 1.0 dB under the default's points. So ``--networks`` is off
  by default and the committed embedding is the default's. The aims (networks at most 4 dB
  in all at tt, S21 >= 13 dB at slow_hot) are not met: the networks lose 10.5 dB (worst)
  and 9.3 dB (mean over the band) in all at tt in the cascade.

Stage 3 as two halves cost S21 at slow_hot
  Cause: two npn13G2 of Nx=5 in parallel in place of one Nx=10 (the drawn form, Qref between
  the halves). With the earlier sizes unchanged, S21 at slow_hot fell from 10.29 to 10.01 dB
  (``sparam --corner slow_hot``; mismatch 9.10-11.22 dB).
  Fix (partial): the matches refitted by match.py with a heavier slow_hot term (S21 least up
  to 16 dB, and a penalty under 13.5 dB): 10.32 dB at slow_hot (mismatch 9.35-11.11 dB), but
  OP1dB at slow_hot -2.19 dBm. Refitted with the earlier term instead: 10.02 dB and
  -1.84 dBm. The heavier term is kept, for the S21 row's margin; both rows on mismatch and
  the OP1dB row stay open.

Raising the stage currents lowered S21
  Cause: stage 2 at Nx=10 (10 mA) and stage 3 at two Nx=10 halves (20 mA), embedding and
  matches redesigned by the scripts: OP1dB at slow_hot rose from -1.71 to -0.58 dBm
  (``p1db --corner slow_hot`` on a /tmp copy; mismatch -1.06 to +0.23 dBm; peak Vce
  1.18 V; Ic / (Nx IREF) 1.007, 1.008, 1.007), but the 20-unit stage 3 has an input and
  output of lower R at the same Q, and the cascade S21 at slow_hot fell to 8.9-9.8 dB (tt
  15.9-17.7 dB). Not kept: the S21 row, met before, would fail. The currents stay 4/6/10 mA.

Peak Vce at P1dB against breakdown (a check, no failure)
  The card's 1.6 V is BVceo (open base). A DC sweep of one unit (/tmp deck, npn13G2 Nx=1
  at 1 mA, hbt_bcs) with its base fed as built, through one R_B unit (20 kohm) from a fixed
  VB: the base current reverses at Vce 1.85 V at -20 C and 1.90 V at 85 C, and Ic runs away
  above about 1.9-2.0 V (2.3 mA at 2.0 V, 7.4 mA at 2.6 V at -20 C); with the base held at a
  fixed voltage (R_B = 0, BVces-like) it reverses at 1.77 V but Ic only rises 16% at 1.8 V
  and 66% at 2.6 V. So the DC feed is not a low R_B for avalanche (gm R_B is about 770 per
  unit); only at RF is the base held low by X1 and the match. Limit taken: peak Vce at P1dB
  at most 1.8 V at the fast corners, where a unit fed through its R_B still has a positive
  base current even at DC. ``p1db`` read 1.77 V at fast_cold (mismatch 1.73-1.84 V) and
  1.68 V at fast_hot (1.66-1.74 V): met nominally; the highest fast_cold mismatch sample
  (1.84 V) is over it.
