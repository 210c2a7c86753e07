* pdpulse: pd pulses of 0.2 to 20 ns into the bias blocks through the gate's request path
* each copy loaded by a parked ring and its balance
.param tpd=0.2u tpulse=5.5u
* the trapezoidal rule stopped with "timestep too small" as the bias started at ss -40 C, gear alone
* at a bypass opening at ff 95 C 1.32 V; with five copies the default solver found no operating
* point at ss -40 C (gmin and source stepping failed)
.options method=gear reltol=1e-4 klu itl1=500 itl6=500
vvdd VDD 0 {vdd}
vref VREFB 0 0.2

* copy 0: one long pd only, with its own supplies; a long pd passes the request path unchanged, so a buffer drives it
vmir0 VDDM0 0 {vdd}
vvti0 VDDV0 0 {vdd}
rvref0 VREFB VREF0 1k
cvref0 VREF0 0 2p
vpd0 PDI0 0 dc 0 pwl(0 {vdd} {tpd} {vdd} {tpd+20p} 0)
xbuf0 PD0 PDI0 VDD 0 sg13g2_buf_1
xv0 VREF0 PD0 PBIAS0 IREF0 VDDV0 0 VDDV0 0 goltick_vtoi
xm0 IREF0 PD0 PBIAS0 NBIAS0 OK0 VDDM0 0 VDDM0 0 goltick_mirror
xr0 PBIAS0 NBIAS0 0 PD0 0 CLK0 GCLK0 VDD 0 VDD 0 goltick_ring
xb0 PBIAS0 NBIAS0 0 VDD 0 VDD 0 goltick_balance
* ac probe for the filter corners, 0 A at dc
iac0 IREF0 0 dc 0 ac 1u

.subckt pdcopy VDD VREFB PDI PBIAS IREF NBIAS OK
rvref VREFB VREF 1k
cvref VREF 0 2p
xbuf PDP PDI VDD 0 sg13g2_buf_1
* the gate's request path with the ring parked, its own cells: SLEEP (here PD) = request, held until BIAS_OK falls
xhi HI VDD 0 sg13g2_tiehi
xclr CLR OK PDP VDD 0 sg13g2_or2_1
xreq REQ HI PDP CLR VDD 0 sg13g2_dlhrq_1
xreqb REQB REQ VDD 0 sg13g2_inv_1
xsleep PD VDD 0 REQB VDD 0 sg13g2_a21oi_1
xv VREF PD PBIAS IREF VDD 0 VDD 0 goltick_vtoi
xm IREF PD PBIAS NBIAS OK VDD 0 VDD 0 goltick_mirror
xr PBIAS NBIAS 0 PD 0 CLK GCLK VDD 0 VDD 0 goltick_ring
xb PBIAS NBIAS 0 VDD 0 VDD 0 goltick_balance
.ends pdcopy

* copies 1 to 4: the long pd, then one pulse each; powered down at the running point of copy 0, where their
* request latches, with PD low, would hold either state
vpd1 PDI1 0 dc {vdd} pwl(0 {vdd} {tpd} {vdd} {tpd+20p} 0 {tpulse} 0 {tpulse+20p} {vdd} {tpulse+20p+0.2n} {vdd} {tpulse+40p+0.2n} 0)
vpd2 PDI2 0 dc {vdd} pwl(0 {vdd} {tpd} {vdd} {tpd+20p} 0 {tpulse} 0 {tpulse+20p} {vdd} {tpulse+20p+1n} {vdd} {tpulse+40p+1n} 0)
vpd3 PDI3 0 dc {vdd} pwl(0 {vdd} {tpd} {vdd} {tpd+20p} 0 {tpulse} 0 {tpulse+20p} {vdd} {tpulse+20p+5n} {vdd} {tpulse+40p+5n} 0)
vpd4 PDI4 0 dc {vdd} pwl(0 {vdd} {tpd} {vdd} {tpd+20p} 0 {tpulse} 0 {tpulse+20p} {vdd} {tpulse+20p+20n} {vdd} {tpulse+40p+20n} 0)
x1 VDD VREFB PDI1 PBIAS1 IREF1 NBIAS1 OK1 pdcopy
x2 VDD VREFB PDI2 PBIAS2 IREF2 NBIAS2 OK2 pdcopy
x3 VDD VREFB PDI3 PBIAS3 IREF3 NBIAS3 OK3 pdcopy
x4 VDD VREFB PDI4 PBIAS4 IREF4 NBIAS4 OK4 pdcopy

* step limit: 0.5 to 1 ns a step for 200 ns from each PD edge, while a copy's bias starts (its start-up latch X
* low) and from BIAS_OK until the bypass's slow gate chain starts (DA low); 0.2 to 0.4 ns while a copy's timer
* nears the trip (T above 0.55 VDD, BIAS_OK low); free up to 10 ns elsewhere. Sines of 60 and 150 MHz on
* capacitors set the step through their truncation error, as a breakpoint would restart the step small; at
* 33 MHz the step grew to 1.9 ns and at 60 MHz to 1 ns at the trip, and the run stalled at BIAS_OK's rise.
bbusy0 BUSY0 0 v = max(max(0, min(1, ({0.5*vdd} - v(xm0.x)) / {0.1*vdd})),
+ min(max(0, min(1, (v(OK0) - {0.5*vdd}) / {0.1*vdd})), max(0, min(1, ({0.5*vdd} - v(xm0.da)) / {0.1*vdd}))))
btrip0 TRIP0 0 v = min(max(0, min(1, (v(xm0.t) - {0.55*vdd}) / 0.05)), max(0, min(1, ({0.5*vdd} - v(OK0)) / {0.1*vdd})))
bbusy1 BUSY1 0 v = max(max(0, min(1, ({0.5*vdd} - v(x1.xm.x)) / {0.1*vdd})),
+ min(max(0, min(1, (v(OK1) - {0.5*vdd}) / {0.1*vdd})), max(0, min(1, ({0.5*vdd} - v(x1.xm.da)) / {0.1*vdd}))))
btrip1 TRIP1 0 v = min(max(0, min(1, (v(x1.xm.t) - {0.55*vdd}) / 0.05)), max(0, min(1, ({0.5*vdd} - v(OK1)) / {0.1*vdd})))
bbusy2 BUSY2 0 v = max(max(0, min(1, ({0.5*vdd} - v(x2.xm.x)) / {0.1*vdd})),
+ min(max(0, min(1, (v(OK2) - {0.5*vdd}) / {0.1*vdd})), max(0, min(1, ({0.5*vdd} - v(x2.xm.da)) / {0.1*vdd}))))
btrip2 TRIP2 0 v = min(max(0, min(1, (v(x2.xm.t) - {0.55*vdd}) / 0.05)), max(0, min(1, ({0.5*vdd} - v(OK2)) / {0.1*vdd})))
bbusy3 BUSY3 0 v = max(max(0, min(1, ({0.5*vdd} - v(x3.xm.x)) / {0.1*vdd})),
+ min(max(0, min(1, (v(OK3) - {0.5*vdd}) / {0.1*vdd})), max(0, min(1, ({0.5*vdd} - v(x3.xm.da)) / {0.1*vdd}))))
btrip3 TRIP3 0 v = min(max(0, min(1, (v(x3.xm.t) - {0.55*vdd}) / 0.05)), max(0, min(1, ({0.5*vdd} - v(OK3)) / {0.1*vdd})))
bbusy4 BUSY4 0 v = max(max(0, min(1, ({0.5*vdd} - v(x4.xm.x)) / {0.1*vdd})),
+ min(max(0, min(1, (v(OK4) - {0.5*vdd}) / {0.1*vdd})), max(0, min(1, ({0.5*vdd} - v(x4.xm.da)) / {0.1*vdd}))))
btrip4 TRIP4 0 v = min(max(0, min(1, (v(x4.xm.t) - {0.55*vdd}) / 0.05)), max(0, min(1, ({0.5*vdd} - v(OK4)) / {0.1*vdd})))
bpulses PULSES 0 v = max(min(max(0, min(1, (time - {tpd - 10n}) / 1n)), max(0, min(1, ({tpd + 200n} - time) / 1n))),
+ min(max(0, min(1, (time - {tpulse - 10n}) / 1n)), max(0, min(1, ({tpulse + 200n} - time) / 1n))))
bctl CTL 0 v = max(max(max(max(max(v(BUSY0), v(BUSY1)), v(BUSY2)), v(BUSY3)), v(BUSY4)), v(PULSES))
bslow SLOW 0 v = v(CTL) * sin(6.283185 * 60e6 * time)
cslow SLOW 0 1p
bctlt CTLT 0 v = max(max(max(max(v(TRIP0), v(TRIP1)), v(TRIP2)), v(TRIP3)), v(TRIP4))
bfast FAST 0 v = v(CTLT) * sin(6.283185 * 150e6 * time)
cfast FAST 0 1p

.save i(vmir0) i(vvti0) v(xm0.x) v(PD0) v(OK0) v(PBIAS0) v(IREF0) v(NBIAS0) v(xm0.nbr) v(xm0.t) v(xm0.swn) v(xm0.swp)
.save v(x1.PD) v(OK1) v(PBIAS1) v(IREF1) v(NBIAS1) v(x1.xm.nbr) v(x1.xm.t) v(x1.xm.swn) v(x1.xm.swp)
.save v(x2.PD) v(OK2) v(PBIAS2) v(IREF2) v(NBIAS2) v(x2.xm.nbr) v(x2.xm.t) v(x2.xm.swn) v(x2.xm.swp)
.save v(x3.PD) v(OK3) v(PBIAS3) v(IREF3) v(NBIAS3) v(x3.xm.nbr) v(x3.xm.t) v(x3.xm.swn) v(x3.xm.swp)
.save v(x4.PD) v(OK4) v(PBIAS4) v(IREF4) v(NBIAS4) v(x4.xm.nbr) v(x4.xm.t) v(x4.xm.swn) v(x4.xm.swp)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* pd low, no initial condition: the running point
op
let op_bias_ok_v = v(ok0)
let op_bias_ok_share = v(ok0) / @vvdd[dc]
let op_pbias_gap_mv = abs(v(pbias0) - v(iref0)) * 1e3
let op_nbias_gap_mv = abs(v(nbias0) - v(xm0.nbr)) * 1e3
let gmi_pu = @n.xm0.xmpu.nsg13_lv_pmos[gm] / abs(@n.xm0.xmpu.nsg13_lv_pmos[ids])
let gmi_pn = @n.xm0.xmpn.nsg13_lv_pmos[gm] / abs(@n.xm0.xmpn.nsg13_lv_pmos[ids])
let gmi_nu = @n.xm0.xmnu.nsg13_lv_nmos[gm] / abs(@n.xm0.xmnu.nsg13_lv_nmos[ids])
let gmi_max = gmi_pu
if gmi_pn > gmi_max
  let gmi_max = gmi_pn
end
if gmi_nu > gmi_max
  let gmi_max = gmi_nu
end
print op_bias_ok_v op_bias_ok_share op_pbias_gap_mv op_nbias_gap_mv gmi_max

* filter corners: PBIAS over IREF and NBIAS over NBR
ac dec 40 1k 10meg
let hp = abs(v(pbias0) / v(iref0))
meas ac fc_p when hp=0.70710678 fall=1
let hn = abs(v(nbias0) / v(xm0.nbr))
meas ac fc_n when hn=0.70710678 fall=1
let filter_fc_p_khz = fc_p / 1e3
let filter_fc_n_khz = fc_n / 1e3
let filter_fc_max_khz = filter_fc_p_khz
if filter_fc_n_khz > filter_fc_max_khz
  let filter_fc_max_khz = filter_fc_n_khz
end
print filter_fc_p_khz filter_fc_n_khz filter_fc_max_khz

* the run starts powered down
let vd = @vvdd[dc]
alter @vpd0[dc] = vd
alter @vpd1[dc] = vd
alter @vpd2[dc] = vd
alter @vpd3[dc] = vd
alter @vpd4[dc] = vd
* at most 10 ns a step, about 1 ns in the busy spans: 10 ns and 2 ns throughout stalled the solver after the
* 0.2 ns pulse at tt
tran 1n 12u 0 10n
wrdata pdpulse.dat i(vmir0) i(vvti0) v(xm0.x) v(PD0) v(OK0) v(PBIAS0) v(IREF0) v(NBIAS0) v(xm0.nbr) v(xm0.t) v(xm0.swn) v(xm0.swp) v(x1.PD) v(OK1) v(PBIAS1) v(IREF1) v(NBIAS1) v(x1.xm.nbr) v(x1.xm.t) v(x1.xm.swn) v(x1.xm.swp) v(x2.PD) v(OK2) v(PBIAS2) v(IREF2) v(NBIAS2) v(x2.xm.nbr) v(x2.xm.t) v(x2.xm.swn) v(x2.xm.swp) v(x3.PD) v(OK3) v(PBIAS3) v(IREF3) v(NBIAS3) v(x3.xm.nbr) v(x3.xm.t) v(x3.xm.swn) v(x3.xm.swp) v(x4.PD) v(OK4) v(PBIAS4) v(IREF4) v(NBIAS4) v(x4.xm.nbr) v(x4.xm.t) v(x4.xm.swn) v(x4.xm.swp)
.endc
.end
