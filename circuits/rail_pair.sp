* rail_pair: regulators for vdd1 and vdd2
.subckt rail_pair vdda vssa en start vset1 vset2 vdd1 vdd2 sense1 sense2 nbias late ready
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
* The pass gate floors (wfref) limit the pass devices to about 1.5 times their loads at the top of the range at
* slow_hot, where the pass devices sit near triode and the copy in saturation reads high. At the other corners
* the same floor is two to five times the load.
XREG1 vdda vssa en start vset1 vdd1 sense1 nbias done1 rail_regulator wpass=2500u fingers=250 ccomp=22p cdecouple=70p wstart=5.5u slices=4 cmiller=20p wswitch=160u wreplica=12u wpreslew=20u wpath=60u wclamp=480u wpark=40u wgoff=60u wpair=20u wpairout=23u
+ wfloor=20u wfref=16u wfsense=2u wfgain=16u wfdiode=4u wfpull=20u
XREG2 vdda vssa en start vset2 vdd2 sense2 nbias done2 rail_regulator wpass=1000u fingers=100 ccomp=4p cdecouple=45p wstart=5u cmiller=12p wswitch=40u wreplica=10u wpreslew=8u wpath=20u wclamp=240u wpark=20u wgoff=20u wpairout=11.5u
+ wfloor=10u wfref=6u wfsense=1u wfgain=8u wfdiode=2u wfpull=8u

* ready = en and (both starts done, or the one-shot timed out)
* The time-out counts as a finished start because a rail whose comparator never trips still comes up on its
* error amplifier, and the master must not wait for ever.
XMDA both_b done1 vdda vdda sg13_hv_pmos w=1u l=0.4u ; logic only
XMDB both_b done2 vdda vdda sg13_hv_pmos w=1u l=0.4u ; logic only
XMDC both_b done1 dstack vssa sg13_hv_nmos w=1u l=0.45u ; logic only
XMDD dstack done2 vssa vssa sg13_hv_nmos w=1u l=0.45u ; logic only
XMDP both both_b vdda vdda sg13_hv_pmos w=1u l=0.4u ; logic only
XMDN both both_b vssa vssa sg13_hv_nmos w=0.5u l=0.45u ; logic only
XMRA ready_b en vdda vdda sg13_hv_pmos w=1u l=0.4u ; logic only
XMRB ready_b late rstack vdda sg13_hv_pmos w=2u l=0.4u ; twice XMRA, as it is in series
XMRC rstack both vdda vdda sg13_hv_pmos w=2u l=0.4u ; as XMRB
XMRD ready_b en rlow vssa sg13_hv_nmos w=2u l=0.45u ; in series with either of the next two
XMRE rlow late vssa vssa sg13_hv_nmos w=2u l=0.45u ; as XMRD
XMRF rlow both vssa vssa sg13_hv_nmos w=2u l=0.45u ; as XMRD
XMOP ready ready_b vdda vdda sg13_hv_pmos w=4u l=0.4u ; drives a few hundred fF of wiring and a logic input within 2 ns
XMON ready ready_b vssa vssa sg13_hv_nmos w=2u l=0.45u ; as XMOP
.ends rail_pair
