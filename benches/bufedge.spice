* bufedge: the buffer alone into 200 fF, IN from a copy of the ring's GCLK inverter

* supplies and ties
vdd VDD 0 {vdd}
vnw VNW 0 {vdd}
vsub VSUB 0 0

* 500 MHz square wave through the GCLK inverter's sizes
vck CK 0 pulse(0 {vdd} 0.5n 50p 50p 0.95n 2n)
xdp IN CK VDD VNW sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xdn IN CK 0 VSUB sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xdut IN OUT VDD 0 VNW VSUB goltick_buffer
cload OUT 0 200f

* gear: with the trapezoidal rule the run at ss 95 C took 87,000 steps and 3 million iterations (7 minutes)
.options method=gear
.tran 1p 8n 0 5p
.control
set num_threads=1
save v(out) v(in) v(vdd)
run
let low = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]
meas tran r10 when v(out)=$&low rise=2
meas tran r90 when v(out)=$&high rise=2
meas tran f90 when v(out)=$&high fall=2
meas tran f10 when v(out)=$&low fall=2
let rise_ps = (r90 - r10) * 1e12
let fall_ps = (f10 - f90) * 1e12
let edge_ps = max(rise_ps, fall_ps)
print rise_ps fall_ps edge_ps
.endc
.end
