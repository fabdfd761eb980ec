* bias_gen: Vgs/R current reference with start-up, 20 uA into the nbias diode, one-shot start pulse
.subckt bias_gen vdda vssa en nbias start late

* reference loop, I = Vgs(XMN1) / R
XMP2 pgate pgate vdda vdda sg13_hv_pmos w=4u l=1u ; W/L 4 at 20 uA leaves XMP1 0.75 V at 3.0 V (schematic, slow_cold), small area keeps pgate quick
XMP1 ngate pgate vdda vdda sg13_hv_pmos w=4u l=1u ; same as XMP2
XMN1 ngate vref vssa vssa sg13_hv_nmos w=4u l=2u ; copy of XMNO, so vref tracks nbias and the current follows Vgs / R
XMN2 pgate ngate vref vssa sg13_hv_nmos w=8u l=1u ; follower, wide for a low Vgs under body effect
XR1 vref mid vssa rppd w=1u l=103u ; 2 x 206 squares, about 53 kohm for 1.05 V at 20 uA
XR2 mid vssa vssa rppd w=1u l=103u
XW1 pgate vssa cparasitic c=10f
XW2 vref vssa cparasitic c=10f

* output
XMP3 nbias pgate vdda vdda sg13_hv_pmos w=4u l=1u ; same as XMP2
XMNO nbias nbias vssa vssa sg13_hv_nmos w=4u l=2u ; reference diode for the L = 2u consumer mirrors

* power-down
XMPOFF pgate en vdda vdda sg13_hv_pmos w=1u l=0.4u
XMNOFF1 ngate en_b vssa vssa sg13_hv_nmos w=1u l=0.45u
XMNOFF2 nbias en_b vssa vssa sg13_hv_nmos w=1u l=0.45u

* start-up
* The sense is on nbias, not vref. A strong kick can pull pgate below the point where XMN2 conducts, so vref
* stays at zero while the output branch is fully on, and a sense on vref would hold the kick on for good.
XMSW kick en_b vdda vdda sg13_hv_pmos w=0.4u l=40u ; weak pull-up, well under 1 uA while the reference runs
XMSF kick start_b vdda vdda sg13_hv_pmos w=0.8u l=2u ; strong pull-up during the start pulse
XMSS kick nbias vssa vssa sg13_hv_nmos w=24u l=0.45u ; trips at 0.6 to 0.8 V on nbias against XMSF, under its 1.0 V minimum (schematic, five corners)
XMSD kick en_b vssa vssa sg13_hv_nmos w=1u l=0.45u
XMSU pgate kick vssa vssa sg13_hv_nmos w=1u l=2u ; long, so the kick lands pgate near 1 V and not at vssa

* one-shot, 80 to 125 ns from en rising, the time-out of the rails' start amplifiers
* The delay capacitor goes to vdda, so a supply ramp with en high fires the pulse as well.
XI1P en_b en vdda vdda sg13_hv_pmos w=2u l=0.4u
XI1N en_b en vssa vssa sg13_hv_nmos w=1u l=0.45u
XRD en_b delay vssa rppd w=1u l=280u ; 73 kohm with 1.7 pF, longer than the slowest rail ramp, which ends the start itself
XCD delay vdda cap_cmim w=34u l=34u
XMDR delay en vdda vdda sg13_hv_pmos w=8u l=0.4u ; resets the delay node within a nanosecond of en falling, so a short gap still gives a full pulse
XI2P late delay vdda vdda sg13_hv_pmos w=2u l=0.4u
XI2N late delay vssa vssa sg13_hv_nmos w=1u l=0.45u
XI3P late_b late vdda vdda sg13_hv_pmos w=2u l=0.4u
XI3N late_b late vssa vssa sg13_hv_nmos w=1u l=0.45u
XNAP start_b en vdda vdda sg13_hv_pmos w=2u l=0.4u
XNBP start_b late_b vdda vdda sg13_hv_pmos w=2u l=0.4u
XNAN start_b en stack vssa sg13_hv_nmos w=2u l=0.45u
XNBN stack late_b vssa vssa sg13_hv_nmos w=2u l=0.45u
XI4P start start_b vdda vdda sg13_hv_pmos w=4u l=0.4u ; drives 0.1 pF in about 2 ns
XI4N start start_b vssa vssa sg13_hv_nmos w=2u l=0.45u
.ends bias_gen
