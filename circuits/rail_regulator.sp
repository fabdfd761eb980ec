* rail_regulator: PMOS-pass follower of vset, compensated at the pass gate
.subckt rail_regulator vdda vssa en start vset out sense nbias
+ wpass=1000u fingers=100 ccomp=3p cdecouple=70p wstart=0.5u slices=1 wskew=6u cmiller=20p wswitch=40u wreplica=4u wpreslew=2u wpath=20u

* enable inverter
XMEI enb en vdda vdda sg13_hv_pmos w=1u l=0.45u
XMEN enb en vssa vssa sg13_hv_nmos w=0.5u l=0.45u

* loop
XAMP vdda vssa en sense vset gate nbias error_amp slices={slices} ; sense on the noninverting input because the pass device inverts
XMPASS out gate vdda vdda sg13_hv_pmos w={wpass} l=0.4u ng={fingers} ; minimum length, 25 uA/um at 0.2 V dropout with the gate at 0.4 V (ss, 85 C)
XCC gate vdda cap_cmim w={sqrt(ccomp/1.5e-3)} l={sqrt(ccomp/1.5e-3)} ; dominant pole, several times the pass device's own gate capacitance so it alone sets the unity-gain frequency
XCD out vssa cap_cmim w={sqrt(cdecouple/1.5e-3)} l={sqrt(cdecouple/1.5e-3)} ; holds the rail against the cells' signal current

* rail near vset
* The wider out device trips the comparator about 65 mV below vset at typical and 75 to 90 mV below at the
* slow corners. At fast_cold the fast ramp outruns it, and it trips within 40 mV of vset (schematic, first wake).
* Its vset comes through a 20 kohm and 0.5 pF filter, because its tail switching off at the end of the one-shot
* kicked vset, and through it both rails, by 4 mV.
XRF vset vsetf vssa rppd w=1u l=77u
XCF vsetf vssa cap_cmim w=18u l=18u
XMCT ctail start vssa vssa sg13_hv_nmos w=2u l=1u
XMC1 cref vsetf ctail vssa sg13_hv_nmos w=4u l=0.45u
XMC2 cbelow out ctail vssa sg13_hv_nmos w={wskew} l=0.45u
XMCL1 cref cref vdda vdda sg13_hv_pmos w=4u l=0.45u
XMCL2 cbelow cref vdda vdda sg13_hv_pmos w=4u l=0.45u
XMCP cbelow start vdda vdda sg13_hv_pmos w=1u l=0.45u ; holds the output high before the tail runs, so start can't set the latch
XMAP above cbelow vdda vdda sg13_hv_pmos w=1u l=0.45u
XMAN above cbelow vssa vssa sg13_hv_nmos w=0.5u l=0.45u

* latch, set on the rail reaching the trip point, cleared while en is low
XMLS1 done_b above lset vssa sg13_hv_nmos w=1u l=0.45u
XMLS2 lset start vssa vssa sg13_hv_nmos w=1u l=0.45u
XMLR done_b en vdda vdda sg13_hv_pmos w=1u l=0.45u
XMLH1 done done_b vdda vdda sg13_hv_pmos w=0.5u l=2u ; weak keeper, so set and clear overpower it
XMLH2 done done_b vssa vssa sg13_hv_nmos w=0.5u l=2u
XMLH3 done_b done vdda vdda sg13_hv_pmos w=0.5u l=2u
XMLH4 done_b done vssa vssa sg13_hv_nmos w=0.5u l=2u

* boost = start and not done
XMBA boost_b start vdda vdda sg13_hv_pmos w=1u l=0.4u
XMBB boost_b done_b vdda vdda sg13_hv_pmos w=1u l=0.4u
XMBC boost_b start bstack vssa sg13_hv_nmos w=1u l=0.45u
XMBD bstack done_b vssa vssa sg13_hv_nmos w=1u l=0.45u
XMBP boost boost_b vdda vdda sg13_hv_pmos w=4u l=0.4u
XMBN boost boost_b vssa vssa sg13_hv_nmos w=2u l=0.45u

* release, one inverter after boost falls
* The switches open one inverter after the start tail is off. Opened first, they let the pair's drain
* collapse, which kicked vset and the pass gate by 50 to 70 mV as the start ended.
XMRLP release boost vdda vdda sg13_hv_pmos w=8u l=0.4u
XMRLN release boost vssa vssa sg13_hv_nmos w=4u l=0.45u

* Miller capacitor, only while boost is high
* It turns the start amplifier's current into a rail ramp of wstart current over cmiller, whatever the load, and
* damps the approach to vset. Left on, it would take the compensation from XCC, so it is switched out after the start.
XCM out miller cap_cmim w={sqrt(cmiller/1.5e-3)} l={sqrt(cmiller/1.5e-3)}
XMMS miller release gate vdda sg13_hv_pmos w={wswitch} l=0.4u ng={wswitch/10u} ; wide, because its resistance with cmiller puts a zero into the start loop
XMMR miller en vdda vdda sg13_hv_pmos w=2u l=0.4u ; parks the plate at vdda, where the gate starts

* fast pull-down of the gate until the pass device starts to conduct
* XMRP copies the pass device at 1/100 to 1/200 and wins against XMRK's few uA once the pass device carries a
* few mA, which ends the pull-down. The rail then starts to move 10 to 20 ns after en instead of 30 ns.
XMRP conducting gate vdda vdda sg13_hv_pmos w={wreplica} l=0.4u
XMRK conducting boost vssa vssa sg13_hv_nmos w=0.5u l=10u
XMRD conducting enb vssa vssa sg13_hv_nmos w=0.5u l=0.45u

* The pull-down runs once a wake. A latch that en clears keeps it off once the pass device has conducted,
* because the pass current can fall under the replica's threshold again as the start ramp slows down.
XMIS idle conducting vssa vssa sg13_hv_nmos w=1u l=0.45u
XMIR idle en vdda vdda sg13_hv_pmos w=1u l=0.45u
XMKP idle_b idle vdda vdda sg13_hv_pmos w=0.5u l=2u ; weak keeper
XMKN idle_b idle vssa vssa sg13_hv_nmos w=0.5u l=2u
XMKH idle idle_b vdda vdda sg13_hv_pmos w=0.5u l=2u
XMKL idle idle_b vssa vssa sg13_hv_nmos w=0.5u l=2u
XMPS1 gate boost preslew vssa sg13_hv_nmos w={wpreslew} l=0.45u
XMPS2 preslew idle vssa vssa sg13_hv_nmos w={wpreslew} l=0.45u

* start amplifier, only while boost is high
XMS1 sdrain vset stail vssa sg13_hv_nmos w=10u l=0.45u ng=2 ; pulls the pass gate down while out is below vset
XMSS sdrain release gate vdda sg13_hv_pmos w={wpath} l=0.4u ng={wpath/5u} ; opens the pair from the gate when the tail is off. A PMOS, because an NMOS here barely conducted with the gate near 2.7 V at fast_cold
XMS2 smirror out stail vssa sg13_hv_nmos w=10u l=0.45u ng=2 ; on out, not sense, so the loop-gain break stays at the error amplifier
XMST stail boost vssa vssa sg13_hv_nmos w={wstart} l=0.45u ; current set by boost alone, because nbias is still rising
XMSM1 smirror smirror vdda vdda sg13_hv_pmos w=20u l=0.45u ng=2
XMSM2 gate smirror vdda vdda sg13_hv_pmos w=20u l=0.45u ng=2
XMSOFF smirror boost vdda vdda sg13_hv_pmos w=1u l=0.45u ; keeps XMSM2 off between wakes

* off when disabled
XMGOFF gate en vdda vdda sg13_hv_pmos w=10u l=0.4u ; turns the pass device off within a few ns, far faster than the error amplifier's own pull-up
XMDIS out enb vssa vssa sg13_hv_nmos w=16u l=0.45u ; empties the rail, and with it the Miller capacitor that XMMR recharges from vdda, within about 100 ns

* wire loads
XW1 gate vssa cparasitic c=50f
.ends rail_regulator
