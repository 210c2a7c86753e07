* tiefault: VNW, then VSUB, open at the board with the clock running on 2 nH pins
* xa has the VNW pin's board end open, xb the VSUB pin's; each open pin keeps its package model on chip.
* The run is far shorter than the open tie's own time constant, so the post script also prints how far the
* tie's cycle mean moved over the run.
.include spice/goltick.spice
.include benches/package.spice
.include benches/drive.spice
.param lpin=2n

vvdd BVDD 0 {vdd}
vvnw BVNW 0 {vdd}
vdrv VDRV 0 {vdd}
vpd PDI 0 0
ven ENI 0 pwl(0 0 3n 0 3.05n {vdd})
xvrefa AREF goltick_vref
xpda PDI APD VDRV goltick_logic
xena ENI AEN VDRV goltick_logic
xvrefb BREF goltick_vref
xpdb PDI BPD VDRV goltick_logic
xenb ENI BEN VDRV goltick_logic

* well pin open
xavdd BVDD AVDD 0 goltick_pin lpin={lpin}
xavnw AOPEN AVNW 0 goltick_pin lpin={lpin}
xavss 0 AVSS 0 goltick_pin lpin={lpin}
xavsub 0 AVSUB 0 goltick_pin lpin={lpin}
xa AVDD AVSS AVNW AVSUB AREF AEN APD AOUT goltick
cla AOUT 0 200f

* substrate pin open
xbvdd BVDD BVDD2 0 goltick_pin lpin={lpin}
xbvnw BVNW BVNW2 0 goltick_pin lpin={lpin}
xbvss 0 BVSS 0 goltick_pin lpin={lpin}
xbvsub BOPEN BVSUB 0 goltick_pin lpin={lpin}
xb BVDD2 BVSS BVNW2 BVSUB BREF BEN BPD BOUT goltick
clb BOUT 0 200f

.ic v(xa.bias_ok)=0 v(xb.bias_ok)=0
.save v(AEN) v(AOUT) v(BOUT) v(AVDD) v(AVSS) v(AVNW) v(AVSUB) v(BVDD2) v(BVSS) v(BVNW2) v(BVSUB)
* KLU, 500 Newton steps and 1 Tohm from every node to ground, for the operating point with a tie pin open; the shunt
* carries about 1 pA, against the nA that the junctions and clamps leak
.options rshunt=1e12 klu itl1=500 itl6=500
.tran 20p 100n
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata tiefault.dat v(AEN) v(AOUT) v(BOUT) v(AVDD) v(AVSS) v(AVNW) v(AVSUB) v(BVDD2) v(BVSS) v(BVNW2) v(BVSUB)
.endc
.end
