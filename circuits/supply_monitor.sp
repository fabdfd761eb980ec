* supply_monitor: supply-good detector with DC hysteresis, ANDed with en into the internal enable
.subckt supply_monitor vdda vssa en enable

* reference branch, a PMOS diode over an rppd divider
* The divider sets the current and the diode takes about 1.2 V of the supply, so good trips near the sum of the
* diode's and XMN's gate voltages, both taken near their zero-temperature-coefficient current densities.
XMPD top top vdda vdda sg13_hv_pmos w=0.5u l=20u ; about 6 uA a square at the trip, near the PMOS zero-TC density
XRA top tap vssa rppd w=0.5u l=2200u
XRB tap vssa vssa rppd w=0.5u l=17800u ; 20000 um in all, about 10 Mohm, so the branch draws about 0.2 uA at 3.6 V
XCS vdda tap cap_cmim w=14u l=14u ; 0.3 pF against XMN's gate, so a fast supply ramp lifts tap ahead of the divider

* comparator, XMN against a copy of the reference current
* The hysteresis is in the copy. While good is low XMPX adds to XMPM, so the rising trip needs more current in
* XMN than the falling one. Switching the divider instead pulled top down by charge sharing with tap, which raised
* the copy at the moment good rose and made good oscillate for several microseconds at the trip.
XMPM sense top vdda vdda sg13_hv_pmos w=0.5u l=60u ; a third of XMPD
XMPX sense top extra vdda sg13_hv_pmos w=0.5u l=120u ; half XMPM, for 180 to 250 mV of hysteresis
XMSX extra good vdda vdda sg13_hv_pmos w=0.5u l=0.4u ; on the source side, so good's edge does not kick sense
XMN sense tap vssa vssa sg13_hv_nmos w=0.5u l=120u ; near the NMOS zero-TC density at the trip

* good
XI1P good sense vdda vdda sg13_hv_pmos w=0.5u l=2u ; long, so a slow input draws little crowbar current
XI1N good sense vssa vssa sg13_hv_nmos w=0.5u l=2u ; as XI1P

* enable = en and good
XNAP enable_b en vdda vdda sg13_hv_pmos w=4u l=0.4u ; drives the output pair's 0.12 pF of gate, so en falling reaches enable within a nanosecond
XNBP enable_b good vdda vdda sg13_hv_pmos w=4u l=0.4u ; as XNAP
XNAN enable_b en nstack vssa sg13_hv_nmos w=4u l=0.45u ; in series, so twice a single device
XNBN nstack good vssa vssa sg13_hv_nmos w=4u l=0.45u ; as XNAN
XOUP enable enable_b vdda vdda sg13_hv_pmos w=40u l=0.4u ng=4 ; drives every en gate of the bias and both rails
XOUN enable enable_b vssa vssa sg13_hv_nmos w=30u l=0.45u ng=3 ; as XOUP
.ends supply_monitor
