* powerup: the supply ramps with PD low and EN high, every flop of the gate pushed to its set state on the way
.include spice/goltick.spice
.include benches/package.spice
.include benches/drive.spice
.param lpin=2n

* supplies and ties ramp together in 1 us, on their package pins
vvdd BVDD 0 pwl(0 0 1u {vdd})
vvnw BVNW 0 pwl(0 0 1u {vdd})
xpvdd BVDD VDD 0 goltick_pin lpin={lpin}
xpvnw BVNW VNW 0 goltick_pin lpin={lpin}
xpvss 0 VSS 0 goltick_pin lpin={lpin}
xpvsub 0 VSUB 0 goltick_pin lpin={lpin}

* inputs, the board's logic on the same ramp
vdrv VDRV 0 pwl(0 0 1u {vdd})
xvref VREF goltick_vref
vpd PDI 0 0
xpd PDI PD VDRV goltick_logic
ven ENI 0 pwl(0 0 1u {vdd})
xen ENI EN VDRV goltick_logic

xdut VDD VSS VNW VSUB VREF EN PD CLK_OUT goltick
cload CLK_OUT 0 200f

* set push: 20 uA into each flop's storage nodes until the ramp reaches 0.8 of the supply, as a flop that
* comes up set would; it ends smoothly at 0.8 to 0.85 us
bset SET 0 v = 20u * max(0, min(1, (0.85u - time) / 50n))
bs1 0 xdut.xgate.xcount0.net5 i = v(SET)
bs2 0 xdut.xgate.xcount0.net4 i = v(SET)
bs3 xdut.xgate.xcount0.net2 0 i = v(SET)
bs4 xdut.xgate.xcount0.net6 0 i = v(SET)
bs5 0 xdut.xgate.xcount1.net5 i = v(SET)
bs6 0 xdut.xgate.xcount1.net4 i = v(SET)
bs7 xdut.xgate.xcount1.net2 0 i = v(SET)
bs8 xdut.xgate.xcount1.net6 0 i = v(SET)
bs9 0 xdut.xgate.xcount2.net5 i = v(SET)
bs10 0 xdut.xgate.xcount2.net4 i = v(SET)
bs11 xdut.xgate.xcount2.net2 0 i = v(SET)
bs12 xdut.xgate.xcount2.net6 0 i = v(SET)
bs13 0 xdut.xgate.xdone.net5 i = v(SET)
bs14 0 xdut.xgate.xdone.net4 i = v(SET)
bs15 xdut.xgate.xdone.net2 0 i = v(SET)
bs16 xdut.xgate.xdone.net6 0 i = v(SET)
bs17 0 xdut.xgate.xclk_en.net5 i = v(SET)
bs18 0 xdut.xgate.xclk_en.net4 i = v(SET)
bs19 xdut.xgate.xclk_en.net2 0 i = v(SET)
bs20 xdut.xgate.xclk_en.net6 0 i = v(SET)
bs21 0 xdut.xgate.xrequest.qint i = v(SET)
bs22 xdut.xgate.xrequest.qint_b 0 i = v(SET)
bs23 0 xdut.xgate.xrun.pre_q i = v(SET)
bs24 xdut.xgate.xrun.DbbLatch2 0 i = v(SET)

* bench timer, 1 V/us from BIAS_OK; about 60 ps steps once the timer nears its trip, 13 ps from BIAS_OK
btmr 0 TMR i = 1u * max(0, min(1, (v(xdut.bias_ok) - {0.4*vdd}) / {0.2*vdd}))
ctmr TMR 0 1p
rtmr TMR 0 1e12
bctl CTL 0 v = 0.3 * max(0, min(1, (v(xdut.xmirror.t) - {0.55*vdd}) / 0.05))
+ + 0.9 * max(0, min(1, (v(xdut.bias_ok) - {0.4*vdd}) / {0.2*vdd}))
xstep CTL goltick_steplimit

.save v(TMR) v(CLK_OUT) v(xdut.clk) v(xdut.bias_ok) v(VDD) v(SET) v(xdut.xgate.xcount0.net5) v(xdut.xgate.xcount1.net5) v(xdut.xgate.xcount2.net5) v(xdut.xgate.xdone.net5) v(xdut.xgate.xclk_en.net5) v(xdut.xgate.xrequest.qint) v(xdut.xgate.xrun.pre_q)
* gear and KLU: with the trapezoidal rule, with gear alone or with KLU alone, the run stalled at BIAS_OK's edge
.options method=gear klu itl1=500 itl6=500
.tran 1n 20u
.csparam vhalf={vdd/2}
.control
set num_threads=1
* run length: from 100 ns after BIAS_OK in 10 ns chunks until the ring has made 48 edges, three past the last cycle
* the post script reads, else to 180 ns; a chunk's search that finds no 48th edge fails by design (may_fail)
stop when v(tmr) > 0.1
run
let tnext = time[length(time) - 1]
repeat 8
  let edge_48 = 0
  meas tran edge_48 when v(xdut.clk)=$&vhalf rise=48
  if edge_48 > 0
    break
  end
  delete all
  let tnext = tnext + 10n
  stop when time > $&tnext
  resume
end
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata powerup.dat v(CLK_OUT) v(xdut.clk) v(xdut.bias_ok) v(VDD) v(SET) v(xdut.xgate.xcount0.net5) v(xdut.xgate.xcount1.net5) v(xdut.xgate.xcount2.net5) v(xdut.xgate.xdone.net5) v(xdut.xgate.xclk_en.net5) v(xdut.xgate.xrequest.qint) v(xdut.xgate.xrun.pre_q)
.endc
.end
