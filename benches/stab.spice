* stab: phase margin and crossover of the V-to-I loop
* loop broken at the op-amp's inverting input by double injection (Tian et al.)
* the mirror's reference leg stands in for the mirror, a P_U diode with IREF = PBIAS

.control
set num_threads=1
op
let iref_ua = i(vmir) * 1e6
let vds_margin_min_mv = 1e9
foreach dev xmt xm1 xm2 xm7 xpa xpb
  let m = @n.xvtoi.{$dev}.nsg13_lv_pmos[vsat] * 1e3
  if m < vds_margin_min_mv
    let vds_margin_min_mv = m
  end
end
foreach dev xm3 xm4 xm6 xmp xna xnb xns
  let m = @n.xvtoi.{$dev}.nsg13_lv_nmos[vsat] * 1e3
  if m < vds_margin_min_mv
    let vds_margin_min_mv = m
  end
end
let gmi_max = 0
foreach dev xmt xm7
  let g = @n.xvtoi.{$dev}.nsg13_lv_pmos[gm] / @n.xvtoi.{$dev}.nsg13_lv_pmos[ids]
  if g > gmi_max
    let gmi_max = g
  end
end
foreach dev xna xnb xns
  let g = @n.xvtoi.{$dev}.nsg13_lv_nmos[gm] / @n.xvtoi.{$dev}.nsg13_lv_nmos[ids]
  if g > gmi_max
    let gmi_max = g
  end
end
print iref_ua vds_margin_min_mv gmi_max
alter v.xvtoi.vstb acmag=1
ac dec 20 10 10g
let vx1 = v(xvtoi.fb)
let ix1 = i(v.xvtoi.vstb)
set run1 = $curplot
alter v.xvtoi.vstb acmag=0
alter i.xvtoi.istb acmag=1
ac dec 20 10 10g
let vx2 = v(xvtoi.fb)
let ix2 = i(v.xvtoi.vstb)
let tloop = -1 / (1 - 1 / (2 * ({$run1}.ix1 * vx2 - {$run1}.vx1 * ix2) + {$run1}.vx1 + ix2))
let tdb = db(tloop)
let tph = 180 / pi * cph(tloop)
meas ac f_ugf when tdb=0
meas ac ph_ugf find tph at=f_ugf
meas ac f_180 when tph=-180
meas ac db_180 find tdb at=f_180
let pm_deg = 180 + ph_ugf
let ugf_mhz = f_ugf / 1e6
let gain_margin_db = -db_180
let dc_gain_db = tdb[0]
print pm_deg ugf_mhz gain_margin_db dc_gain_db
.endc

* 1 Gohm from every node to ground: the operating point failed at ss -40 C once VREF had its filter
.option reltol=1e-4 rshunt=1e9
vdd vdd 0 {vdd}
vnw vnw vdd 0
vsub vsub 0 0
.include benches/drive.spice
xvref vref goltick_vref
vpd pd 0 0
* stand-in mirror leg: P_U diode-connected, IREF = PBIAS
vmir vdd vm 0
xpu iref iref vm vnw sg13_lv_pmos w=12u l=1u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
xvtoi vref pd iref iref vdd 0 vnw vsub goltick_vtoi
.end
