* ringload: charge a ring node takes over a full swing, gate side and drain side apart
* gate side on G: the next stage (starved, its output loaded like a ring node) and a dummy tap.
* drain side on J: the driving stage's drains with their gates off, the PMOS twin and the PD clamp.
.param wpi=2.4u wni=1.2u li=0.17u

* unit diodes at 50 uA
vdd VDD 0 {vdd}
ipb PB 0 50u
xpu PB PB VDD VDD sg13_lv_pmos w=12u l=1u ng=2 ad=2.28p as=4.08p pd=13.52u ps=14.04u
inb VDD NB 50u
xnu NB NB 0 0 sg13_lv_nmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* gate side
vg G 0 pwl(0 0 0.2n 0 0.25n {vdd} 1.2n {vdd} 1.25n 0)
xsp VP PB VDD VDD sg13_lv_pmos w=12u l=1u ng=2 ad=2.28p as=4.08p pd=13.52u ps=14.04u
xsn VN NB 0 0 sg13_lv_nmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xip O G VP VDD sg13_lv_pmos w={wpi} l={li} ad={wpi*0.34u} as={wpi*0.34u} pd={2*wpi+0.68u} ps={2*wpi+0.68u}
xin O G VN 0 sg13_lv_nmos w={wni} l={li} ad={wni*0.34u} as={wni*0.34u} pd={2*wni+0.68u} ps={2*wni+0.68u}
xop O VDD VP VDD sg13_lv_pmos w={wpi} l={li} ad={wpi*0.34u} as={wpi*0.34u} pd={2*wpi+0.68u} ps={2*wpi+0.68u}
co O 0 18f
xdp D G VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xdn D G 0 0 sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* drain side
vj J 0 pwl(0 0 0.2n 0 0.25n {vdd} 1.2n {vdd} 1.25n 0)
xjp J VDD VDD VDD sg13_lv_pmos w={wpi} l={li} ad={wpi*0.34u} as={wpi*0.34u} pd={2*wpi+0.68u} ps={2*wpi+0.68u}
xjn J 0 0 0 sg13_lv_nmos w={wni} l={li} ad={wni*0.34u} as={wni*0.34u} pd={2*wni+0.68u} ps={2*wni+0.68u}
xjo J VDD VDD VDD sg13_lv_pmos w={wpi} l={li} ad={wpi*0.34u} as={wpi*0.34u} pd={2*wpi+0.68u} ps={2*wpi+0.68u}
xjc J 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

.tran 1p 2.2n
.control
set num_threads=1
run
meas tran swing max v(g)
meas tran qgr integ i(vg) from=0.15n to=1.15n
meas tran qgf integ i(vg) from=1.15n to=2.2n
meas tran qjr integ i(vj) from=0.15n to=1.15n
meas tran qjf integ i(vj) from=1.15n to=2.2n
let gate_ff = (abs(qgr) + abs(qgf)) / 2 / swing * 1e15
let drain_ff = (abs(qjr) + abs(qjf)) / 2 / swing * 1e15
print gate_ff drain_ff
.endc
.end
