S21 in mismatch, attempt 4: every stage and Qref at 1.5 mA a unit
==================================================================

What changed
  The current density rose from 1.0 to 1.5 mA per npn13G2 unit for every stage and Qref
  (design/bias.py, IREF 1.5 mA). The embedding (design/gmax.py) and the matches
  (design/match.py --prefit, tt floor 16 dB, spread 4 dB, slow_hot weight 5) were refitted.
  Stage 3 carried the W4 resistance budget as a stand-in on the earlier drawing.

The run
  The sparam bench of ``signoff run signoff/algem.toml`` at ec713b4 (pa_out extracted), as
  recorded in doc/failures.rst ("The match refit stalled at its start") and in signoff/pending
  at 4104175.

Figures, S21 least from 125 to 145 GHz at slow_hot
  Nominal 10.98 dB; the 10 samples 9.42 to 11.31 dB. Row missed in its least sample.
