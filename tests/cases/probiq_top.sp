* probiq top level in the form the sign-off tool writes it
.subckt probiq vdda vssa en vset1 vset2 inp inn outp outn vcm
XBIAS vdda vssa en nbias start bias_gen
XRAILS vdda vssa en start vset1 vset2 vdd1 vdd2 vdd1 vdd2 nbias rail_pair
XVCM vdd1 vssa vcm vcm_ref
XLQ inp inn midp midn vdd1 vdd2 vssa biquad_lq
XHQ midp midn outp outn vdd1 vdd2 vssa biquad_hq
.ends probiq
