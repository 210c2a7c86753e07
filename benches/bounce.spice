* bounce: settled period on 2 nH package pins against the same IP on ideal pins, both in one run
.include spice/goltick.spice
.include benches/package.spice
.include benches/drive.spice
.param lpin=2n vref=0.2
* run length by the slowest corner at each supply and VREF, three edges past the 46th
.param tstop={vref < 0.1 ? 145n : (vdd < 1.2 ? 135n : 125n)}

* xa on package pins
vvdd BVDD 0 {vdd}
vvnw BVNW 0 {vdd}
xpvdd BVDD AVDD 0 goltick_pin lpin={lpin}
xpvnw BVNW AVNW 0 goltick_pin lpin={lpin}
xpvss 0 AVSS 0 goltick_pin lpin={lpin}
xpvsub 0 AVSUB 0 goltick_pin lpin={lpin}
* xb on ideal pins
vvdd2 BVDD2 0 {vdd}
vvnw2 BVNW2 0 {vdd}

* inputs, each copy with its own drivers
vdrv VDRV 0 {vdd}
vpd PDI 0 0
ven ENI 0 pwl(0 0 5n 0 5.05n {vdd})
xvrefa AREF goltick_vref vref={vref}
xpda PDI APD VDRV goltick_logic
xena ENI AEN VDRV goltick_logic
xvrefb BREF goltick_vref vref={vref}
xpdb PDI BPD VDRV goltick_logic
xenb ENI BEN VDRV goltick_logic

xa AVDD AVSS AVNW AVSUB AREF AEN APD AOUT goltick
cla AOUT 0 200f
xb BVDD2 0 BVNW2 0 BREF BEN BPD BOUT goltick
clb BOUT 0 200f
.ic v(xa.bias_ok)=0 v(xb.bias_ok)=0

* edge counter on each ring, read by the stop below: a master capacitor takes the slave's count plus one while
* CLK is high, the slave takes the master's while CLK is low, each through 200 ps, never both at once
bqa QA 0 v = max(0, min(1, (v(xa.clk) - {0.3*vdd}) / {0.4*vdd}))
bma 0 MA i = 5m * (v(SA) + 1 - v(MA)) * max(0, min(1, (v(QA) - 0.8) / 0.1))
cma MA 0 1p
bsa 0 SA i = 5m * (v(MA) - v(SA)) * max(0, min(1, (0.2 - v(QA)) / 0.1))
csa SA 0 1p
bqb QB 0 v = max(0, min(1, (v(xb.clk) - {0.3*vdd}) / {0.4*vdd}))
bmb 0 MB i = 5m * (v(SB) + 1 - v(MB)) * max(0, min(1, (v(QB) - 0.8) / 0.1))
cmb MB 0 1p
bsb 0 SB i = 5m * (v(MB) - v(SB)) * max(0, min(1, (0.2 - v(QB)) / 0.1))
csb SB 0 1p
bcnt CNT 0 v = min(v(MA), v(MB))

.save v(CNT) v(AOUT) v(BOUT) v(xa.clk) v(xb.clk) v(AVDD) v(AVSS) v(AEN) v(xa.pbias) v(xa.nbias) v(xa.iref)
+ v(xa.xmirror.nbr) v(xb.pbias) v(xb.nbias) v(xb.iref) v(xb.xmirror.nbr)
* KLU and 500 Newton steps before gmin stepping: with less the operating point failed at some corners
* 1 Gohm from every node to ground: the parked ring's floating nodes left gmin stepping singular at tt 1.08 V;
* 1 nA a volt offsets the filtered bias by about 40 uV, the same in both copies
.options klu itl1=500 itl6=500 rshunt=1e9
.tran 20p {tstop}
.control
set num_threads=1
* the run ends once both rings have begun their 48th edge, three past the last cycle the post script reads, or at
* tstop, the slowest corner's length; a stop inside the run moved the floor, this one ends it
stop when v(cnt) > 47.5
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata bounce.dat v(AOUT) v(BOUT) v(xa.clk) v(xb.clk) v(AVDD) v(AVSS) v(AEN) v(xa.pbias) v(xa.nbias) v(xa.iref) v(xa.xmirror.nbr) v(xb.pbias) v(xb.nbias) v(xb.iref) v(xb.xmirror.nbr)
.endc
.end
