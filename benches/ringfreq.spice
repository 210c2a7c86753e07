* ringfreq: the ring alone on unit-diode bias at 50 uA, GCLK into a copy of the buffer's first inverter

* supplies and ties
vdd VDD 0 {vdd}
vnw VNW 0 {vdd}
vsub VSUB 0 0

* unit diodes at 50 uA, as in the mirror
ipb PB 0 50u
xpu PB PB VDD VNW sg13_lv_pmos w=12u l=1u ng=2 ad=2.28p as=4.08p pd=13.52u ps=14.04u
inb VDD NB 50u
xnu NB NB 0 VSUB sg13_lv_nmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* RUN up at 1 ns, gate open
vrun RUN 0 pwl(0 0 1n 0 1.05n {vdd})
vpd PD 0 0
ven EN 0 {vdd}
xdut PB NB RUN PD EN CLK GCLK VDD 0 VNW VSUB goltick_ring

* the buffer's first inverter as load
xlp N1 GCLK VDD VNW sg13_lv_pmos w=1.24u l=0.13u ng=1 ad=0.42p as=0.42p pd=3.16u ps=3.16u
xln N1 GCLK 0 VSUB sg13_lv_nmos w=0.62u l=0.13u ng=1 ad=0.21p as=0.21p pd=1.92u ps=1.92u

.tran 5p 50n 0 20p
.control
set num_threads=1
save v(clk) v(gclk)
run
meas tran tstart when v(gclk)=0.6 rise=4
meas tran tstop when v(gclk)=0.6 rise=14
let freq_mhz = 10 / (tstop - tstart) / 1e6
print freq_mhz
.endc
.end
