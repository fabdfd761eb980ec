* supply_monitor: supply-good detector with hysteresis, ANDed with en into the internal enable
.subckt supply_monitor vdda vssa en enable

* divider, about 0.7 uA at 3.3 V
XR1 vdda upper vssa rppd w=0.5u l=2000u
XR2 upper shunted vssa rppd w=0.5u l=2000u
XR3 shunted tap vssa rppd w=0.5u l=800u ; shorted while good, which lowers the falling trip
XR4 tap vssa vssa rppd w=0.5u l=1300u
XMH shunted good tap vssa sg13_hv_nmos w=1u l=0.45u ; hysteresis switch

* comparator on the NMOS threshold
XMIN sense tap vssa vssa sg13_hv_nmos w=4u l=2u
XMLD sense vssa vdda vdda sg13_hv_pmos w=0.5u l=200u ; tens of nA, so the trip sits near the NMOS threshold
XI1P good sense vdda vdda sg13_hv_pmos w=0.5u l=2u ; long, so a slow input draws little crowbar current
XI1N good sense vssa vssa sg13_hv_nmos w=0.5u l=2u ; as XI1P

* enable = en and good
XNAP enable_b en vdda vdda sg13_hv_pmos w=2u l=0.4u ; logic only
XNBP enable_b good vdda vdda sg13_hv_pmos w=2u l=0.4u ; logic only
XNAN enable_b en nstack vssa sg13_hv_nmos w=4u l=0.45u ; in series, so twice the single device
XNBN nstack good vssa vssa sg13_hv_nmos w=4u l=0.45u ; as XNAN
XOUP enable enable_b vdda vdda sg13_hv_pmos w=40u l=0.4u ng=4 ; drives every en gate of the bias and both rails, about 1 pF, within a nanosecond
XOUN enable enable_b vssa vssa sg13_hv_nmos w=20u l=0.45u ng=2 ; as XOUP
.ends supply_monitor
