* pdstop: PD pulses of 0.2 to 20 ns into a running clock at phases stepped across a period, one IP copy each
.include spice/goltick.spice
.include benches/package.spice
.include benches/drive.spice
.param lpin=2n

vdrv VDRV 0 {vdd}
ven ENI 0 pwl(0 0 2n 0 2.05n {vdd})

* copy k: PD at 30 ns plus k times 0.7 ns, which spreads the four copies across a period at every corner
* copy 1, 0.2 ns
vvdd1 BVDD1 0 {vdd}
vvnw1 BVNW1 0 {vdd}
xpvdd1 BVDD1 VDD1 0 goltick_pin lpin={lpin}
xpvnw1 BVNW1 VNW1 0 goltick_pin lpin={lpin}
xpvss1 0 VSS1 0 goltick_pin lpin={lpin}
xpvsub1 0 VSUB1 0 goltick_pin lpin={lpin}
xvref1 VREF1 goltick_vref
vpd1 PDI1 0 pwl(0 0 30.00n 0 30.05n {vdd} 30.20n {vdd} 30.25n 0)
xpd1 PDI1 PD1 VDRV goltick_logic
xen1 ENI EN1 VDRV goltick_logic
x1 VDD1 VSS1 VNW1 VSUB1 VREF1 EN1 PD1 OUT1 goltick
cl1 OUT1 0 200f
* copy 2, 1 ns
vvdd2 BVDD2 0 {vdd}
vvnw2 BVNW2 0 {vdd}
xpvdd2 BVDD2 VDD2 0 goltick_pin lpin={lpin}
xpvnw2 BVNW2 VNW2 0 goltick_pin lpin={lpin}
xpvss2 0 VSS2 0 goltick_pin lpin={lpin}
xpvsub2 0 VSUB2 0 goltick_pin lpin={lpin}
xvref2 VREF2 goltick_vref
vpd2 PDI2 0 pwl(0 0 30.70n 0 30.75n {vdd} 31.70n {vdd} 31.75n 0)
xpd2 PDI2 PD2 VDRV goltick_logic
xen2 ENI EN2 VDRV goltick_logic
x2 VDD2 VSS2 VNW2 VSUB2 VREF2 EN2 PD2 OUT2 goltick
cl2 OUT2 0 200f
* copy 3, 5 ns
vvdd3 BVDD3 0 {vdd}
vvnw3 BVNW3 0 {vdd}
xpvdd3 BVDD3 VDD3 0 goltick_pin lpin={lpin}
xpvnw3 BVNW3 VNW3 0 goltick_pin lpin={lpin}
xpvss3 0 VSS3 0 goltick_pin lpin={lpin}
xpvsub3 0 VSUB3 0 goltick_pin lpin={lpin}
xvref3 VREF3 goltick_vref
vpd3 PDI3 0 pwl(0 0 31.40n 0 31.45n {vdd} 36.40n {vdd} 36.45n 0)
xpd3 PDI3 PD3 VDRV goltick_logic
xen3 ENI EN3 VDRV goltick_logic
x3 VDD3 VSS3 VNW3 VSUB3 VREF3 EN3 PD3 OUT3 goltick
cl3 OUT3 0 200f
* copy 4, 20 ns
vvdd4 BVDD4 0 {vdd}
vvnw4 BVNW4 0 {vdd}
xpvdd4 BVDD4 VDD4 0 goltick_pin lpin={lpin}
xpvnw4 BVNW4 VNW4 0 goltick_pin lpin={lpin}
xpvss4 0 VSS4 0 goltick_pin lpin={lpin}
xpvsub4 0 VSUB4 0 goltick_pin lpin={lpin}
xvref4 VREF4 goltick_vref
vpd4 PDI4 0 pwl(0 0 32.10n 0 32.15n {vdd} 52.10n {vdd} 52.15n 0)
xpd4 PDI4 PD4 VDRV goltick_logic
xen4 ENI EN4 VDRV goltick_logic
x4 VDD4 VSS4 VNW4 VSUB4 VREF4 EN4 PD4 OUT4 goltick
cl4 OUT4 0 200f
.ic v(x1.bias_ok)=0 v(x2.bias_ok)=0 v(x3.bias_ok)=0 v(x4.bias_ok)=0

.save v(EN1) v(OUT1) v(x1.clk) v(PD1) v(x1.bias_ok) v(x1.sleep) v(OUT2) v(x2.clk) v(PD2) v(x2.bias_ok) v(x2.sleep) v(OUT3) v(x3.clk) v(PD3) v(x3.bias_ok) v(x3.sleep) v(OUT4) v(x4.clk) v(PD4) v(x4.bias_ok) v(x4.sleep)
* KLU and 500 Newton steps before gmin stepping: with less the operating point failed at some corners
.options klu itl1=500 itl6=500
.tran 20p 45n
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata pdstop.dat v(EN1) v(OUT1) v(x1.clk) v(PD1) v(x1.bias_ok) v(x1.sleep) v(OUT2) v(x2.clk) v(PD2) v(x2.bias_ok) v(x2.sleep) v(OUT3) v(x3.clk) v(PD3) v(x3.bias_ok) v(x3.sleep) v(OUT4) v(x4.clk) v(PD4) v(x4.bias_ok) v(x4.sleep)
.endc
.end
