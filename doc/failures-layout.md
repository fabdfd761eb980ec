## Layout of biquad_hq

**The ntap wells were 0.02 um short of the thick-oxide rule.** The first DRC run (`signoff run
signoff/biquad_hq.toml --only drc,lvs,pex` on the first layout) found 8 NW.e1 errors: inside ThickGateOx the
NWell must enclose an NWell tie by 0.62 um, not the 0.6 um drawn beyond the ntap1 strips. The wells now reach
0.8 um past the strip.

**The C2 node carried about ten times the schematic's wire estimate in the first cut.** Its extraction (`signoff
extract`, capacitance only) put 160 fF on outp, 38 fF of it to outn and 9 fF to the input track beside it. The
tracks of each gm_cell were 1 um apart with the outputs next to the inputs, and the capacitor array stood right of
the cells, so the C2 nodes ran down long signal buses and along a feed line under the array, next to each other.
The outputs now take the outer tracks, 1.5 um apart, the array lies under the cells with the C2 column's buses
running straight up to G3 and G4, and the two C2 nodes take the outer buses of their channel. outp and outn carry
111.5 and 115.1 fF, 20.4 fF between them. The part outside the cells is about 21 fF per side. The rest is drawn
inside G3 and G4 by the transistors' own stripes and gates, which the schematic covers with the kit's pre-layout
device parameters, so the extracted block peaks 0.5 to 1.3 % higher than the schematic at the same set points
(hq_block in `signoff run signoff/biquad_hq.toml -j 2`).
