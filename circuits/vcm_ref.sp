* vcm_ref: replica of the signal inverter at its trip point
.subckt vcm_ref vdd1 vssa vcm
XMN1 vcm vcm vssa vssa sg13_hv_nmos w=11u l=0.45u ng=2 ; half of the signal NMOS, same finger width so the trip point tracks
XMP1 vcm vcm vdd1 vdd1 sg13_hv_pmos w=30u l=0.45u ng=5 ; half of the signal PMOS
XCD1 vcm vssa cap_cmim w=20u l=20u ; 0.6 pF holds vcm against kickback from the driver
XW1 vcm vssa cparasitic c=10f
.ends vcm_ref
