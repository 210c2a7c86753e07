* goltick_ring: five-stage current-starved ring with a NAND enable stage, its CLK tap and the GCLK gate.
*
* Ports: PBIAS NBIAS (filtered bias from goltick_mirror), RUN (from goltick_gate: 1 runs, 0 parks),
*        PD (1: power-down clamps), CLK_EN (from goltick_gate), CLK (tap, to goltick_gate),
*        GCLK = CLK and CLK_EN (to goltick_buffer), VDD VSS (sources), VNW (every PMOS bulk), VSUB (every NMOS bulk).
*
* Stage k: VDD - PMOS starver (gate PBIAS) - VP_k - inverter - VN_k - NMOS starver (gate NBIAS) - VSS.
* Stage 1 is a NAND of RUN and the feedback S5, so RUN low parks every node at a rail
* (S1 S3 S5 high, S2 S4 low, CLK low) and RUN high starts a full-swing edge at once.
* CLK = not S5: its first rising edge comes half a period after RUN rises.
*
* Leg currents (tt, 1.2 V, settled bias):
*   each PMOS starver and each NMOS starver: a copy of the bias units P_U / N_U, 50 uA when conducting
*     (the stage draws it only while its node is being charged or discharged); ring core mean about 45 uA
*     at 500 MHz, estimated as 5 nodes x about 15 fF x 1.2 V x f.
*   tap, dummy taps and GCLK gate: unstarved CMOS, mean about 10 uA at 500 MHz.
*   parked (RUN low) or PD: leakage only.
*
* Stage load (every node S1..S5 the same): the next stage's gates (WPI P + WNI N at LI), one tap or
* dummy tap (1.2u P + 0.6u N), one off PMOS drain (the NAND's RUN device or its dummy twin), one PD clamp
* drain, both inverter drains, and the wire estimate CW in the kit's cparasitic (corner factor of the kit).

.subckt goltick_ring PBIAS NBIAS RUN PD CLK_EN CLK GCLK VDD VSS VNW VSUB
.param wpi=2.6u wni=1.3u li=0.17u cw=1f
* Inverter sizes: at L = 0.13 um a starved stage hands over once its input crosses the next inverter's
* threshold, so the period follows V_th and the MOS corners moved it by 1.39 at a fixed current; at
* L = 0.17 um part of each edge is the inverter's own overdrive. A ring-only deck (kept outside the project)
* with ideal unit diodes fed at
* the vtoi's corner currents (43.4 / 50 / 59.8 uA): 378 to 579 MHz over the ten corner-supply runs
* (488 MHz at tt) against 364 to 615 MHz at L = 0.13 um. Widths then set tt near the window's middle.

* PD_B for the PMOS clamps: minimum inverter, static.
xpdp PDB PD VDD VNW sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpdn PDB PD VSS VSUB sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* Stage 1: starved NAND(RUN, S5).
* starvers: exact copies of P_U (w=12u l=1u ng=2) and N_U (w=3u l=1u): 50 uA each, gm/I 6 to 7.6 /V.
xs1p VP1 PBIAS VDD VNW sg13_lv_pmos w=12u l=1u ng=2 ad=2.28p as=4.08p pd=13.52u ps=14.04u
xs1n VN1 NBIAS VSS VSUB sg13_lv_nmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
* feedback input: same sizes as every inverter, so S5 sees the same gate load as S1..S4.
xa1p S1 S5 VP1 VNW sg13_lv_pmos w={wpi} l={li} ad={wpi*0.34u} as={wpi*0.34u} pd={2*wpi+0.68u} ps={2*wpi+0.68u}
xa1n S1 S5 M1 VSUB sg13_lv_nmos w={wni} l={li} ad={wni*0.34u} as={wni*0.34u} pd={2*wni+0.68u} ps={2*wni+0.68u}
* RUN input: parallel PMOS parks S1 high; series NMOS (on while running) passes the starved pull-down.
xr1p S1 RUN VP1 VNW sg13_lv_pmos w={wpi} l={li} ad={wpi*0.34u} as={wpi*0.34u} pd={2*wpi+0.68u} ps={2*wpi+0.68u}
xr1n M1 RUN VN1 VSUB sg13_lv_nmos w={wni} l={li} ad={wni*0.34u} as={wni*0.34u} pd={2*wni+0.68u} ps={2*wni+0.68u}

* Stages 2 to 5: starved inverters, each with an off PMOS twin of the NAND's RUN device (gate on VDD).
xs2p VP2 PBIAS VDD VNW sg13_lv_pmos w=12u l=1u ng=2 ad=2.28p as=4.08p pd=13.52u ps=14.04u
xs2n VN2 NBIAS VSS VSUB sg13_lv_nmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xi2p S2 S1 VP2 VNW sg13_lv_pmos w={wpi} l={li} ad={wpi*0.34u} as={wpi*0.34u} pd={2*wpi+0.68u} ps={2*wpi+0.68u}
xi2n S2 S1 VN2 VSUB sg13_lv_nmos w={wni} l={li} ad={wni*0.34u} as={wni*0.34u} pd={2*wni+0.68u} ps={2*wni+0.68u}
xo2p S2 VDD VP2 VNW sg13_lv_pmos w={wpi} l={li} ad={wpi*0.34u} as={wpi*0.34u} pd={2*wpi+0.68u} ps={2*wpi+0.68u}

xs3p VP3 PBIAS VDD VNW sg13_lv_pmos w=12u l=1u ng=2 ad=2.28p as=4.08p pd=13.52u ps=14.04u
xs3n VN3 NBIAS VSS VSUB sg13_lv_nmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xi3p S3 S2 VP3 VNW sg13_lv_pmos w={wpi} l={li} ad={wpi*0.34u} as={wpi*0.34u} pd={2*wpi+0.68u} ps={2*wpi+0.68u}
xi3n S3 S2 VN3 VSUB sg13_lv_nmos w={wni} l={li} ad={wni*0.34u} as={wni*0.34u} pd={2*wni+0.68u} ps={2*wni+0.68u}
xo3p S3 VDD VP3 VNW sg13_lv_pmos w={wpi} l={li} ad={wpi*0.34u} as={wpi*0.34u} pd={2*wpi+0.68u} ps={2*wpi+0.68u}

xs4p VP4 PBIAS VDD VNW sg13_lv_pmos w=12u l=1u ng=2 ad=2.28p as=4.08p pd=13.52u ps=14.04u
xs4n VN4 NBIAS VSS VSUB sg13_lv_nmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xi4p S4 S3 VP4 VNW sg13_lv_pmos w={wpi} l={li} ad={wpi*0.34u} as={wpi*0.34u} pd={2*wpi+0.68u} ps={2*wpi+0.68u}
xi4n S4 S3 VN4 VSUB sg13_lv_nmos w={wni} l={li} ad={wni*0.34u} as={wni*0.34u} pd={2*wni+0.68u} ps={2*wni+0.68u}
xo4p S4 VDD VP4 VNW sg13_lv_pmos w={wpi} l={li} ad={wpi*0.34u} as={wpi*0.34u} pd={2*wpi+0.68u} ps={2*wpi+0.68u}

xs5p VP5 PBIAS VDD VNW sg13_lv_pmos w=12u l=1u ng=2 ad=2.28p as=4.08p pd=13.52u ps=14.04u
xs5n VN5 NBIAS VSS VSUB sg13_lv_nmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xi5p S5 S4 VP5 VNW sg13_lv_pmos w={wpi} l={li} ad={wpi*0.34u} as={wpi*0.34u} pd={2*wpi+0.68u} ps={2*wpi+0.68u}
xi5n S5 S4 VN5 VSUB sg13_lv_nmos w={wni} l={li} ad={wni*0.34u} as={wni*0.34u} pd={2*wni+0.68u} ps={2*wni+0.68u}
xo5p S5 VDD VP5 VNW sg13_lv_pmos w={wpi} l={li} ad={wpi*0.34u} as={wpi*0.34u} pd={2*wpi+0.68u} ps={2*wpi+0.68u}

* PD clamps: the starvers stop in PD (PBIAS at VDD, NBIAS at VSS), so the clamps hold the parked levels.
* Minimum devices: a clamp only holds leakage; its drain adds about 0.3 fF to the node.
xc1 S1 PDB VDD VNW sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xc2 S2 PD VSS VSUB sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xc3 S3 PDB VDD VNW sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xc4 S4 PD VSS VSUB sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xc5 S5 PDB VDD VNW sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* Tap: CLK = not S5, unstarved, so the gate's flops and the GCLK gate see sharp edges.
* 1.2u/0.6u drives about 15 fF (the gate's clock pins and the NAND below) in about 40 ps.
xtp CLK S5 VDD VNW sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xtn CLK S5 VSS VSUB sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
* Dummy taps on S1..S4: the same gate load as the tap (equal stage loads); outputs carry only their junctions.
xd1p D1 S1 VDD VNW sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xd1n D1 S1 VSS VSUB sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xd2p D2 S2 VDD VNW sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xd2n D2 S2 VSS VSUB sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xd3p D3 S3 VDD VNW sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xd3n D3 S3 VSS VSUB sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xd4p D4 S4 VDD VNW sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xd4n D4 S4 VSS VSUB sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* GCLK = CLK and CLK_EN: NAND2 then inverter, sized to drive the buffer's first stage (3.7 fF) and wire.
xgna GN CLK VDD VNW sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xgnb GN CLK_EN VDD VNW sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xgnc GN CLK GM VSUB sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xgnd GM CLK_EN VSS VSUB sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xgip GCLK GN VDD VNW sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xgin GCLK GN VSS VSUB sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* Wire estimates (kit cparasitic, scaled by its corner factor): CW on each ring node, 3 fF on CLK and GCLK.
xw1 S1 VSS cparasitic c={cw}
xw2 S2 VSS cparasitic c={cw}
xw3 S3 VSS cparasitic c={cw}
xw4 S4 VSS cparasitic c={cw}
xw5 S5 VSS cparasitic c={cw}
xwc CLK VSS cparasitic c=3f
xwg GCLK VSS cparasitic c=3f
.ends goltick_ring
