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
     - Margin taken outward from a target K_t, |A| = G above Gmax; MAG = G (K_t - sqrt(K_t^2-1)).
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
       Row ripple_rejection_db: 6.7 dB at tt, 4.8 dB at fast_cold, missed: the interstage DC
       blocks inject ripple that Qref does not see (two attempts in doc/failures.rst; open in
       signoff/pending).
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
       slow_hot. Row wake_ns: 9.1-12.7 ns (slow_cold the longest).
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
     - The script prints each core's d|A|/dCbc; bias near peak fmax; designed <= 0.6 dB.
     - design/gmax.py at tt: d|A|/dCbc +1.68/+0.52, +1.09/+0.40, +0.37/+0.13 dB per fF (cores
       1-3, 125/145 GHz); about 0.55 dB for 2% of Cbc. Row gain_supply_db: 0.53-0.79 dB over
       the corners (met; over the 0.6 dB design aim at tt, slow_cold, slow_hot and fast_hot).

Second review (S1-S3)
---------------------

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
     - Row interstage_encirclements at tt: 4, missed. Planes s1i, s1o, s2i and s3o wind 0;
       s2o winds +4 and s3i +2, both counter-clockwise, which counts right half-plane poles of
       a side ended by 50 ohm, so those planes' own natural frequencies are not decided by it.
       A 10 ps current kick of the whole chain at s1i, s2o and s3i (tt and fast_cold, /tmp
       trial) decayed within 2 ns. Open: signoff/pending.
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
