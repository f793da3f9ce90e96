S21 in mismatch at slow_hot: why the single-ended macro cannot meet it
======================================================================

The draw
  The kit's mismatch section (sg13g2_hbt_mod_mismatch.lib) draws one area factor,
  agauss(1, 0.1, 1), for each npn13G2 instance whatever its Nx. It scales Is, the junction
  capacitances and the resistances together. Replaying only the HBT draws reproduced 100 of the
  kit's samples within 0.02 dB, and every other device's draw moved S21 by 0.02 dB at most
  (a study on a copy of the project at ea12b85, each npn13G2's area set to 0.9 and 1.1 in turn
  at slow_hot; the project's own review run, ``make review-mismatch``, is tabled in
  doc/design_review.rst).

The tilt
  A stage's larger area tilts the passband down toward 145 GHz, so the least of the two band
  edges falls for a draw either way. Per sigma of draw the 145 GHz edge moves 0.49 dB for core
  2, 0.28 dB for core 1, 0.18 dB for each stage-3 half and 0.13 dB for Qref. Over 100 samples the
  least edge sits 0.48 dB under the nominal with a sigma of 0.46 dB.

Why centring cannot help
  With the 145 GHz edge's tilt t and a pre-tilt d of the match, a sample's least edge is
  G - |t + d/2|; its mean and its worst sample are both best at d = 0, so the balanced nominal is
  already the best centring (design review F2). Lower-Q networks lose in their lines what they
  gain in spread, and splitting cores 1 and 2 into Nx=1 instances narrows the spread but costs
  about 0.6 dB of nominal (attempt 6).

What it would take
  Ten of ten samples at 10 dB need about 11.5 dB of nominal at this spread, against the 10.13 to
  10.99 dB that eight attempts reached (attempt_*.rst here; the others are listed in
  signoff/pending). The differential, neutralized output stage (algem_d) is where the margin
  comes from.
