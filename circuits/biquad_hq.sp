* biquad_hq: high-Q section, f0 0.951 of the edge, Q 2.18
.subckt biquad_hq inp inn outp outn vdd1 vdd2 vssa

* transconductors
XG1 inp inn n1n n1p vdd1 vdd2 vssa gm_cell
XG2 n1p n1n n1p n1n vdd1 vdd2 vssa gm_cell
XG3 n1p n1n outn outp vdd1 vdd2 vssa gm_cell
XG4 outp outn n1p n1n vdd1 vdd2 vssa gm_cell

* C1, 22 units of 0.154 pF
XC1U1 n1p n1n cap_cmim w=10.14u l=10.14u ; unit of the 5 x 5 common-centroid array, 22 for C1 and 3 for C2, sized so that Q is 2.20 with the cells' net conductance at zero
XC1U2 n1p n1n cap_cmim w=10.14u l=10.14u
XC1U3 n1p n1n cap_cmim w=10.14u l=10.14u
XC1U4 n1p n1n cap_cmim w=10.14u l=10.14u
XC1U5 n1p n1n cap_cmim w=10.14u l=10.14u
XC1U6 n1p n1n cap_cmim w=10.14u l=10.14u
XC1U7 n1p n1n cap_cmim w=10.14u l=10.14u
XC1U8 n1p n1n cap_cmim w=10.14u l=10.14u
XC1U9 n1p n1n cap_cmim w=10.14u l=10.14u
XC1U10 n1p n1n cap_cmim w=10.14u l=10.14u
XC1U11 n1p n1n cap_cmim w=10.14u l=10.14u
XC1U12 n1n n1p cap_cmim w=10.14u l=10.14u ; half of the units turned round, so each side sees the same bottom plate
XC1U13 n1n n1p cap_cmim w=10.14u l=10.14u
XC1U14 n1n n1p cap_cmim w=10.14u l=10.14u
XC1U15 n1n n1p cap_cmim w=10.14u l=10.14u
XC1U16 n1n n1p cap_cmim w=10.14u l=10.14u
XC1U17 n1n n1p cap_cmim w=10.14u l=10.14u
XC1U18 n1n n1p cap_cmim w=10.14u l=10.14u
XC1U19 n1n n1p cap_cmim w=10.14u l=10.14u
XC1U20 n1n n1p cap_cmim w=10.14u l=10.14u
XC1U21 n1n n1p cap_cmim w=10.14u l=10.14u
XC1U22 n1n n1p cap_cmim w=10.14u l=10.14u

* C2, 3 units of 0.154 pF
XC2U1 outp outn cap_cmim w=10.14u l=10.14u ; C2 totals 2.0 pF per side with the sampler, gm4 input and cell outputs
XC2U2 outn outp cap_cmim w=10.14u l=10.14u
XC2U3 outp outn cap_cmim w=10.14u l=10.14u
.ends biquad_hq
