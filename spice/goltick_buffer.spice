* goltick_buffer: four inverters tapered by e into 200 fF, and the rail decoupling of the whole IP.
*
* Ports: IN (GCLK from goltick_ring), OUT (CLK_OUT), VDD VSS (sources), VNW (every PMOS bulk), VSUB (every NMOS bulk,
*        every resistor body).
*
* Leg currents (tt, 1.2 V, 500 MHz into 200 fF), estimated as C x V x f: switching only, mean about 230 uA:
*   load 200 fF x 1.2 V x 500 MHz = 120 uA; the chain's own gates and junctions (about 150 fF) about 90 uA;
*   crowbar about 20 uA. No static leg; the decoupling branches carry no DC current.
*
* Taper: input capacitance measured at tt as about 2.0 fF per um of total gate width (N + P, L = 0.13 um,
* with the Miller share of a switching output), P = 2 x N for a mid-rail threshold:
*   stage 1  Wn 0.62u  Wp 1.24u   about 3.7 fF
*   stage 2  Wn 1.68u  Wp 3.36u   about 10 fF  (x e)
*   stage 3  Wn 4.56u  Wp 9.12u   about 27 fF  (x e)
*   stage 4  Wn 12.4u  Wp 24.8u   about 74 fF  (x e), driving 200 fF (x 2.7)
*
* Rail decoupling (design review R5, and the source-to-tie mode of the second review): cmim at 1.5 fF/um2,
* one unit 30u x 30u = 1.36 pF (1.22 pF at the kit's bcs, 1.49 pF at wcs). Sized with the package model
* (200 mohm, L and 3 pF on each pin) so that both modes stay under Q = 2 from 1 to 10 nH pins with the
* capacitors at +-10 % and the damping resistors at about +-11 % (rppd body over the corners and -40..95 C):
*   VDD-VSS: 1 unit direct (1.4 pF, the fast edge's local charge beside the chain's own capacitance),
*            41 units behind 6 ohm (55.8 pF: damps the loop at 1 to 2 nH, Z0 = sqrt(2L/C) about 4 to 6 ohm),
*            62 units behind 30 ohm (84.3 pF: damps it at 5 to 10 nH, Z0 about 9 to 12 ohm).
*            Total 141 pF: the loop's resonance sits near 300 MHz at 2 nH, below the 360 MHz of the plan.
*   VDD-VNW and VSS-VSUB: 12 units (16.3 pF) behind 35 ohm each, so that the sources moving together against
*            their separately pinned ties (the wells' and junctions' few pF against L) stay damped (8 units
*            left Q at 1.9 with 10 nH pins at ff 95 C; 12 units, 1.25 at worst over the five corners, pdn bench).
* pdn bench over the five corners: VDD-VSS Q 1.34..1.48 worst over 1 to 10 nH, resonance 293..304 MHz at 2 nH.
* Damping resistors are rppd (260 ohm/sq, +170 ppm/K, plus 35 ohm.um / W at each end, which the kit's
* corners do not move), wide and short, bodies on VSUB. rsil's +3100 ppm/K moved the first cut's dampers by
* 0.68 to 1.38 over the corners and let Q reach 2.7 at ff -40 C (pdn bench).

.subckt goltick_buffer IN OUT VDD VSS VNW VSUB
* stage 1: the ring's GCLK gate drives it (3.7 fF).
xp1 N1 IN VDD VNW sg13_lv_pmos w=1.24u l=0.13u ng=1 ad=0.42p as=0.42p pd=3.16u ps=3.16u
xn1 N1 IN VSS VSUB sg13_lv_nmos w=0.62u l=0.13u ng=1 ad=0.21p as=0.21p pd=1.92u ps=1.92u
* stage 2: x e.
xp2 N2 N1 VDD VNW sg13_lv_pmos w=3.36u l=0.13u ng=2 ad=0.64p as=1.14p pd=4.1u ps=5.04u
xn2 N2 N1 VSS VSUB sg13_lv_nmos w=1.68u l=0.13u ng=1 ad=0.57p as=0.57p pd=4.04u ps=4.04u
* stage 3: x e.
xp3 N3 N2 VDD VNW sg13_lv_pmos w=9.12u l=0.13u ng=4 ad=1.73p as=2.6p pd=11.4u ps=12.8u
xn3 N3 N2 VSS VSUB sg13_lv_nmos w=4.56u l=0.13u ng=2 ad=0.87p as=1.55p pd=5.3u ps=6.4u
* stage 4: x e, drives the 200 fF load.
xp4 OUT N3 VDD VNW sg13_lv_pmos w=24.8u l=0.13u ng=8 ad=4.71p as=5.9p pd=28.3u ps=30.5u
xn4 OUT N3 VSS VSUB sg13_lv_nmos w=12.4u l=0.13u ng=4 ad=2.36p as=3.54p pd=14.2u ps=16.3u
* wire estimates (kit cparasitic): the chain is short; the output run to the pad is the load's.
xw1 N1 VSS cparasitic c=1f
xw2 N2 VSS cparasitic c=2f
xw3 N3 VSS cparasitic c=4f

* VDD-VSS decoupling.
xcx VDD VSS cap_cmim w=30u l=30u m=1
xca VDD DA cap_cmim w=30u l=30u m=41
* 2 x 35u/50u = 1.4 ohm of contacts + 260 x 0.88/50 = 4.6 ohm of body
xra DA VSS VSUB rppd w=50u l=0.88u
xcb VDD DB cap_cmim w=30u l=30u m=62
* 7 ohm of contacts + 260 x 0.88/10 = 23 ohm of body
xrb DB VSS VSUB rppd w=10u l=0.88u
* Source-to-tie dampers.
xcw VDD DW cap_cmim w=30u l=30u m=12
* 7 ohm of contacts + 260 x 1.08/10 = 28 ohm of body
xrw DW VNW VSUB rppd w=10u l=1.08u
xcs VSS DS cap_cmim w=30u l=30u m=12
xrs DS VSUB VSUB rppd w=10u l=1.08u
.ends goltick_buffer
