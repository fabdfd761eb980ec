* rail_pair: regulators for vdd1 and vdd2
.subckt rail_pair vdda vssa en start vset1 vset2 vdd1 vdd2 sense1 sense2 nbias
* vdd1 carries about three times the current of vdd2, so its pass device and decoupling are larger.
* ccomp on XREG1 alone sets the vdd1 compensation. It is several times the gate capacitance of the
* 1000 um pass device, so three amplifier slices keep the unity-gain frequency near 13 MHz, and a wider
* start tail slews the larger gate node within the start pulse.
XREG1 vdda vssa en start vset1 vdd1 sense1 nbias rail_regulator wpass=1000u fingers=100 ccomp=15p cdecouple=70p wstart=3u slices=3
XREG2 vdda vssa en start vset2 vdd2 sense2 nbias rail_regulator wpass=400u fingers=40 ccomp=4p cdecouple=45p wstart=1u
.ends rail_pair
