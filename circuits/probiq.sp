* probiq: fourth-order 0.1 dB Chebyshev gm-C lowpass with its own rails and bias
.subckt probiq vdda vssa en vset1 vset2 inp inn outp outn vcm ready

* filter
* The biquads come first because ngspice hands out mismatch draws in expansion order, so a change to a
* support block leaves every cell's draws where they were.
XLQ inp inn midp midn vdd1 vdd2 vssa biquad_lq
XHQ midp midn outp outn vdd1 vdd2 vssa biquad_hq

* bias, rails and common-mode reference
XBIAS vdda vssa enable nbias start late bias_gen
XRAILS vdda vssa enable start vset1 vset2 vdd1 vdd2 vdd1 vdd2 nbias late ready rail_pair ; each rail senses itself here
XVCM vdd1 vssa vcm vcm_ref

* internal enable, en and a supply that can carry the rails
* It comes last so that its draws move no other block's.
XMON vdda vssa en enable supply_monitor

* wire loads
XW1 vdd1 vssa cparasitic c=200f ; rail across both biquads
XW2 vdd2 vssa cparasitic c=200f
XW3 midp vssa cparasitic c=20f
XW4 midn vssa cparasitic c=20f
XW5 nbias vssa cparasitic c=60f
XW6 start vssa cparasitic c=40f
XW7 en vssa cparasitic c=20f
XW8 enable vssa cparasitic c=100f ; runs to the bias and both rails
XW9 late vssa cparasitic c=20f
.ends probiq
