* probiq: fourth-order 0.1 dB Chebyshev gm-C lowpass with its own rails and bias
.subckt probiq vdda vssa en vset1 vset2 inp inn outp outn vcm

* filter
* The biquads come first because ngspice hands out mismatch draws in expansion order, so a change to a
* support block leaves every cell's draws where they were.
XLQ inp inn midp midn vdd1 vdd2 vssa biquad_lq
XHQ midp midn outp outn vdd1 vdd2 vssa biquad_hq

* bias, rails and common-mode reference
XBIAS vdda vssa en nbias start bias_gen
XRAILS vdda vssa en start vset1 vset2 vdd1 vdd2 vdd1 vdd2 nbias rail_pair ; each rail senses itself here
XVCM vdd1 vssa vcm vcm_ref

* wire loads
XW1 vdd1 vssa cparasitic c=200f ; rail across both biquads
XW2 vdd2 vssa cparasitic c=200f
XW3 midp vssa cparasitic c=20f
XW4 midn vssa cparasitic c=20f
XW5 nbias vssa cparasitic c=60f
XW6 start vssa cparasitic c=40f
XW7 en vssa cparasitic c=20f
.ends probiq
