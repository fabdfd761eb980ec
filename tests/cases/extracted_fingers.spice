* biquad_hq, extracted by Magic
.subckt biquad_hq inp inn outp outn vdd1 vdd2 vssa
X0 inn n1n cap_cmim l=5.8u w=5.8u
X1 outp inp vssa vssa sg13_hv_nmos ad=1p pd=6u as=2p ps=12u w=5.5u l=0.45u pre_layout=0
X2 vssa inp outp vssa sg13_hv_nmos ad=3p pd=14u as=4p ps=16u w=5.5u
+ l=0.45u pre_layout=0
X3 outp inp vdd1 vdd1 sg13_hv_pmos ad=1p pd=6u as=2p ps=12u w=6u l=0.45u pre_layout=0
X4 outp inn vssa vssa sg13_hv_nmos ad=1p pd=6u as=2p ps=12u w=5.5u l=0.45u pre_layout=0
X5 outp inp vssa vssa sg13_hv_nmos ad=1p pd=6u as=2p ps=12u w=5.5u l=0.8u pre_layout=0
Cw0 outp vssa 3.7e-14
.ends biquad_hq
