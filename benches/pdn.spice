* pdn: the rails' impedance against the package, and the ties' isolation from the sources
* the ties' mode has no limit because nothing on chip can damp it, so its Q is printed for the record
.include spice/goltick.spice
.include benches/package.spice
.param lpin=2n rails=1 ties=0 sub=0 well=0
vvdd BVDD 0 {vdd}
vvnw BVNW 0 {vdd}
xpvdd BVDD VDD 0 goltick_pin lpin={lpin}
xpvnw BVNW VNW 0 goltick_pin lpin={lpin}
xpvss 0 VSS 0 goltick_pin lpin={lpin}
xpvsub 0 VSUB 0 goltick_pin lpin={lpin}
.include benches/drive.spice
.param pdlevel=1
vdrv VDRV 0 {vdd}
xvref VREF goltick_vref
vpd PDI 0 {pdlevel*vdd}
xpd PDI PD VDRV goltick_logic
ven ENI 0 0
xen ENI EN VDRV goltick_logic
xdut VDD VSS VNW VSUB VREF EN PD CLK_OUT goltick
cload CLK_OUT 0 200f

* ac injections, one mode at a time
irails VSS VDD dc 0 ac {rails}
itie1 VNW VDD dc 0 ac {0.5*ties}
itie2 VSUB VSS dc 0 ac {0.5*ties}
isub 0 VSS dc 0 ac {sub}
iwell 0 VDD dc 0 ac {well}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
foreach lp 1n 2n 5n 10n
  alterparam lpin=$lp
  alterparam rails=1
  alterparam ties=0
  alterparam sub=0
  alterparam well=0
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

* isolation at the clock frequency, powered down and running
foreach state 1 0
alterparam pdlevel=$state
foreach lp 2n 10n
  alterparam lpin=$lp
  alterparam rails=0
  alterparam ties=0
  alterparam sub=1
  alterparam well=0
  reset
  ac lin 1 500meg 500meg
  let source = mag(v(vss))
  let tie = mag(v(vsub))
  wrdata pdn_sub_{$lp}_pd{$state}.dat source tie
  alterparam sub=0
  alterparam well=1
  reset
  ac lin 1 500meg 500meg
  let source = mag(v(vdd))
  let tie = mag(v(vnw))
  wrdata pdn_well_{$lp}_pd{$state}.dat source tie
end
end
.endc
.end
