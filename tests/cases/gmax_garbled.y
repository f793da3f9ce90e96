# algem-y 1
# core = core1
# corner = tt
# nx = 4
# ic_a = 4.0e-3
# vce_v = 1.19
# temp_c = 27
# about = garbled: a letter O in place of a zero in the 135 GHz row
# columns: freq_hz re_y11 im_y11 re_y12 im_y12 re_y21 im_y21 re_y22 im_y22
1.25e11 1.167e-2 2.615e-2 -1.019e-3 -5.124e-3 3.946e-2 -4.015e-2 2.454e-3 1.061e-2
1.35e11 1.302e-2 2.74O-2 -1.142e-3 -5.463e-3 3.674e-2 -4.158e-2 2.754e-3 1.130e-2
1.45e11 1.435e-2 2.855e-2 -1.265e-3 -5.792e-3 3.406e-2 -4.277e-2 3.056e-3 1.196e-2
