* rail_regulator: PMOS-pass follower of vset, compensated at the pass gate
.subckt rail_regulator vdda vssa en start vset out sense nbias
+ wpass=1000u fingers=100 ccomp=3p cdecouple=70p wstart=0.5u slices=1

* enable inverter
XMEI enb en vdda vdda sg13_hv_pmos w=1u l=0.45u
XMEN enb en vssa vssa sg13_hv_nmos w=0.5u l=0.45u

* loop
XAMP vdda vssa en sense vset gate nbias error_amp slices={slices} ; sense on the noninverting input because the pass device inverts
XMPASS out gate vdda vdda sg13_hv_pmos w={wpass} l=0.4u ng={fingers} ; minimum length, 25 uA/um at 0.2 V dropout with the gate at 0.4 V (ss, 85 C)
XCC gate vdda cap_cmim w={sqrt(ccomp/1.5e-3)} l={sqrt(ccomp/1.5e-3)} ; dominant pole, several times the pass device's own gate capacitance so it alone sets the unity-gain frequency
XCD out vssa cap_cmim w={sqrt(cdecouple/1.5e-3)} l={sqrt(cdecouple/1.5e-3)} ; holds the rail against the cells' signal current

* start amplifier, only while start is high
XMS1 sdrain vset stail vssa sg13_hv_nmos w=10u l=0.45u ng=2 ; pulls the pass gate down while out is below vset
XMSS sdrain start gate vssa sg13_hv_nmos w=10u l=0.45u ng=2 ; opens the pair from the gate, which would otherwise be pulled towards vset when the tail is off
XMS2 smirror out stail vssa sg13_hv_nmos w=10u l=0.45u ng=2 ; on out, not sense, so the loop-gain break stays at the error amplifier
XMST stail start vssa vssa sg13_hv_nmos w={wstart} l=0.45u ; current set by start alone, because nbias is still rising
XMSM1 smirror smirror vdda vdda sg13_hv_pmos w=20u l=0.45u ng=2
XMSM2 gate smirror vdda vdda sg13_hv_pmos w=20u l=0.45u ng=2
XMSOFF smirror start vdda vdda sg13_hv_pmos w=1u l=0.45u ; keeps XMSM2 off between wakes

* discharge when disabled
XMDIS out enb vssa vssa sg13_hv_nmos w=4u l=0.45u ; empties 70 pF well within the off time

* wire loads
XW1 gate vssa cparasitic c=50f
.ends rail_regulator
