* startup: PD falls with EN already high; the bias starts, BIAS_OK rises, and only then does the gate wake the ring
*
* From the powered-down operating point (PD high, EN high: a defined state), PD falls at 10 ns. Every pin on its
* 2 nH package model. benches/startup.py prints
*   t_bias_ok_us      PD's fall to BIAS_OK's rise (design review R8)
*   freq_mhz          settled frequency, cycles 30 to 45 counted from BIAS_OK's rise
*   settle_error_pct  largest |T_k / T_settled - 1| x 100 over cycles 10 to 20 from BIAS_OK's rise
*   first_out_edge    the CLK rising edge that first reaches CLK_OUT (9 by the gate's rule)
*   early_out_pulses  CLK_OUT pulses before BIAS_OK rose (none allowed: the mode table keeps CLK_OUT low)
.include spice/goltick.spice
.include benches/package.spice
.param lpin=2n
vvdd BVDD 0 {vdd}
vvnw BVNW 0 {vdd}
xpvdd BVDD VDD 0 goltick_pin lpin={lpin}
xpvnw BVNW VNW 0 goltick_pin lpin={lpin}
xpvss 0 VSS 0 goltick_pin lpin={lpin}
xpvsub 0 VSUB 0 goltick_pin lpin={lpin}
vref VREF 0 0.2
vpd PD 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
ven EN 0 {vdd}
xdut VDD VSS VNW VSUB VREF EN PD CLK_OUT goltick
cload CLK_OUT 0 200f
* Time step at most 0.1 ns: as the ring and buffer start, just after BIAS_OK, the run stopped with 'timestep too
* small' at the VDD package node with 1 ns at every corner and with 0.2 ns at ff 95 C (also with gear integration,
* more iterations, or ideal damping resistors); 0.1 ns ran through at ff 95 C.
* bench timer: rises 1 V in 250 ns once BIAS_OK is high; the run stops there (about 90 cycles at 350 MHz), or at
* 60 us if BIAS_OK never rises (then benches/startup.py finds no BIAS_OK edge and fails)
btmr 0 TMR i = v(xdut.bias_ok) > {vdd/2} ? 4u : 0
ctmr TMR 0 1p
rtmr TMR 0 1e12
.save v(CLK_OUT) v(xdut.clk) v(xdut.bias_ok) v(PD) v(TMR)
.tran 0.1n 60u
.control
set num_threads=1
stop when v(tmr) > 1
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata startup.dat v(CLK_OUT) v(xdut.clk) v(xdut.bias_ok) v(PD)
.endc
.end
