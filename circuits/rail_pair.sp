* rail_pair: regulators for vdd1 and vdd2
.subckt rail_pair vdda vssa en start vset1 vset2 vdd1 vdd2 sense1 sense2 nbias
* vdd1 carries about three times the current of vdd2, so its pass device and decoupling are larger.
* The vdd1 pass device is sized for the top of the range at 3.0 V and 85 C. At 180 MHz (vset1 2.54 V) it has
* 0.46 V across it, where a 1000 um device sat near triode and the loop's unity gain fell to 4.1 MHz. At 2500 um
* the loop keeps 65 dB and 9.7 MHz there, and at least 40 dB up to vset1 = 2.85 V. vdd2's is 1000 um for the same
* reason at its own top.
* ccomp on XREG1 alone sets the vdd1 compensation. The 2500 um pass device puts about 7 pF of its own on the gate,
* so 22 pF and four amplifier slices keep the unity-gain frequency near 17 to 19 MHz at fast_cold, where a tenth
* of ccomp still takes the phase margin under 40 degrees.
* Each start ramp is wstart current over cmiller, 70 to 84 mV/ns on vdd1 and 76 to 98 mV/ns on vdd2. vdd2 must
* never fall far behind vdd1, because the cells' cross-coupled inverters on vdd1 then win over the
* self-connected ones on vdd2 and the filter rings or latches with no input.
* vdd1's wider start pair shortens the approach to vset at slow_hot, where its ramp is slowest.
XREG1 vdda vssa en start vset1 vdd1 sense1 nbias rail_regulator wpass=2500u fingers=250 ccomp=22p cdecouple=70p wstart=5.5u slices=4 cmiller=20p wswitch=160u wreplica=12u wpreslew=20u wpath=60u wclamp=480u wpark=40u wgoff=60u wpair=20u wpairout=23u
XREG2 vdda vssa en start vset2 vdd2 sense2 nbias rail_regulator wpass=1000u fingers=100 ccomp=4p cdecouple=45p wstart=5u cmiller=12p wswitch=40u wreplica=10u wpreslew=8u wpath=20u wclamp=240u wpark=20u wgoff=20u wpairout=11.5u
.ends rail_pair
