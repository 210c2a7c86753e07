* startup: PD falls with EN already high, the bias starts by itself, and the gate wakes the ring at BIAS_OK
* pdpulse=1 runs the clock first and gives PD a 5 ns pulse instead of starting powered down
.include spice/goltick.spice
.include benches/package.spice
.include benches/drive.spice
.param lpin=2n pdpulse=0

* supplies and ties on their package pins
vvdd BVDD 0 {vdd}
vvnw BVNW 0 {vdd}
xpvdd BVDD VDD 0 goltick_pin lpin={lpin}
xpvnw BVNW VNW 0 goltick_pin lpin={lpin}
xpvss 0 VSS 0 goltick_pin lpin={lpin}
xpvsub 0 VSUB 0 goltick_pin lpin={lpin}

* bench timer, 1 V/us from BIAS_OK: the run ends five filter time constants after it; every bench control is
* continuous, as a step inside a time step stalls the solver
btmr 0 TMR i = 1u * max(0, min(1, (v(xdut.bias_ok) - {0.4*vdd}) / {0.2*vdd}))
+ - 1m * v(TMR) * max(0, min(1, ({0.6*vdd} - v(xdut.bias_ok)) / {0.2*vdd}))
ctmr TMR 0 1p
rtmr TMR 0 1e12

* edge counter from BIAS_OK, cleared while it is low: a master capacitor takes the slave's count plus one while
* CLK is high, the slave takes the master's while CLK is low, each through 200 ps, never both at once; EN falls
* at the 49th edge, three past the last cycle the post script reads, and TOFF runs 1 V/us from EN's fall
bcq CQ 0 v = max(0, min(1, (v(xdut.clk) - {0.3*vdd}) / {0.4*vdd}))
bcm 0 CM i = 5m * (v(CS) + 1 - v(CM)) * max(0, min(1, (v(CQ) - 0.8) / 0.1))
+ - 5m * v(CM) * max(0, min(1, ({0.6*vdd} - v(xdut.bias_ok)) / {0.2*vdd}))
ccm CM 0 1p
bcs 0 CS i = 5m * (v(CM) - v(CS)) * max(0, min(1, (0.2 - v(CQ)) / 0.1))
+ - 5m * v(CS) * max(0, min(1, ({0.6*vdd} - v(xdut.bias_ok)) / {0.2*vdd}))
ccs CS 0 1p
btoff 0 TOFF i = 1u * max(0, min(1, ({0.5*vdd} - v(EN)) / {0.1*vdd})) * max(0, min(1, (v(xdut.bias_ok) - {0.4*vdd}) / {0.2*vdd}))
+ - 1m * v(TOFF) * max(0, min(1, ({0.6*vdd} - v(xdut.bias_ok)) / {0.2*vdd}))
ctoff TOFF 0 1p
rtoff TOFF 0 1e12

* inputs; PD falls at 45 ns; with pdpulse=1, EN rises at 2 ns and PD pulses from 40 ns
vdrv VDRV 0 {vdd}
xvref VREF goltick_vref
vpd PDI 0 pwl(0 {vdd*(1-pdpulse)} 40n {vdd*(1-pdpulse)} 40.05n {vdd} 45n {vdd} 45.05n 0)
xpd PDI PD VDRV goltick_logic
vens ENS 0 pwl(0 {1-pdpulse} 2n {1-pdpulse} 2.05n 1)
ben ENI 0 v = {vdd} * v(ENS) * max(0, min(1, (48.5 - v(CS)) / 0.2))
xen ENI EN VDRV goltick_logic

xdut VDD VSS VNW VSUB VREF EN PD CLK_OUT goltick
cload CLK_OUT 0 200f
* the gate cleared in the operating point, as BIAS_OK is there with PD high
.ic v(xdut.bias_ok)=0

* about 60 ps steps once the timer nears its trip, 10 ps from BIAS_OK until 30 ns after EN's fall, the ring parked
bctl CTL 0 v = 0.3 * max(0, min(1, (v(xdut.xmirror.t) - {0.55*vdd}) / 0.05))
+ + max(0, min(1, (v(xdut.bias_ok) - {0.4*vdd}) / {0.2*vdd})) * (1.2 * max(0, min(1, (0.03 - v(TOFF)) / 0.005)) - 0.3)
* 10 ps: at 13 ps the floor read 0.231 % at ss 95 C, over its limit
xstep CTL goltick_steplimit ffast=8.5e9
* under 1 ns a step until the drift span; a free step there stalled the solver at the bias's start
bcoarse COARSE 0 v = max(0, min(1, (0.17 - v(TMR)) / 0.005)) * sin(6.283185 * 150e6 * time)
ccoarse COARSE 0 1p

.save v(CLK_OUT) v(xdut.clk) v(xdut.bias_ok) v(PD) v(TMR) v(VDD) v(VSS) v(xdut.pbias) v(xdut.nbias)
+ v(xdut.iref) v(xdut.xmirror.nbr)
* gear, sparse solver: on the first-cut mirror the trapezoidal rule and gear alone stalled at BIAS_OK's edge and
* gear with KLU ran; on the drawn ring gear with KLU stalled at tt 0.13 us into the bias's start and gear alone ran
.options method=gear itl1=500 itl6=500
.tran 1n 40u 0 20n
.control
set num_threads=1
* five time constants of the slowest filter (53 kHz, 3.0 us) after BIAS_OK
stop when v(tmr) > 15.2
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata startup.dat v(CLK_OUT) v(xdut.clk) v(xdut.bias_ok) v(PD) v(VDD) v(VSS) v(xdut.pbias) v(xdut.nbias) v(xdut.iref) v(xdut.xmirror.nbr)
.endc
.end
