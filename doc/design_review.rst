Second design review of the Goltick plan
=========================================

Cases from a second reading of the plan and the specification that held for the plan, each checked with the
shortest simulation that shows it, and what the design does about it now.

Sources and ties resonate near 2 GHz, undamped
-----------------------------------------------

The plan decoupled only VDD against VSS. The sources (VDD and VSS moving together) against their separately
pinned ties (VNW and VSUB) form a second loop with the pins' inductance and the junction capacitance between
them, which nothing damped. The pdn bench at tt, with goltick_buffer's source-to-tie dampers taken out, showed it:
Q 8.6 at 2.3 GHz with 1 nH pins, 7.2 at 1.7 GHz with 2 nH, 5.4 at 0.72 GHz with 10 nH, up to 250 ohm. The design
now has a series RC damper from VDD to VNW and from VSS to VSUB (16.3 pF of MIM behind 35 ohm each), and the pdn
bench holds this mode's Q under 2 at every corner (row pdn_ties_q). Stepping the ring's frequency across 350 to
650 MHz in the bounce bench is not built yet; it stays on the pending list.

The settled window ends long before the bias filters settle
-------------------------------------------------------------

With filter time constants near 2 us, a window 30 cycles after EN sees only a small part of whatever the
starting ring does to the filtered bias. The wake bench at tt showed it on the first cut: the filtered PBIAS's
V_SG rose 1.4 mV within 20 ns of EN (the parked starvers sit in triode, the running ones in saturation, and the
change of their gate charge lands on the filter capacitor), then decayed with the filter; at gm/I of 8 /V that is
a period change of 1.1 % still to come after the window. The wake and bounce benches now print that change
directly (the gap between each filtered node and its unfiltered source, against the same gap before EN), held to
0.5 % (wake) and 5 ps (bounce), and the filter capacitors are 3.75 times larger, so the kick is smaller.

Power-up with PD low can let an unsettled clock out
----------------------------------------------------

In the plan only PD cleared RUN and CLK_EN, and BIAS_OK only gated the setting of RUN, so flip-flops that power
up set would pass the ring's clock while the bias still rises. The gate now clears RUN, CLK_EN and the counter
asynchronously whenever PD is high or BIAS_OK is low. The gate's RTL bench powers up with every flip-flop set and
checks the clear, and every transistor bench that starts running clears the gate by holding BIAS_OK low in its
operating point. A supply ramp with PD low and the flip-flops set, on transistors, is not built yet; it stays
on the pending list.
