* inc_b: the innermost file
.param b_here=2
