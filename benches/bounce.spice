* bounce: the settled period with every supply and tie pin on its 2 nH package model, against ideal pins
*
* Two whole copies of the IP in one run, so that both see the same time steps: xa on package pins (200 mohm,
* 2 nH, 3 pF each), xb with the board sources wired to its pads. Both start from the operating point with the bias
* settled and the gate cleared (BIAS_OK held low in the operating point), and EN rises at 5 ns for both. benches/bounce.py prints
*   period_shift_ps   |settled period of xa - settled period of xb|, each over cycles 30 to 45 after EN
*   period_pkg_ps, period_ideal_ps
*   bias_lag_pct      for each copy, 8 /V x the change, from before EN to the window, of the gap between a
*                     filtered bias node and its source (the change still to come as the filters settle), in %;
*                     the larger of the two
*   lag_shift_ps      8 /V x the larger difference of the two copies' lags (PBIAS's, NBIAS's) x the period: the
*                     shift that the filters could still add once both have settled
*   rail_mvpp         on-chip VDD - VSS of xa, peak to peak over the window
.include spice/goltick.spice
.include benches/package.spice
.param lpin=2n
vvdd BVDD 0 {vdd}
vvnw BVNW 0 {vdd}
xpvdd BVDD AVDD 0 goltick_pin lpin={lpin}
xpvnw BVNW AVNW 0 goltick_pin lpin={lpin}
xpvss 0 AVSS 0 goltick_pin lpin={lpin}
xpvsub 0 AVSUB 0 goltick_pin lpin={lpin}
vref VREF 0 0.2
vpd PD 0 0
ven EN 0 pwl(0 0 5n 0 5.05n {vdd})
xa AVDD AVSS AVNW AVSUB VREF EN PD AOUT goltick
cla AOUT 0 200f
vvdd2 BVDD2 0 {vdd}
vvnw2 BVNW2 0 {vdd}
xb BVDD2 0 BVNW2 0 VREF EN PD BOUT goltick
clb BOUT 0 200f
.ic v(xa.bias_ok)=0 v(xb.bias_ok)=0
.save v(AOUT) v(BOUT) v(xa.clk) v(xb.clk) v(AVDD) v(AVSS) v(xa.pbias) v(xa.nbias) v(xa.iref) v(xa.xmirror.nbr)
+ v(BVDD2) v(xb.pbias) v(xb.nbias) v(xb.iref) v(xb.xmirror.nbr)
.tran 20p 190n
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata bounce.dat v(AOUT) v(BOUT) v(xa.clk) v(xb.clk) v(AVDD) v(AVSS) v(xa.pbias) v(xa.nbias) v(xa.iref) v(xa.xmirror.nbr) v(xb.pbias) v(xb.nbias) v(xb.iref) v(xb.xmirror.nbr)
.endc
.end
