* biquad_lq: low-Q section, f0 0.643 of the edge, Q 0.619
.subckt biquad_lq inp inn outp outn vdd1 vdd2 vssa

* transconductors
XG1 inp inn n1n n1p vdd1 vdd2 vssa gm_cell
XG2 n1p n1n n1p n1n vdd1 vdd2 vssa gm_cell
XG3 n1p n1n outn outp vdd1 vdd2 vssa gm_cell
XG4 outp outn n1p n1n vdd1 vdd2 vssa gm_cell

* integrating capacitors
XC1 n1p n1n cap_cmim w=20.57u l=20.57u ; 0.63 pF floating, the rest of C1 is the 2.7 pF per side that three cell outputs and two inputs bring
XC2 outp outn cap_cmim w=55.97u l=55.97u ; 4.70 pF floating, for Q = 0.615 and f0 at 1/1.463 of biquad_hq's with the net conductance at zero

* wire loads, with the cells' own pins and wiring on each net
XW1 n1p vssa cparasitic c=47f ; three cell outputs and two inputs
XW2 n1n vssa cparasitic c=47f
XW3 outp vssa cparasitic c=52f ; includes the bottom plate of XC2
XW4 outn vssa cparasitic c=32f
XW5 inp vssa cparasitic c=4f
XW6 inn vssa cparasitic c=4f
.ends biquad_lq
