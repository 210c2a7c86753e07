* wake: EN rises with the bias settled; the ring's wake, the settled clock, its power, and EN stops at seven phases
*
* Every supply and tie pin on its 2 nH package model; VREF, EN and PD ideal; CLK_OUT into 200 fF to VSS's board
* node. The run starts from the operating point with PD low and EN low: bias settled and filters charged. The
* operating point holds BIAS_OK low (.ic), which clears the gate at once; BIAS_OK is released at t = 0 and
* benches/wake.py checks that it was high from 1 ns to EN and that CLK stayed parked until EN. EN rises at
* 5 ns; after 150 ns it stops the clock, then restarts it six times for 34 ns plus a step of 0.33 ns each, so
* that EN falls at seven phases of CLK, 10 ns apart (the ring parks within two periods).
* Trapezoidal integration at the default tolerances: on a 100 ns copy of this deck at tt it gave the period of
* cycles 20 to 30 as 2035.5 ps, against 2036.4 ps with gear at reltol 1e-4, in a third of the time. benches/wake.py reads wake.dat and prints:
*   freq_mhz          1 / mean CLK_OUT period over cycles 30 to 45 after EN (specification: settled window)
*   settle_error_pct  largest |T_k / T_settled - 1| x 100 over cycles k = 10 to 20, read on CLK_OUT
*   power_uw          mean power from the board sources of VDD and VNW over cycles 30 to 45
*   bias_uw, bias_share_pct   the same power in the 4 ns before EN (ring parked: the bias alone), and its share
*   min_pulse_pct     narrowest CLK_OUT high pulse after the first release, as % of the settled half-period (R2)
*   first_out_edge    which rising edge of CLK (counted from EN) first reaches CLK_OUT: 9 by the gate's rule
*   bias_lag_pct      8 /V x the largest change, from before EN to the window, of the gap between a filtered
*                     bias node and its unfiltered source, in %: the period change still to come as the filters
*                     settle (second review, case 2)
*   rail_mvpp         on-chip VDD - VSS peak to peak over the window (R5 budget)
.include spice/goltick.spice
.include benches/package.spice
.param lpin=2n

vvdd BVDD 0 {vdd}
vvnw BVNW 0 {vdd}
xpvdd BVDD VDD 0 goltick_pin lpin={lpin}
xpvnw BVNW VNW 0 goltick_pin lpin={lpin}
xpvss 0 VSS 0 goltick_pin lpin={lpin}
xpvsub 0 VSUB 0 goltick_pin lpin={lpin}
vref VREF 0 0.2
vpd PD 0 0
ven EN 0 pwl(0n 0 5.00n 0 5.05n {vdd} 155.00n {vdd} 155.05n 0 165.00n 0 165.05n {vdd} 199.33n {vdd} 199.38n 0
+ 209.33n 0 209.38n {vdd} 243.99n {vdd} 244.04n 0 253.99n 0 254.04n {vdd} 288.98n {vdd} 289.03n 0 298.98n 0
+ 299.03n {vdd} 334.30n {vdd} 334.35n 0 344.30n 0 344.35n {vdd} 379.95n {vdd} 380.00n 0 389.95n 0 390.00n {vdd}
+ 425.93n {vdd} 425.98n 0)
xdut VDD VSS VNW VSUB VREF EN PD CLK_OUT goltick
cload CLK_OUT 0 200f
.ic v(xdut.bias_ok)=0

.save v(CLK_OUT) v(xdut.clk) v(EN) v(xdut.bias_ok) i(vvdd) i(vvnw) v(VDD) v(VSS) v(xdut.pbias) v(xdut.nbias)
+ v(xdut.iref) v(xdut.xmirror.nbr)
.tran 20p 441n
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata wake.dat v(CLK_OUT) v(xdut.clk) v(EN) v(xdut.bias_ok) i(vvdd) i(vvnw) v(VDD) v(VSS) v(xdut.pbias) v(xdut.nbias) v(xdut.iref) v(xdut.xmirror.nbr)
.endc
.end
