* The cells of bench plot_wake
* biquad_hq, extracted by the project
* biquad_hq
.subckt biquad_hq inp inn outp outn vdd1 vdd2 vss
.ends
