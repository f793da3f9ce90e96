S21 in mismatch, attempt 6: cores 1 and 2 as separate Nx=1 instances
=====================================================================

What changed
  At 1.5 mA a unit, cores 1 and 2 were drawn in their netlists as separate Nx=1 npn13G2
  instances, so that each unit takes its own area draw and the stage's spread falls as the
  square root of its units. The matches were refitted on the split stages.

The run
  The sparam bench at slow_hot with 10 samples on a copy of the project with the split cores
  (not committed), as recorded in signoff/pending at 4104175.

Figures, S21 least from 125 to 145 GHz at slow_hot
  Nominal 10.24 dB; the 10 samples 9.32 to 11.07 dB. The split narrows the spread but the unit
  card's own parasitics cost about 0.6 dB of nominal, so the least sample does not rise. Row
  missed in its least sample; the split was not kept.
