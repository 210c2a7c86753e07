* model: one stage of the parked ring: its load over a full swing, its delay, and its current and noise at mid-swing
.include {header}
.include {netlist}

vdd VDD 0 {{vdd}}
vnw VNW 0 {{vdd}}
vsub VSUB 0 0
vpd PD 0 0
vrun RUN 0 0
vclken CLK_EN 0 0
* PBIAS and NBIAS at the bias deck's operating point, noiseless, so that the stage's own noise is read apart
vpb PBIAS 0 dc {pbias} ac 1
vnb NBIAS 0 dc {nbias} ac 1

* load: S3 forced through a full swing at about the ring's edge rate; stage 4 and on answer as in the ring
xta VNW VSUB VNWA VSUBA goltick_ties
xa PBIAS NBIAS RUN PD CLK_EN CLKA GCLKA VDD 0 VNWA VSUBA goltick_ring
vfa xa.s3 0 pwl(0 0 {t1}n 0 {t2}n {{vdd}} {t3}n {{vdd}} {t4}n 0)

* rising edge: S2 parked low opens stage 3's pmos side into S3 held at mid-swing
xtb VNW VSUB VNWB VSUBB goltick_ties
xb PBIAS NBIAS RUN PD CLK_EN CLKB GCLKB VDD 0 VNWB VSUBB goltick_ring
vhp xb.s3 0 {{vdd/2}}
hp IP 0 vhp 1

* falling edge: S1 parked high opens stage 2's nmos side out of S2 held at mid-swing
xtc VNW VSUB VNWC VSUBC goltick_ties
xc PBIAS NBIAS RUN PD CLK_EN CLKC GCLKC VDD 0 VNWC VSUBC goltick_ring
vhn xc.s2 0 {{vdd/2}}
hn IN 0 vhn 1

* delay: S1 stepped down and up; S4 and S5 are then edges as the ring makes them, so S4 to S5 is one stage's t_d
xtd VNW VSUB VNWD VSUBD goltick_ties
xd PBIAS NBIAS RUN PD CLK_EN CLKD GCLKD VDD 0 VNWD VSUBD goltick_ring
vsd xd.s1 0 pwl(0 {{vdd}} {t1}n {{vdd}} {t1s}n 0 {t3}n 0 {t3s}n {{vdd}})

.control
set num_threads=1
op
let i_p = i(vhp)
let i_n = -i(vhn)
let v_high = v(xa.s1)
let v_low = v(xa.s2)
print i_p i_n v_high v_low
set wr_singlescale
set wr_vecnames
option numdgt=9
noise v(ip) vpb dec 10 1e5 1e9
setplot noise1
wrdata noise_stage_p.dat onoise_spectrum inoise_spectrum
noise v(in) vnb dec 10 1e5 1e9
setplot noise3
wrdata noise_stage_n.dat onoise_spectrum inoise_spectrum
dc vfa 0 {vdd_v} {dv}
wrdata load_dc.dat i(vfa)
tran 2p {t5}n
wrdata load_tran.dat v(xa.s3) i(vfa) v(xd.s4) v(xd.s5)
.endc
.end
