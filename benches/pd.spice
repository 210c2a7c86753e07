* pd: power-down current from the board sources of VDD and VNW, from a settled transient
.include spice/goltick.spice
.include benches/package.spice
.include benches/drive.spice
.param lpin=2n
vvdd BVDD 0 {vdd}
vvnw BVNW 0 {vdd}
xpvdd BVDD VDD 0 goltick_pin lpin={lpin}
xpvnw BVNW VNW 0 goltick_pin lpin={lpin}
xpvss 0 VSS 0 goltick_pin lpin={lpin}
xpvsub 0 VSUB 0 goltick_pin lpin={lpin}
* PD rises at 50 ns and holds; EN high from 1.05 us, as PD overrides it
vdrv VDRV 0 {vdd}
xvref VREF goltick_vref
vpd PDI 0 pwl(0 0 50n 0 50.05n {vdd})
xpd PDI PD VDRV goltick_logic
ven ENI 0 pwl(0 0 1.05u 0 1.05005u {vdd})
xen ENI EN VDRV goltick_logic
xdut VDD VSS VNW VSUB VREF EN PD CLK_OUT goltick
cload CLK_OUT 0 200f
.ic v(xdut.bias_ok)=0
* means over 0.55 to 1.05 us (EN low) and 1.55 to 2.05 us (EN high); idd_ua is the larger
.save i(vvdd) i(vvnw) v(CLK_OUT)
* KLU and 500 Newton steps before gmin stepping: with less the operating point failed at some corners
.options klu itl1=500 itl6=500
.tran 1n 2.05u
.control
set num_threads=1
run
let itot = i(vvdd) + i(vvnw)
meas tran ilow avg itot from=0.55u to=1.05u
meas tran ihigh avg itot from=1.55u to=2.05u
meas tran outmax max v(clk_out) from=0.1u to=2.05u
let idd_en_low_ua = abs(ilow)*1e6
let idd_en_high_ua = abs(ihigh)*1e6
let idd_ua = idd_en_low_ua
if idd_en_high_ua > idd_en_low_ua
  let idd_ua = idd_en_high_ua
end
let clk_out_max_mv = abs(outmax)*1e3
print idd_en_low_ua idd_en_high_ua idd_ua clk_out_max_mv
.endc
.end
