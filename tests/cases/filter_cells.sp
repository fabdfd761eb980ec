* cells of a filter in the form the sign-off tool writes them
.subckt gm_cell inp inn outp outn vdd1 vdd2 vssa
XMN1 outp inp vssa vssa sg13_hv_nmos w=22u l=0.45u ng=4
.ends gm_cell
.subckt biquad_lq inp inn outp outn vdd1 vdd2 vssa
XG1 inp inn n1n n1p vdd1 vdd2 vssa gm_cell
XG2 n1p n1n n1p n1n vdd1 vdd2 vssa gm_cell
XC1 n1p n1n cap_cmim w=16.27u l=16.27u
XW1 n1p vssa cparasitic c=47f
.ends biquad_lq
.subckt biquad_hq inp inn outp outn vdd1 vdd2 vssa
XG1 inp inn outn outp vdd1 vdd2 vssa gm_cell
XC2 outp outn cap_cmim w=9.14u l=9.14u
.ends biquad_hq
.subckt probiq vdda vssa en vset1 vset2 inp inn outp outn vcm
XLQ inp inn midp midn vdd1 vdd2 vssa biquad_lq
XHQ midp midn outp outn vdd1 vdd2 vssa biquad_hq
XVCM vdd1 vssa vcm vcm_ref
.ends probiq
