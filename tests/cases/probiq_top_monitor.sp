* probiq top level with its supply detector, in the form the sign-off tool writes it
.subckt probiq vdda vssa en vset1 vset2 inp inn outp outn vcm ready
XLQ inp inn midp midn vdd1 vdd2 vssa biquad_lq
XHQ midp midn outp outn vdd1 vdd2 vssa biquad_hq
XBIAS vdda vssa enable nbias start late bias_gen
XRAILS vdda vssa enable start vset1 vset2 vdd1 vdd2 vdd1 vdd2 nbias late ready rail_pair
XVCM vdd1 vssa vcm vcm_ref
XMON vdda vssa en enable supply_monitor ; last, so that its draws move no other block's
XW8 enable vssa cparasitic c=100f
.ends probiq
