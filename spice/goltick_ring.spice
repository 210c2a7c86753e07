* goltick_ring
* stage load on each of S1 to S5, gate, junction and wire shares:
*   gate      next inverter with its Miller share, one tap or dummy tap
*   junction  both inverter drains, the off PMOS twin, the PD clamp
*   wire      drawn, folded row at 5 um pitch, every other stage mirrored, one Metal3 lane;
*             the extracted netlist carries it, so the schematic has none
.subckt goltick_ring PBIAS NBIAS RUN PD CLK_EN CLK GCLK VDD VSS VNW VSUB
* L = 0.17 um: part of each edge is the inverter's own overdrive, so the MOS corners move the
* period less than at 0.13 um, where it follows the next stage's threshold
.param wpi=3.42u wni=1.71u li=0.17u

* pd_b for the pmos clamps
xpdp PDB PD VDD VNW sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpdn PDB PD VSS VSUB sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* stage 1, starved nand of RUN and S5
* starvers are exact copies of P_U and N_U, 50 uA each
xs1p VP1 PBIAS VDD VNW sg13_lv_pmos w=12u l=1u ng=2 ad=2.28p as=4.08p pd=13.52u ps=14.04u
xs1n VN1 NBIAS VSS VSUB sg13_lv_nmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xa1p S1 S5 VP1 VNW sg13_lv_pmos w={wpi} l={li} ad={wpi*0.34u} as={wpi*0.34u} pd={2*wpi+0.68u} ps={2*wpi+0.68u}
xa1n S1 S5 M1 VSUB sg13_lv_nmos w={wni} l={li} ad={wni*0.34u} as={wni*0.34u} pd={2*wni+0.68u} ps={2*wni+0.68u}
* RUN low parks S1 high through the parallel pmos
xr1p S1 RUN VP1 VNW sg13_lv_pmos w={wpi} l={li} ad={wpi*0.34u} as={wpi*0.34u} pd={2*wpi+0.68u} ps={2*wpi+0.68u}
xr1n M1 RUN VN1 VSUB sg13_lv_nmos w={wni} l={li} ad={wni*0.34u} as={wni*0.34u} pd={2*wni+0.68u} ps={2*wni+0.68u}

* stage 2, with the off twin of the RUN pmos
xs2p VP2 PBIAS VDD VNW sg13_lv_pmos w=12u l=1u ng=2 ad=2.28p as=4.08p pd=13.52u ps=14.04u
xs2n VN2 NBIAS VSS VSUB sg13_lv_nmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xi2p S2 S1 VP2 VNW sg13_lv_pmos w={wpi} l={li} ad={wpi*0.34u} as={wpi*0.34u} pd={2*wpi+0.68u} ps={2*wpi+0.68u}
xi2n S2 S1 VN2 VSUB sg13_lv_nmos w={wni} l={li} ad={wni*0.34u} as={wni*0.34u} pd={2*wni+0.68u} ps={2*wni+0.68u}
xo2p S2 VDD VP2 VNW sg13_lv_pmos w={wpi} l={li} ad={wpi*0.34u} as={wpi*0.34u} pd={2*wpi+0.68u} ps={2*wpi+0.68u}

* stage 3
xs3p VP3 PBIAS VDD VNW sg13_lv_pmos w=12u l=1u ng=2 ad=2.28p as=4.08p pd=13.52u ps=14.04u
xs3n VN3 NBIAS VSS VSUB sg13_lv_nmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xi3p S3 S2 VP3 VNW sg13_lv_pmos w={wpi} l={li} ad={wpi*0.34u} as={wpi*0.34u} pd={2*wpi+0.68u} ps={2*wpi+0.68u}
xi3n S3 S2 VN3 VSUB sg13_lv_nmos w={wni} l={li} ad={wni*0.34u} as={wni*0.34u} pd={2*wni+0.68u} ps={2*wni+0.68u}
xo3p S3 VDD VP3 VNW sg13_lv_pmos w={wpi} l={li} ad={wpi*0.34u} as={wpi*0.34u} pd={2*wpi+0.68u} ps={2*wpi+0.68u}

* stage 4
xs4p VP4 PBIAS VDD VNW sg13_lv_pmos w=12u l=1u ng=2 ad=2.28p as=4.08p pd=13.52u ps=14.04u
xs4n VN4 NBIAS VSS VSUB sg13_lv_nmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xi4p S4 S3 VP4 VNW sg13_lv_pmos w={wpi} l={li} ad={wpi*0.34u} as={wpi*0.34u} pd={2*wpi+0.68u} ps={2*wpi+0.68u}
xi4n S4 S3 VN4 VSUB sg13_lv_nmos w={wni} l={li} ad={wni*0.34u} as={wni*0.34u} pd={2*wni+0.68u} ps={2*wni+0.68u}
xo4p S4 VDD VP4 VNW sg13_lv_pmos w={wpi} l={li} ad={wpi*0.34u} as={wpi*0.34u} pd={2*wpi+0.68u} ps={2*wpi+0.68u}

* stage 5
xs5p VP5 PBIAS VDD VNW sg13_lv_pmos w=12u l=1u ng=2 ad=2.28p as=4.08p pd=13.52u ps=14.04u
xs5n VN5 NBIAS VSS VSUB sg13_lv_nmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xi5p S5 S4 VP5 VNW sg13_lv_pmos w={wpi} l={li} ad={wpi*0.34u} as={wpi*0.34u} pd={2*wpi+0.68u} ps={2*wpi+0.68u}
xi5n S5 S4 VN5 VSUB sg13_lv_nmos w={wni} l={li} ad={wni*0.34u} as={wni*0.34u} pd={2*wni+0.68u} ps={2*wni+0.68u}
xo5p S5 VDD VP5 VNW sg13_lv_pmos w={wpi} l={li} ad={wpi*0.34u} as={wpi*0.34u} pd={2*wpi+0.68u} ps={2*wpi+0.68u}

* pd clamps on the parked levels, leakage only
xc1 S1 PDB VDD VNW sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xc2 S2 PD VSS VSUB sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xc3 S3 PDB VDD VNW sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xc4 S4 PD VSS VSUB sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xc5 S5 PDB VDD VNW sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* clk tap, unstarved for sharp edges into the gate
xtp CLK S5 VDD VNW sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xtn CLK S5 VSS VSUB sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
* dummy taps, so every node sees the same gate load
xd1p D1 S1 VDD VNW sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xd1n D1 S1 VSS VSUB sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xd2p D2 S2 VDD VNW sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xd2n D2 S2 VSS VSUB sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xd3p D3 S3 VDD VNW sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xd3n D3 S3 VSS VSUB sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xd4p D4 S4 VDD VNW sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xd4n D4 S4 VSS VSUB sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* gclk = clk and clk_en
xgna GN CLK VDD VNW sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xgnb GN CLK_EN VDD VNW sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xgnc GN CLK GM VSUB sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xgnd GM CLK_EN VSS VSUB sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xgip GCLK GN VDD VNW sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xgin GCLK GN VSS VSUB sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
.ends goltick_ring
