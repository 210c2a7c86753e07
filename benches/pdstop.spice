* pdstop: PD pulses of 0.2 to 20 ns with EN high, at phases stepped across a period, each followed by the restart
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

* bench timer, 1 V/us while BIAS_OK is high, cleared while it is low
btmr 0 TMR i = 1u * max(0, min(1, (v(xdut.bias_ok) - {0.4*vdd}) / {0.2*vdd}))
+ - 1m * v(TMR) * max(0, min(1, ({0.6*vdd} - v(xdut.bias_ok)) / {0.2*vdd}))
ctmr TMR 0 1p
rtmr TMR 0 1e12
* event count, one volt a restart, added 10 ns into each run
bcnt 0 CNT i = 100u * max(0, min(1, (v(TMR) - 0.010) / 0.0002)) * max(0, min(1, (0.020 - v(TMR)) / 0.0002))
ccnt CNT 0 1p
rcnt CNT 0 1e15
* pd of each event: the first after 160 ns of running, so the restart after it is read whole; the others
* after 40 ns, each 0.45 ns later in the clock's phase; widths 5, 0.2, 1, 20, 0.2, 1 ns
bat AT 0 v = pwl(v(CNT), 0.55, 0.16000, 1.45, 0.16000, 1.55, 0.04045, 2.45, 0.04045, 2.55, 0.04090,
+ 3.45, 0.04090, 3.55, 0.04135, 4.45, 0.04135, 4.55, 0.04180, 5.45, 0.04180, 5.55, 0.04225, 6.45, 0.04225)
bwid WID 0 v = pwl(v(CNT), 0.55, 0.005, 1.45, 0.005, 1.55, 0.0002, 2.45, 0.0002, 2.55, 0.001, 3.45, 0.001,
+ 3.55, 0.02, 4.45, 0.02, 4.55, 0.0002, 5.45, 0.0002, 5.55, 0.001, 6.45, 0.001)
bpd PDI 0 v = {vdd} * max(0, min(1, (v(TMR) - v(AT)) / 0.00005)) * max(0, min(1, (v(AT) + v(WID) - v(TMR)) / 0.00005))

* inputs
vdrv VDRV 0 {vdd}
xvref VREF goltick_vref
xpd PDI PD VDRV goltick_logic
ven ENI 0 pwl(0 0 5n 0 5.05n {vdd})
xen ENI EN VDRV goltick_logic

xdut VDD VSS VNW VSUB VREF EN PD CLK_OUT goltick
cload CLK_OUT 0 200f
.ic v(xdut.bias_ok)=0

* about 0.5 ns steps while BIAS_OK is low, 20 ps from BIAS_OK until the ring has parked after PD
bctl CTL 0 v = 0.3 + max(0, min(1, (v(xdut.bias_ok) - {0.4*vdd}) / {0.2*vdd})) * (1.2 * max(0, min(1, (v(AT) + v(WID) + 0.015 - v(TMR)) / 0.0005)) - 0.3)
xstep CTL goltick_steplimit

.save v(CLK_OUT) v(xdut.clk) v(xdut.bias_ok) v(PD) v(EN) v(CNT)
* gear and KLU: with the trapezoidal rule, or gear alone, the run stalled at BIAS_OK's edge on a parked step
.options method=gear klu
.tran 1n 60u
.control
set num_threads=1
stop when v(cnt) > 6.5
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata pdstop.dat v(CLK_OUT) v(xdut.clk) v(xdut.bias_ok) v(PD) v(EN)
.endc
.end
