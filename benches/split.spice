* split: one IP on package rails, then with its ties on quiet rails, then with its sources on quiet rails
* the header, the cells and the copies are filled in by benches/split.py
{header}
.include {stdcell}
{cells}
.include {root}/spice/goltick.spice
.include {root}/benches/package.spice
.include {root}/benches/drive.spice
.param lpin=2n vref=0.2

vdrv VDRV 0 {{vdd}}
vpd PDI 0 0
ven ENI 0 pwl(0 0 5n 0 5.05n {{vdd}})
* the floor copy starts 0.37 of a period later, so its edges fall on other time points
ven2 ENI2 0 pwl(0 0 {en2}n 0 {en2_end}n {{vdd}})

{copies}
.ic {ics}
{nodeset}
.save {saves}
.options klu itl1=500 itl6=500
.tran 20p {tstop}n 0 20p
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata split.dat {saves}
.endc
.end
