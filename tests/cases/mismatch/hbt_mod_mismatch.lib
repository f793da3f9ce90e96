* a stand-in of the kit's mismatch HBT file, written here for tests/test_review_mismatch.py
.subckt npn13G2 c b e bn
.param Nx=1 dtemp=0
+Ny=1 le=0.96e-6 we=0.12e-6
.param qarea='agauss(1, 0.1, 1)'
Qnpn13G2 c b e s1 t npn13G2_NX_vbic dtemp=dtemp m=1 area=qarea
.model npn13G2_NX_vbic npn level=9
.ends npn13G2
