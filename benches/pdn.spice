* pdn: the rails' impedance against the package, at 1, 2, 5 and 10 nH pins (design review R5; second review, case 1)
*
* The whole IP, powered down (PD high: a clean operating point, every decoupling branch in place), on its four
* package pins. Two AC injections, one at a time:
*   rails: 1 A between the VDD and VSS pads on chip; Z = V(VDD) - V(VSS).
*   ties:  the sources moving together against their separately pinned ties: 0.5 A from VNW into VDD and 0.5 A
*          from VSUB into VSS; Z = (V(VDD) + V(VSS) - V(VNW) - V(VSUB)) / 2 per ampere.
* benches/pdn.py prints, for each mode and inductance, the peak |Z|, its frequency and Q (peak over its -3 dB width),
* and the worst of each over the inductances.
.include spice/goltick.spice
.include benches/package.spice
.param lpin=2n rails=1 ties=0
vvdd BVDD 0 {vdd}
vvnw BVNW 0 {vdd}
xpvdd BVDD VDD 0 goltick_pin lpin={lpin}
xpvnw BVNW VNW 0 goltick_pin lpin={lpin}
xpvss 0 VSS 0 goltick_pin lpin={lpin}
xpvsub 0 VSUB 0 goltick_pin lpin={lpin}
vref VREF 0 0.2
vpd PD 0 {vdd}
ven EN 0 0
xdut VDD VSS VNW VSUB VREF EN PD CLK_OUT goltick
cload CLK_OUT 0 200f
irails VSS VDD dc 0 ac {rails}
itie1 VNW VDD dc 0 ac {0.5*ties}
itie2 VSUB VSS dc 0 ac {0.5*ties}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
foreach lp 1n 2n 5n 10n
  alterparam lpin=$lp
  alterparam rails=1
  alterparam ties=0
  reset
  ac dec 400 10meg 10g
  let zr = mag(v(vdd)-v(vss))
  wrdata pdn_rails_{$lp}.dat zr
  alterparam rails=0
  alterparam ties=1
  reset
  ac dec 400 10meg 10g
  let zt = mag(v(vdd)+v(vss)-v(vnw)-v(vsub))/2
  wrdata pdn_ties_{$lp}.dat zt
end
.endc
.end
