* tline: lumped model of an on-chip transmission line (thin-film microstrip,
* TopMetal2 over Metal1 ground), used for every matching element of Algem.
* The kit has no line or inductor model, so this ladder is the project's own.
*
* Four pi sections of series L (with series R for loss) and shunt C, sized so
* that at f0 = 135 GHz the ladder has characteristic impedance z0 and
* electrical length deg:  L_total = z0 * theta / w0,  C_total = theta / (z0 * w0).
* Four sections keep the ladder within about 1% of a true line's ABCD up to
* theta of about 70 deg at 135 GHz (design/gmax.py embeds this same ladder).
* Loss: each series inductor has quality factor q at 135 GHz
* (R = w0 * L / q); the shunt C is lossless.
*
* Ports: a b (signal); the return is global ground, node 0.
* Parameters: z0 [ohm], deg [degrees at 135 GHz], q [-], 20 unless stated.
.subckt tline a b z0=50 deg=30 q=20
.param w0 = {2*3.14159265358979*135e9}
.param th = {deg*3.14159265358979/180}
.param ls = {z0*th/w0/4}
.param cs = {th/(z0*w0)/4}
.param rs = {w0*ls/q}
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
