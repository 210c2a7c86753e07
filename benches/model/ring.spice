* model: the whole circuit from EN to a settled clock, the period that the model is held to
.include {header}
.include {netlist}
.include {root}/spice/goltick.spice
.include {root}/benches/package.spice
.include {root}/benches/drive.spice
.param lpin=2n

* supplies and ties on their package pins
vvdd BVDD 0 {{vdd}}
vvnw BVNW 0 {{vdd}}
xpvdd BVDD VDD 0 goltick_pin lpin={{lpin}}
xpvnw BVNW VNW 0 goltick_pin lpin={{lpin}}
xpvss 0 VSS 0 goltick_pin lpin={{lpin}}
xpvsub 0 VSUB 0 goltick_pin lpin={{lpin}}

* inputs
vdrv VDRV 0 {{vdd}}
xvref VREF goltick_vref
vpd PDI 0 0
xpd PDI PD VDRV goltick_logic
ven ENI 0 pwl(0 0 {t_en}n 0 {t_en_top}n {{vdd}})
xen ENI EN VDRV goltick_logic

xdut VDD VSS VNW VSUB VREF EN PD CLK_OUT goltick
cload CLK_OUT 0 200f
* the gate is cleared by BIAS_OK low in the operating point only
.ic v(xdut.bias_ok)=0

.save v(xdut.clk) v(EN) v(xdut.bias_ok)
* KLU and 500 Newton steps before gmin stepping, as in the wake bench
.options klu itl1=500 itl6=500
.tran 20p {t_stop}n
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata ring.dat v(xdut.clk) v(EN) v(xdut.bias_ok)
.endc
.end
