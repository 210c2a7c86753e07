* wake: EN rises on a settled bias, the clock settles, and EN stops it at four phases
.include spice/goltick.spice
.include benches/package.spice
.include benches/drive.spice
.param lpin=2n
* the 1.2 V runs end after cycle 46; the supply-limit runs carry the EN stops
.param tstop={abs(vdd-1.2) < 1e-3 ? 115n : 266n}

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
ven ENI 0 pwl(0.00n 0 5.00n 0 5.05n {vdd} 140.00n {vdd} 140.05n 0 148.00n 0 148.05n {vdd} 179.45n {vdd}
+ 179.50n 0 187.45n 0 187.50n {vdd} 219.35n {vdd} 219.40n 0 227.35n 0 227.40n {vdd} 259.70n {vdd} 259.75n 0)
xen ENI EN VDRV goltick_logic

xdut VDD VSS VNW VSUB VREF EN PD CLK_OUT goltick
cload CLK_OUT 0 200f
* the gate is cleared by BIAS_OK low in the operating point only
.ic v(xdut.bias_ok)=0

.save v(CLK_OUT) v(xdut.clk) v(EN) v(xdut.bias_ok) i(vvdd) i(vvnw) v(VDD) v(VSS) v(xdut.pbias) v(xdut.nbias)
+ v(xdut.iref) v(xdut.xmirror.nbr)
* KLU and 500 Newton steps before gmin stepping: with less the operating point failed at some corners
.options klu itl1=500 itl6=500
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
