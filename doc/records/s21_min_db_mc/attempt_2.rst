S21 in mismatch, attempt 2: a heavier slow_hot term in the match fit
=====================================================================

What changed
  Stages at 1.0 mA a unit, pa_out on its schematic. design/match.py refitted the four networks
  with a heavier weight on slow_hot's least S21, against the tt floor.

The run
  ``signoff run signoff/algem.toml`` in the work tree on that circuit (pa_out schematic), as
  recorded in signoff/pending at 352c71e.

Figures, S21 least from 125 to 145 GHz at slow_hot
  Nominal 10.32 dB; the 10 samples 9.35 to 11.11 dB. Row missed in its least sample.
