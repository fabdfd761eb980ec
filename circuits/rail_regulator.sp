* rail_regulator: PMOS-pass follower of vset, compensated at the pass gate
.subckt rail_regulator vdda vssa en start vset out sense nbias done
+ wpass=1000u fingers=100 ccomp=3p cdecouple=70p wstart=0.5u slices=1 wskew=4.6u cmiller=20p wswitch=40u wreplica=4u
+ wpreslew=2u wpath=20u wclamp=16u wpark=2u wgoff=10u wpair=10u wpairout=10u
+ wfloor=10u wfref=8u wfsense=1u wfgain=8u wfdiode=2u wfpull=8u

* enable inverter
XMEI enb en vdda vdda sg13_hv_pmos w=1u l=0.45u ; logic only
XMEN enb en vssa vssa sg13_hv_nmos w=0.5u l=0.45u ; logic only

* loop
XAMP vdda vssa en sense vset gate nbias error_amp slices={slices} ; sense on the noninverting input because the pass device inverts
XMPASS out gate vdda vdda sg13_hv_pmos w={wpass} l=0.4u ng={fingers} ; minimum length, width from rail_pair
XCC gate vdda cap_cmim w={sqrt(ccomp/1.5e-3)} l={sqrt(ccomp/1.5e-3)} ; dominant pole, several times the pass device's own gate capacitance so it alone sets the unity-gain frequency
XCD out vssa cap_cmim w={sqrt(cdecouple/1.5e-3)} l={sqrt(cdecouple/1.5e-3)} ; holds the rail against the cells' signal current

* rail near vset
* A DC deck of the comparator alone puts the trip 11 to 38 mV below vset up to vset = 2.0 V at every corner, and
* 30 to 230 mV below at 2.55 V, where its loads run out of headroom.
* Its vset comes through a 20 kohm and 0.5 pF filter, because its tail switching off at the end of the one-shot
* kicked vset, and through it both rails, by 4 mV.
XRF vset vsetf vssa rppd w=1u l=77u ; 20 kohm
XCF vsetf vssa cap_cmim w=18u l=18u ; 0.5 pF
XMCT ctail start vssa vssa sg13_hv_nmos w=2u l=1u ; a few hundred uA, so the comparator follows the start ramp
XMC1 cref vsetf ctail vssa sg13_hv_nmos w=4u l=0.45u ; reference side of the skewed pair
XMC2 cbelow out ctail vssa sg13_hv_nmos w={wskew} l=0.45u ; wider than XMC1, which sets the trip below vset
XMCL1 cref cref vdda vdda sg13_hv_pmos w=4u l=0.45u ; mirror load
XMCL2 cbelow cref vdda vdda sg13_hv_pmos w=4u l=0.45u ; as XMCL1
XMCP cbelow start vdda vdda sg13_hv_pmos w=1u l=0.45u ; holds the output high before the tail runs, so start can't set the latch
XMAP above cbelow vdda vdda sg13_hv_pmos w=1u l=0.45u ; logic only
XMAN above cbelow vssa vssa sg13_hv_nmos w=0.5u l=0.45u ; logic only

* latch, set on the rail reaching the trip point, cleared while en is low
XMLS1 done_b above lset vssa sg13_hv_nmos w=1u l=0.45u ; overpowers the keeper
XMLS2 lset start vssa vssa sg13_hv_nmos w=1u l=0.45u ; as XMLS1
XMLR done_b en vdda vdda sg13_hv_pmos w=1u l=0.45u ; overpowers the keeper
XMLH1 done done_b vdda vdda sg13_hv_pmos w=0.5u l=2u ; weak keeper, so set and clear overpower it
XMLH2 done done_b vssa vssa sg13_hv_nmos w=0.5u l=2u ; weak keeper
XMLH3 done_b done vdda vdda sg13_hv_pmos w=0.5u l=2u ; weak keeper
XMLH4 done_b done vssa vssa sg13_hv_nmos w=0.5u l=2u ; weak keeper

* boost = start and not done
XMBA boost_b start vdda vdda sg13_hv_pmos w=1u l=0.4u ; logic only
XMBB boost_b done_b vdda vdda sg13_hv_pmos w=1u l=0.4u ; logic only
XMBC boost_b start bstack vssa sg13_hv_nmos w=1u l=0.45u ; logic only
XMBD bstack done_b vssa vssa sg13_hv_nmos w=1u l=0.45u ; logic only
XMBP boost boost_b vdda vdda sg13_hv_pmos w=4u l=0.4u ; drives the start tail and the pre-slew gates within a nanosecond
XMBN boost boost_b vssa vssa sg13_hv_nmos w=2u l=0.45u ; as XMBP

* release, one inverter after boost falls, and hold, one more
* The switches open one inverter after the start tail is off. Opened first, they let the pair's drain
* collapse, which kicked vset and the pass gate by 50 to 70 mV as the start ended.
XMRLP release boost vdda vdda sg13_hv_pmos w=8u l=0.4u ; drives the wide PMOS switches
XMRLN release boost vssa vssa sg13_hv_nmos w=4u l=0.45u ; as XMRLP
XMHP hold release vdda vdda sg13_hv_pmos w=4u l=0.4u ; drives the NMOS half of the start switch
XMHN hold release vssa vssa sg13_hv_nmos w=2u l=0.45u ; as XMHP

* Miller capacitor, only while boost is high
* It turns the start amplifier's current into a rail ramp of wstart current over cmiller, whatever the load, and
* damps the approach to vset. Left on, it would take the compensation from XCC, so it is switched out after the start.
XCM out miller cap_cmim w={sqrt(cmiller/1.5e-3)} l={sqrt(cmiller/1.5e-3)} ; size from rail_pair
XMMS miller release gate vdda sg13_hv_pmos w={wswitch} l=0.4u ng={wswitch/10u} ; wide, because its resistance with cmiller puts a zero into the start loop
XMMR miller en vdda vdda sg13_hv_pmos w={wpark} l=0.4u ng={wpark/5u} ; parks the plate at vdda, where the gate starts, and refills it within a few ns while the clamp empties the rail

* fast pull-down of the gate until the pass device starts to conduct
* XMRP copies the pass device at 1/100 to 1/200 and wins against XMRK's few uA once the pass device carries a
* few mA, which ends the pull-down. The rail then starts to move 10 to 20 ns after en instead of 30 ns.
* XMRD holds the node low until release falls. Held by enb, it let boost's rising edge couple through XMRK
* and clear idle for about 2 ns at fast_cold, which dropped the clamp while the gate was still falling.
XMRP conducting gate vdda vdda sg13_hv_pmos w={wreplica} l=0.4u ; ratio to the pass device from rail_pair
XMRK conducting boost vssa vssa sg13_hv_nmos w=0.5u l=10u ; a few uA
XMRD conducting release vssa vssa sg13_hv_nmos w=0.5u l=0.45u ; logic only

* The pull-down runs once a wake. A latch that en clears keeps it off once the pass device has conducted,
* because the pass current can fall under the replica's threshold again as the start ramp slows down.
XMIS idle conducting vssa vssa sg13_hv_nmos w=1u l=0.45u ; overpowers the keeper
XMIR idle en vdda vdda sg13_hv_pmos w=1u l=0.45u ; overpowers the keeper
XMKP idle_b idle vdda vdda sg13_hv_pmos w=0.5u l=2u ; weak keeper
XMKN idle_b idle vssa vssa sg13_hv_nmos w=0.5u l=2u ; weak keeper
XMKH idle idle_b vdda vdda sg13_hv_pmos w=0.5u l=2u ; weak keeper
XMKL idle idle_b vssa vssa sg13_hv_nmos w=0.5u l=2u ; weak keeper
XMPS1 gate boost preslew vssa sg13_hv_nmos w={wpreslew} l=0.45u ; size from rail_pair, with the gate node it pulls
XMPS2 preslew idle vssa vssa sg13_hv_nmos w={wpreslew} l=0.45u ; as XMPS1

* start amplifier, only while boost is high
* XMS2 is a little wider than XMS1, which moves the amplifier's own balance down towards vset. With equal
* devices and the comparator disabled, the rails settled 32 to 52 mV above vset at fast_cold, fast_hot and slow_cold.
XMS1 sdrain vset stail vssa sg13_hv_nmos w={wpair} l=0.45u ng={wpair/5u} ; pulls the pass gate down while out is below vset, width from rail_pair
XMSS sdrain release gate vdda sg13_hv_pmos w={wpath} l=0.4u ng={wpath/5u} ; opens the pair from the gate when the tail is off
XMSN sdrain hold gate vssa sg13_hv_nmos w={wpath} l=0.45u ng={wpath/5u} ; with XMSS a transmission gate, because the PMOS alone dropped 0.7 V with the gate near 1.7 V at slow_hot
XMS2 smirror out stail vssa sg13_hv_nmos w={wpairout} l=0.45u ng={wpair/5u} ; on out, not sense, so the loop-gain break stays at the error amplifier
XMST stail boost vssa vssa sg13_hv_nmos w={wstart} l=0.45u ; current set by boost alone, because nbias is still rising
XMSM1 smirror smirror vdda vdda sg13_hv_pmos w=20u l=0.45u ng=2 ; carries half the start tail at a few hundred mV of overdrive
XMSM2 gate smirror vdda vdda sg13_hv_pmos w=20u l=0.45u ng=2 ; as XMSM1
XMSOFF smirror boost vdda vdda sg13_hv_pmos w=1u l=0.45u ; keeps XMSM2 off between wakes

* off when disabled, clamped until the pass device conducts
* XMDIS holds the rail at vssa while en is low and on a wake until idle falls, so the pre-slew dragging the
* gate and the Miller plate down can't pull the floating rail below ground through cmiller. A clamp that
* lets go on the en edge took vdd1 to -0.155 V (wake bench, slow_cold). It also lets go when the start
* pulse ends, so a wake in which the replica never trips still comes up on the error amplifier.
XMGOFF gate en vdda vdda sg13_hv_pmos w={wgoff} l=0.4u ng={wgoff/5u} ; returns the gate node to vdda within a few ns, so a wake after 10 ns off starts as one from a full discharge
XMDIS out clamp vssa vssa sg13_hv_nmos w={wclamp} l=0.45u ng={wclamp/8u} ; a few ohms, so the Miller current of the pre-slew leaves the rail within 20 mV of vssa
XMQ1 clamp_b idle qn vssa sg13_hv_nmos w=2u l=0.45u ; logic only
XMQ2 qn enb vssa vssa sg13_hv_nmos w=2u l=0.45u ; logic only
XMQ3 qn start vssa vssa sg13_hv_nmos w=2u l=0.45u ; logic only
XMQ4 clamp_b idle vdda vdda sg13_hv_pmos w=2u l=0.4u ; logic only
XMQ5 qp enb vdda vdda sg13_hv_pmos w=4u l=0.4u ; twice XMQ4, as it is in series
XMQ6 clamp_b start qp vdda sg13_hv_pmos w=4u l=0.4u ; as XMQ5
XMQ7 clamp clamp_b vdda vdda sg13_hv_pmos w=16u l=0.4u ng=2 ; drives the clamp's few pF of gate within a nanosecond
XMQ8 clamp clamp_b vssa vssa sg13_hv_nmos w=8u l=0.45u ; as XMQ7

* floor on the pass gate in dropout, after the start
* With the supply too low to carry vset, the error amplifier would drive the gate to vssa, and the rail would
* then follow a rising supply until the amplifier lifted the gate again at about 11 mV/ns. XMFR copies the pass
* device and XMFRF sinks a current from nbias, so the pass device can't be driven past a fixed multiple of the
* heaviest load at the top of the range. The excess of the copy over the reference is mirrored onto the gate.
* Only the gate is a high-impedance node of this loop.
XMFR fsum gate vdda vdda sg13_hv_pmos w={wfloor} l=0.4u ng={wfloor*fingers/wpass} ; copy of the pass device, same finger width
XMFRF fsum nbias vssa vssa sg13_hv_nmos w={wfref} l=0.5u ng={wfref/1u} ; short, because 0.5 pF of gate on nbias slowed the bias start and with it every wake; width from rail_pair
XMFD fsum fsum vssa vssa sg13_hv_nmos w={wfsense} l=0.8u ; takes the excess of the copy over the reference
XRFS fsum vssa vssa rppd w=1u l=385u ; 100 kohm, a DC path for fsum, without which the whole filter's operating point failed at fast_cold
XMFN fpull fsum vssa vssa sg13_hv_nmos w={wfgain} l=0.8u ng={wfgain/wfsense} ; eight times XMFD
XMFPD fpull fpull vdda vdda sg13_hv_pmos w={wfdiode} l=0.4u ; diode, keeps the second node low impedance
XMFPU gate fpull vdda vdda sg13_hv_pmos w={wfpull} l=0.4u ng={wfpull/wfdiode} ; outruns the error amplifier's full sink current with a few uA of excess
XMFS fsum hold vssa vssa sg13_hv_nmos w=2u l=0.45u ; floor off while the start amplifier runs, because the start carries the decoupling charge on top of the load

* wire loads
XW1 gate vssa cparasitic c=50f
.ends rail_regulator
