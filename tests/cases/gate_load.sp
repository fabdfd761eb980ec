* top drives go into a leaf directly and through a scaled child
.subckt leaf vdda vssa go out
+ width=2u
XP out go vdda vdda sg13_hv_pmos w={3*width} l=0.4u
XN out go vssa vssa sg13_hv_nmos w=1u l=0.45u
XD out out vssa vssa sg13_hv_nmos w=9u l=0.45u
XR go out vssa rppd w=0.5u l=10u
.ends leaf

.subckt child vdda vssa go out slices=1
XL1 vdda vssa go out leaf width={4u*slices}
XS out go vssa vssa sg13_hv_nmos w={8u*slices} l=0.45u ng={slices}
.ends child

.subckt top vdda vssa go out
XA vdda vssa go out leaf
XB vdda vssa go out child slices=2
XC vdda vssa other out leaf
XW go vssa cparasitic c=10f
.ends top

.subckt broken vdda vssa go
XA vdda vssa go missing_block
.ends broken
