* Lumped on-chip line

* Cut the line into pi sections
* The kit has no line model: TopMetal2 over Metal1, four sections within 1% of a true line's
* ABCD to 70 deg at 135 GHz. design/gmax.py embeds this same ladder.
.subckt tline a b z0=50 deg=30 q=20
* Size each section
* At f0 = 135 GHz: L_total = z0 theta / w0, C_total = theta / (z0 w0).
.param w0 = {2*3.14159265358979*135e9}
.param th = {deg*3.14159265358979/180}
.param ls = {z0*th/w0/4}
.param cs = {th/(z0*w0)/4}
* Give each inductor its loss
.param rs = {w0*ls/q}   ; Q = q at 135 GHz; the shunt C is lossless
* Chain the sections
c0 a 0 {cs/2}
r1 a n1r {rs}
l1 n1r n1 {ls}
c1 n1 0 {cs}
r2 n1 n2r {rs}
l2 n2r n2 {ls}
c2 n2 0 {cs}
r3 n2 n3r {rs}
l3 n3r n3 {ls}
c3 n3 0 {cs}
r4 n3 n4r {rs}
l4 n4r b {ls}
c4 b 0 {cs/2}
.ends tline
