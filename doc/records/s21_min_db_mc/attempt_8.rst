S21 in mismatch, attempt 8: stage 3 drawn layout-true, embedding on its extraction
===================================================================================

What changed
  Stage 3 drawn to its resistance budget (layout/pa_out.py: stacks 0.273 / 0.242 / 0.176 ohm at
  base, collector and emitter). Its extracted capacitances (base to emitter bus 10.7 fF against
  an estimated 3.6 fF) cost 0.86 dB at slow_hot with the old embedding; design/gmax.py then
  characterised stage 3 with the extraction's capacitances and the matches were refitted.

The run
  ``.ci/run`` on a clean clone at 96f099e (the same circuit as 7c2b400): its
  build/signoff/algem/spec/values.csv, kept in doc/records/run_96f099e/algem/values.csv.

Figures, S21 least from 125 to 145 GHz at slow_hot
  Nominal 10.29 dB; the 10 samples 10.61, 8.63, 9.47, 9.65, 9.72, 9.72, 9.34, 9.35, 9.74,
  9.51 dB. Row missed in its least sample (8.63 dB, sample 2). A refit from --prefit's starts
  gave 9.69 dB of nominal and was not kept.
