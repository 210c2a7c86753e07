* wake: EN rises on a settled bias, the clock settles, and EN stops it at seven phases
.include spice/goltick.spice
.include benches/package.spice
.include benches/drive.spice
.param lpin=2n
* the 1.2 V runs end after cycle 46; the supply-limit runs carry the EN stops
.param tstop={abs(vdd-1.2) < 1e-3 ? 115n : 388n}

* supplies and ties on their package pins
vvdd BVDD 0 {vdd}
vvnw BVNW 0 {vdd}
xpvdd BVDD VDD 0 goltick_pin lpin={lpin}
xpvnw BVNW VNW 0 goltick_pin lpin={lpin}
xpvss 0 VSS 0 goltick_pin lpin={lpin}
xpvsub 0 VSUB 0 goltick_pin lpin={lpin}

* inputs
vdrv VDRV 0 {vdd}
xvref VREF goltick_vref
vpd PDI 0 0
xpd PDI PD VDRV goltick_logic
ven ENI 0 pwl(0.00n 0 5.00n 0 5.05n {vdd} 140.00n {vdd} 140.05n 0 148.00n 0 148.05n {vdd} 179.33n {vdd}
+ 179.38n 0 187.33n 0 187.38n {vdd} 218.99n {vdd} 219.04n 0 226.99n 0 227.04n {vdd} 258.98n {vdd} 259.03n 0
+ 266.98n 0 267.03n {vdd} 299.30n {vdd} 299.35n 0 307.30n 0 307.35n {vdd} 339.95n {vdd} 340.00n 0 347.95n 0
+ 348.00n {vdd} 380.93n {vdd} 380.98n 0)
xen ENI EN VDRV goltick_logic

xdut VDD VSS VNW VSUB VREF EN PD CLK_OUT goltick
cload CLK_OUT 0 200f
* the gate is cleared by BIAS_OK low in the operating point only
.ic v(xdut.bias_ok)=0

.save v(CLK_OUT) v(xdut.clk) v(EN) v(xdut.bias_ok) i(vvdd) i(vvnw) v(VDD) v(VSS) v(xdut.pbias) v(xdut.nbias)
+ v(xdut.iref) v(xdut.xmirror.nbr)
.tran 20p {tstop}
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata wake.dat v(CLK_OUT) v(xdut.clk) v(EN) v(xdut.bias_ok) i(vvdd) i(vvnw) v(VDD) v(VSS) v(xdut.pbias) v(xdut.nbias) v(xdut.iref) v(xdut.xmirror.nbr)
.endc
.end
