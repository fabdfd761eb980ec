* rail_pair: regulators for vdd1 and vdd2
.subckt rail_pair vdda vssa en start vset1 vset2 vdd1 vdd2 sense1 sense2 nbias
* vdd1 carries about three times the current of vdd2, so its pass device and decoupling are larger.
* ccomp on XREG1 alone sets the vdd1 compensation. It is several times the gate capacitance of the
* 1000 um pass device, so three amplifier slices keep the unity-gain frequency near 13 MHz.
* The start ramps are wstart current over cmiller, about 70 mV/ns on vdd1 and 50 mV/ns on vdd2 (schematic, typical).
* vdd2 ramps slower so that it follows vdd1, because the cells load vdd2 heavily until vdd1 is up.
XREG1 vdda vssa en start vset1 vdd1 sense1 nbias rail_regulator wpass=1000u fingers=100 ccomp=15p cdecouple=70p wstart=5.5u slices=3 cmiller=20p wswitch=160u wreplica=5u wpreslew=12u wpath=60u
XREG2 vdda vssa en start vset2 vdd2 sense2 nbias rail_regulator wpass=400u fingers=40 ccomp=4p cdecouple=45p wstart=1.8u cmiller=12p wswitch=40u wreplica=4u wpreslew=4u wpath=20u
.ends rail_pair
