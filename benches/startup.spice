* startup: PD falls with EN already high, the bias starts by itself, and the gate wakes the ring at BIAS_OK
.include spice/goltick.spice
.include benches/package.spice
.include benches/drive.spice
.param lpin=2n

* supplies and ties on their package pins
vvdd BVDD 0 {vdd}
vvnw BVNW 0 {vdd}
xpvdd BVDD VDD 0 goltick_pin lpin={lpin}
xpvnw BVNW VNW 0 goltick_pin lpin={lpin}
xpvss 0 VSS 0 goltick_pin lpin={lpin}
xpvsub 0 VSUB 0 goltick_pin lpin={lpin}

* bench timer, 1 V/us from BIAS_OK: EN falls 150 ns after it, the run ends five filter time constants later;
* every bench control is continuous, as a step inside a time step stalls the solver
btmr 0 TMR i = 1u * max(0, min(1, (v(xdut.bias_ok) - {0.4*vdd}) / {0.2*vdd}))
ctmr TMR 0 1p
rtmr TMR 0 1e12

* inputs; PD from the powered-down operating point
vdrv VDRV 0 {vdd}
xvref VREF goltick_vref
vpd PDI 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
xpd PDI PD VDRV goltick_logic
ben ENI 0 v = {vdd} * max(0, min(1, (0.15 - v(TMR)) / 0.005))
xen ENI EN VDRV goltick_logic

xdut VDD VSS VNW VSUB VREF EN PD CLK_OUT goltick
cload CLK_OUT 0 200f

* about 0.5 ns steps before BIAS_OK, 20 ps from BIAS_OK until the ring has parked again
bctl CTL 0 v = 0.3 + max(0, min(1, (v(xdut.bias_ok) - {0.4*vdd}) / {0.2*vdd})) * (1.2 * max(0, min(1, (0.18 - v(TMR)) / 0.005)) - 0.3)
xstep CTL goltick_steplimit

.save v(CLK_OUT) v(xdut.clk) v(xdut.bias_ok) v(PD) v(TMR) v(VDD) v(VSS) v(xdut.pbias) v(xdut.nbias)
+ v(xdut.iref) v(xdut.xmirror.nbr)
* gear and KLU: with the trapezoidal rule, or gear alone, the run stalled at BIAS_OK's edge on a parked step
.options method=gear klu
.tran 1n 40u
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
