* a netlist written here for tests/test_review_mismatch.py: two npn13G2 instances in
* subcircuits, one at the top level (upper case), and lines that are not npn13G2 instances
.subckt core1 in b c out vb enb_lv gnd
xq cq bq eq gnd npn13G2 nx=4
xrb1a vb m gnd rppd w=0.5u l=12.5u b=0
rwb b bq 0.598
.ends core1
.subckt pa_out in b c out e3 vb gnd
X63 c b e3 gnd npn13g2 nx=5
Xmf vsw iref vb gnd sg13_hv_nmos w=40u l=0.45u ng=4
.ends pa_out
XQTOP a b 0 0 NPN13G2 Nx=1
