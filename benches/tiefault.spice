* tiefault: VNW, then VSUB, open at the board with the clock running on 2 nH pins
*
* Two copies of the IP: xa with the VNW pin's board end open, xb with the VSUB pin's. Each open pin keeps its
* package model on the chip side. Both start from the operating point with EN low, BIAS_OK held low there
* to clear the gate, so the open tie starts where its leakage leaves it; EN rises at 3 ns.
* The run is far shorter than the open tie's own time constant (its pad and well capacitance against the
* junctions' leakage), so benches/tiefault.py also prints how far the tie's cycle mean moved over the run.
.include spice/goltick.spice
.include benches/package.spice
.param lpin=2n

vvdd BVDD 0 {vdd}
vvnw BVNW 0 {vdd}
vref VREF 0 0.2
vpd PD 0 0
ven EN 0 pwl(0 0 3n 0 3.05n {vdd})

* well pin open
xavdd BVDD AVDD 0 goltick_pin lpin={lpin}
xavnw AOPEN AVNW 0 goltick_pin lpin={lpin}
xavss 0 AVSS 0 goltick_pin lpin={lpin}
xavsub 0 AVSUB 0 goltick_pin lpin={lpin}
xa AVDD AVSS AVNW AVSUB VREF EN PD AOUT goltick
cla AOUT 0 200f

* substrate pin open
xbvdd BVDD BVDD2 0 goltick_pin lpin={lpin}
xbvnw BVNW BVNW2 0 goltick_pin lpin={lpin}
xbvss 0 BVSS 0 goltick_pin lpin={lpin}
xbvsub BOPEN BVSUB 0 goltick_pin lpin={lpin}
xb BVDD2 BVSS BVNW2 BVSUB VREF EN PD BOUT goltick
clb BOUT 0 200f

.ic v(xa.bias_ok)=0 v(xb.bias_ok)=0
.save v(EN) v(AOUT) v(BOUT) v(AVDD) v(AVSS) v(AVNW) v(AVSUB) v(BVDD2) v(BVSS) v(BVNW2) v(BVSUB)
.tran 20p 100n
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata tiefault.dat v(EN) v(AOUT) v(BOUT) v(AVDD) v(AVSS) v(AVNW) v(AVSUB) v(BVDD2) v(BVSS) v(BVNW2) v(BVSUB)
.endc
.end
