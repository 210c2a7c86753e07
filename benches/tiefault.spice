* tiefault: VNW, then VSUB, open at the board with the clock running on 2 nH pins
* the joints open 1 ns into the run, as the dc operating point with a pin open failed at every corner; the run
* is far shorter than an open tie's time constant, so a dc sweep of the joints down to 0.1 pS, each point from
* the last, gives the open ties' own level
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

* board joints, 10 S until 1 ns, open from 1.5 ns; vj divides them by 10^vj for the dc sweep
bjoint JOINT 0 v = max(0, min(1, (1.5n - time) / 0.5n))
cjoint JOINT 0 1p
vj VJ 0 0
bjwell BVNW AOPEN i = v(BVNW, AOPEN) * 10 * pow(10, -v(VJ)) * v(JOINT)
bjsub 0 BOPEN i = v(0, BOPEN) * 10 * pow(10, -v(VJ)) * v(JOINT)

* well pin open, its package model kept on chip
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
* KLU, 500 Newton steps, and 1 Tohm from every node to ground for the open tie's transient; the shunt
* carries about 1 pA, against the nA that the junctions and clamps leak
.options rshunt=1e12 klu itl1=500 itl6=500
.tran 20p 90n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* the open ties' dc level, clock parked
dc vj 0 14 0.25
wrdata tiefault_dc.dat v(AVDD) v(AVNW) v(BVSUB) v(BVSS)
run
wrdata tiefault.dat v(AEN) v(AOUT) v(BOUT) v(AVDD) v(AVSS) v(AVNW) v(AVSUB) v(BVDD2) v(BVSS) v(BVNW2) v(BVSUB)
.endc
.end
