* error_amp: NMOS-input folded cascode, out high when disabled
.subckt error_amp vdda vssa en inp inn out nbias slices=1
* The core is built of identical slices of 80 uA tail each, so gm and the output slew current scale with
* slices while every current density, and so the bias points, stays the same. The bias branches scale too,
* because with one 20 uA branch the three-slice vbp took 25 ns to come up after en, and the folded nodes
* collapsed meanwhile and kicked vset through the input pair.
* The tail's gate follows nbias through 30 kohm, so the tail comes up after vbp. With the tail on nbias itself
* the four-slice folded nodes still collapsed for about 15 ns, and vset1, driven through 10 kohm, swung from
* 1.25 to 1.79 V around 1.62 V at fast_cold, which the start amplifier followed into a 79 mV overshoot.

* enable inverter
XMEI enb en vdda vdda sg13_hv_pmos w=1u l=0.45u ; logic only
XMEN enb en vssa vssa sg13_hv_nmos w=0.5u l=0.45u ; logic only

* input pair
XMI1 fold1 inp tail vssa sg13_hv_nmos w={20u*slices} l=1u ng={2*slices} ; weak inversion, so gm stays high down to a 1.25 V common mode
XMI2 fold2 inn tail vssa sg13_hv_nmos w={20u*slices} l=1u ng={2*slices} ; as XMI1
XMT tail tailbias tailsw vssa sg13_hv_nmos w={16u*slices} l=2u ng={2*slices} ; 80 uA a slice, four times the bias diode
XMTS tailsw en vssa vssa sg13_hv_nmos w={8u*slices} l=0.45u ng={slices} ; switch, about 16 mV at slow_hot
XRT nbias tailbias vssa rppd w=1u l=115u ; 30 kohm with the tail gate, so the tail lags the bias branches

* bias branches
XMB1 vbp nbias bias1sw vssa sg13_hv_nmos w={4u*slices} l=2u ng={slices} ; 20 uA a slice
XMB1S bias1sw en vssa vssa sg13_hv_nmos w={2u*slices} l=0.45u ng={slices} ; switch
XMR1 vbp vbp vdda vdda sg13_hv_pmos w={4u*slices} l=1u ng={slices} ; a fifth of XMP1, so the folding devices carry 100 uA a slice
XMB2 vcp nbias bias2sw vssa sg13_hv_nmos w={4u*slices} l=2u ng={slices} ; 20 uA a slice
XMB2S bias2sw en vssa vssa sg13_hv_nmos w={2u*slices} l=0.45u ng={slices} ; switch
XMR2 vcp vcp vdda vdda sg13_hv_pmos w={0.8u*slices} l=1u ng={slices} ; five times the density of XMR1, so the top sources keep a little more than their saturation voltage
XMB3 vcn vbp vdda vdda sg13_hv_pmos w={4u*slices} l=1u ng={slices} ; 20 uA a slice
XMR3 vcn vcn vssa vssa sg13_hv_nmos w={0.6u*slices} l=2u ng={slices} ; three times the density of the bottom mirror

* folded cascode
XMP1 fold1 vbp vdda vdda sg13_hv_pmos w={20u*slices} l=1u ng={2*slices} ; 100 uA a slice each, above the whole tail so the output can sink 80 uA a slice
XMP2 fold2 vbp vdda vdda sg13_hv_pmos w={20u*slices} l=1u ng={2*slices} ; as XMP1
XMC1 mirror vcp fold1 vdda sg13_hv_pmos w={20u*slices} l=0.5u ng={2*slices} ; cascode, short for a high pole at the fold
XMC2 out vcp fold2 vdda sg13_hv_pmos w={20u*slices} l=0.5u ng={2*slices} ; as XMC1
XMC3 mirror vcn bottom1 vssa sg13_hv_nmos w={6u*slices} l=0.5u ng={slices} ; cascode of the bottom mirror
XMC4 out vcn bottom2 vssa sg13_hv_nmos w={6u*slices} l=0.5u ng={slices} ; as XMC3
XMM1 bottom1 mirror vssa vssa sg13_hv_nmos w={6u*slices} l=2u ng={slices} ; 60 uA a slice, long for a low systematic offset
XMM2 bottom2 mirror vssa vssa sg13_hv_nmos w={6u*slices} l=2u ng={slices} ; as XMM1

* off state
XMOFF1 vbp en vdda vdda sg13_hv_pmos w=1u l=0.45u ; pull-up only
XMOFF2 vcp en vdda vdda sg13_hv_pmos w=1u l=0.45u ; pull-up only
XMOFF3 vcn enb vssa vssa sg13_hv_nmos w=1u l=0.45u ; pull-down only
XMOFF4 out en vdda vdda sg13_hv_pmos w=2u l=0.45u ; holds a PMOS pass device off
.ends error_amp
