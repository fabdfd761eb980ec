* gm_cell: Nauta inverter transconductor on sg13_hv devices
.subckt gm_cell inp inn outp outn vdd1 vdd2 vssa

* signal inverters
XMN1 outp inp vssa vssa sg13_hv_nmos w=22u l=0.45u ng=4 ; 3.5 mS at vdd1 = 1.9 V with the PMOS, 25 % over square law for velocity saturation
XMP1 outp inp vdd1 vdd1 sg13_hv_pmos w=60u l=0.45u ng=10 ; 2.7 times the NMOS puts the trip point at 0.48 vdd1
XMN2 outn inn vssa vssa sg13_hv_nmos w=22u l=0.45u ng=4 ; as XMN1
XMP2 outn inn vdd1 vdd1 sg13_hv_pmos w=60u l=0.45u ng=10 ; as XMP1

* cross-coupled common-mode inverters on vdd1
XMN3 outn outp vssa vssa sg13_hv_nmos w=28u l=0.8u ng=4 ; 0.7 g each, long channel for matching of the net conductance
XMP3 outn outp vdd1 vdd1 sg13_hv_pmos w=76u l=0.8u ng=8 ; same ratio as the signal inverters, so the trip points agree
XMN6 outp outn vssa vssa sg13_hv_nmos w=28u l=0.8u ng=4 ; as XMN3
XMP6 outp outn vdd1 vdd1 sg13_hv_pmos w=76u l=0.8u ng=8 ; as XMP3

* self-connected common-mode inverters on vdd2
XMN4 outp outp vssa vssa sg13_hv_nmos w=28u l=0.8u ng=4 ; equal to inverter 3, so the output conductance is nulled with vdd2 just below vdd1
XMP4 outp outp vdd2 vdd2 sg13_hv_pmos w=76u l=0.8u ng=8 ; as XMP3
XMN5 outn outn vssa vssa sg13_hv_nmos w=28u l=0.8u ng=4 ; as XMN4
XMP5 outn outn vdd2 vdd2 sg13_hv_pmos w=76u l=0.8u ng=8 ; as XMP4

* feedthrough compensation
XCF1 inp outn cap_cmim w=5.8u l=5.8u ; 50 fF, the gate-drain capacitance of inverter 1 at the trip point
XCF2 inn outp cap_cmim w=5.8u l=5.8u ; as XCF1
.ends gm_cell
