* goltick_ties
.subckt goltick_ties VNW VSUB VNWR VSUBR

* the ring's local ties
* behind 5 kohm the ring's bodies follow its own sources through their junctions above the ties' package
* resonance, so the ringing of the tie pins neither modulates nor rectifies into the stage currents.
* 2 um wide: the narrower 1 um part left some whole-circuit operating points without a solution.
* each part over its own tie: a body held at the far tie pinched the part in the solver
xrtn VNW VNWR VNWR rppd w=2u l=38u
xrts VSUB VSUBR VSUBR rppd w=2u l=38u

.ends goltick_ties
