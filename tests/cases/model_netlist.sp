* a small filter netlist for the model's capacitor reader: one section as a schematic, one flat as extracted
.subckt gm_cell inp inn outp outn vdd1 vdd2 vssa
XMN1 outp inp vssa vssa sg13_hv_nmos w=22u l=0.45u ng=4
XMP1 outp inp vdd1 vdd1 sg13_hv_pmos w=60u l=0.45u ng=10
XCF1 inp outn cap_cmim w=5.8u l=5.8u
XCF2 inn outp cap_cmim w=5.8u l=5.8u
.ends gm_cell

.subckt biquad_lq inp inn outp outn vdd1 vdd2 vssa
XG1 inp inn n1n n1p vdd1 vdd2 vssa gm_cell
XG2 n1p n1n n1p n1n vdd1 vdd2 vssa gm_cell
XG3 n1p n1n outn outp vdd1 vdd2 vssa gm_cell
XG4 outp outn n1p n1n vdd1 vdd2 vssa gm_cell
XC1 n1p n1n cap_cmim w=20.57u l=20.57u
XC2 outp outn cap_cmim w=55.97u l=55.97u
XW1 n1p vssa cparasitic c=47f
XW2 n1n vssa cparasitic c=47f
.ends biquad_lq

.subckt biquad_hq inp inn outp outn vdd1 vdd2 vssa
X0 n1p n1p vdd1 vdd1 sg13_hv_pmos w=6e-05 l=0.45u ng=10 pre_layout=0
X1 n1n n1n vssa vssa sg13_hv_nmos w=2.2e-05 l=0.45u ng=4 pre_layout=0
X2 n1p n1n cap_cmim l=10.14u w=10.14u
X3 outp outn cap_cmim l=10.14u w=10.14u
X4 vssa vssa cap_cmim l=10.14u w=10.14u
X5 inp n1p cap_cmim l=5.8u w=5.8u
X6 inn n1n cap_cmim l=5.8u w=5.8u
X7 n1p n1n cap_cmim l=5.8u w=5.8u
X8 n1n n1p cap_cmim l=5.8u w=5.8u
X9 outp n1n cap_cmim l=5.8u w=5.8u
X10 outn n1p cap_cmim l=5.8u w=5.8u
X11 n1p outp cap_cmim l=5.8u w=5.8u
X12 n1n outn cap_cmim l=5.8u w=5.8u
Cw0 n1p vssa 140f
Cw1 inp n1n 7e-15
Cw2 n1p vdd1 5.9e-14
.ends biquad_hq

.subckt probiq vdda vssa en vset1 vset2 inp inn outp outn vcm
XLQ inp inn midp midn vdd1 vdd2 vssa biquad_lq
XHQ midp midn outp outn vdd1 vdd2 vssa biquad_hq
XBIAS vdda vssa en nbias start bias_gen
XW1 vdd1 vssa cparasitic c=200f
XW3 midp vssa cparasitic c=20f
XW5 nbias vssa cparasitic c=60f
.ends probiq
