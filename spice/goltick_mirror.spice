* goltick_mirror: wide-swing cascoded PMOS mirror of the Goltick bias (IHP SG13G2, 1.2 V sg13_lv MOS)
*
* goltick_vtoi sinks I_REF from IREF. The reference leg (P_U = XMPU under its cascode XMPC, P_U's gate
* = the cascode's drain = IREF) carries it; a P_U copy (XMPN) under the same cascode feeds the NMOS
* diode N_U (XMNU), which gives NBIAS. PBIAS (= IREF) and NBIAS leave through RC low-passes for the
* ring's uncascoded starvers and goltick_vtoi's op-amp. Goltick architecture, Blocks item 2; design
* review R6, R7, R8.
*
* Ports: IREF    reference-leg node, sunk by goltick_vtoi (about VDD - V_SG(P_U))
*        PD      1 = power down at once: PBIAS and IREF to VDD, NBIAS and its raw node to VSS,
*                BIAS_OK low, start-up off, every leg cut
*        PBIAS   filtered P_U gate node    NBIAS   filtered N_U gate node
*        BIAS_OK CMOS output (inverter XMOP/XMON): rises once the bias and its filters have settled
*        VDD VSS sources; VNW every PMOS bulk; VSUB every NMOS bulk and resistor body
*
* Legs (design review R6); plain ngspice on the kit's models, bench with a stand-in vtoi (50 uA)
* and with goltick_vtoi itself (I_REF 43.5 uA at ss, 50.0 uA at tt, 60 uA at ff)
*   reference leg XMPU/XMPC                 I_REF            50.0 uA at tt
*   NBIAS leg XMPN/XMPNC/XMNU               I_REF            50.0 uA at tt
*   cascode-gate leg, feeder XMPF/XMNW      0.116 I_REF       5.8 uA at tt
*   cascode-gate leg, diode XMPD/RS/XMNK    mirror of feeder  6.0 uA at tt (4.7..7.8 uA over corners)
*   start-up XMS1/XMS2                      0 once released   (leakage 0.4 nA tt, 22 nA ff 95 C 1.32 V)
*   start-up latch, timer, BIAS_OK logic    0 once settled    (leakage)
*   block total from VDD and VNW at tt: 111.8 uA, 134 uW (the reference leg included)
*
* Measured, PD falling with ring loads on PBIAS and NBIAS (five P_U and five N_U copies), at the five
* project corners, on the first cut (filter capacitors 800 um2, corners 72.8..85.8 kHz; the present
* filters' corners are 6 to 8 % lower, so each count of time constants below is 6 to 8 % fewer of the present ones):
*   BIAS_OK after the reference-leg current is within 10 % of final, at 1.08 and 1.32 V: at ss -40 C
*   1.08 V 8.5 tau (stand-in vtoi) and 9.4 tau (goltick_vtoi); least of all runs 7.3 tau (ff -40 C
*   1.08 V, goltick_vtoi); PBIAS and NBIAS within 0.1 mV before it in every run; 13..31 us after PD
*   every device in saturation at ss -40 C 1.08 V: V_DS at least 58 mV above PSP's V_DSsat
*   gm/I of the current-setting devices (P_U, N_U and their copies): 4.7..7.8 /V
*   PD at ff 95 C 1.32 V: 50 nA from VDD and VNW with the stand-in; 117 nA with goltick_vtoi, 67 nA
*   of it flowing through the IREF clamp into goltick_vtoi's own leakage
* Limit: at 95 C and 1.08 V the NBIAS leg does not fit: at ss, V_DSsat(P_U) 0.32 V + V_DSsat of the
* cascode in weak inversion 0.16 V + V_GS(N_U) 0.63 V = 1.10 V. The P_U copy stays saturated and the
* cascode runs up to 77 mV (ss, 50 uA) and 39 mV (ff, goltick_vtoi) below its V_DSsat; the leg's
* current moves 0.3 % at most.
*
.subckt goltick_mirror IREF PD PBIAS NBIAS BIAS_OK VDD VSS VNW VSUB

* ---- PD_B: local inverter, minimum size (drives gates only)
XMPDI PDB PD VDD VNW sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMNDI PDB PD VSS VSUB sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ---- reference leg: P_U (fixed unit, 50 uA at V_SG 0.67 V tt) under a wide cascode
XMPU AR IREF VDD VNW sg13_lv_pmos w=12u l=1u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
* cascode: W/L 160 puts it in weak inversion, so V_DSsat 0.10..0.16 V; that is what lets the NBIAS leg
* below fit at ss -40 C 1.08 V (V_SD(P_U) + V_SD(cascode) + V_GS(N_U) under VDD)
XMPC IREF VCP AR VNW sg13_lv_pmos w=80u l=0.5u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.64u

* ---- NBIAS leg: P_U copy and the same cascode, so its V_SD matches P_U's and it carries I_REF
XMPN AN IREF VDD VNW sg13_lv_pmos w=12u l=1u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XMPNC NBR VCP AN VNW sg13_lv_pmos w=80u l=0.5u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.64u
* N_U diode (fixed unit): gives NBIAS raw
XMNU NBR NBR VSS VSUB sg13_lv_nmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* ---- cascode gate VCP = VDD - V_SG(XMPD) - I_B R_S, with V_A = VCP + V_SG(cascode)
* XMPF is a P_U copy (1.2u/12u of I_REF); XMPD is the same device at about the same current, so
* V_SG(XMPD) follows V_SG(P_U) (-12..+28 mV over the corners), and I_B R_S (0.14..0.20 V) puts
* V_SD of P_U and its copy 46..120 mV above V_DSsat from -40 to 95 C (1.08 and 1.32 V). I_B is
* proportional to I_REF (1/rsil) and R_S is rppd, so their product follows the rsil/rppd ratio only.
XMPF NW IREF VDD VNW sg13_lv_pmos w=1.2u l=1u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMPD D1 D1 VDD VNW sg13_lv_pmos w=1.2u l=1u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XRS D1 VCP VSUB rppd w=0.5e-6 l=55e-6
* NMOS pair in weak inversion (gm/I 18..31 /V, V_DSsat 0.09..0.14 V): the sink XMNK sits at VCP,
* 0.20 V at ss 1.08 V, where an N_U copy (V_DSsat 0.23 V at ss -40 C) would leave saturation. These set
* only the cascode gate: their noise reaches the leg currents through the cascodes' gds and the
* filters. XMWS/XMKS cut them in PD (XMNK alone leaked 150 nA at ff 95 C with VCP at VDD);
* XMWS keeps the pair matched.
XMNW NW NW KW VSUB sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMWS KW PDB VSS VSUB sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNK VCP NW KS VSUB sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMKS KS PDB VSS VSUB sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ---- RC low-passes: rppd in series (+170 ppm/K, +-10 % over the corners), thin-oxide MOS
* capacitors to the rail on the filtered node, 3000 um2 each (about 31 pF; the ring's five P_U
* starvers add about 1 pF). Sized 3.75 times the first cut's 800 um2 with 3.4 times less resistance,
* so that the ring's start kicks the filtered nodes less (the wake bench's bias_lag figure: 1.11 % with
* 800 um2, 0.44 to 0.53 % with 2000 um2 at tt over 1.08 to 1.32 V);
* corners, AC from IREF to PBIAS and from NBR to NBIAS with a 50 uA stand-in sink and the ring loads:
* 68.6..79.0 kHz over the five corners (tt 73.8 and 73.6 kHz).
* Gate leakage of the capacitors flows through the resistors: on the first cut (800 um2) PBIAS sat
* 2.9 mV above IREF and NBIAS 3.8 mV below its raw node at ff 95 C 1.32 V (starver currents 1.5 to
* 2 % low there) and 0.3 mV at ss -40 C; leakage times resistance grows by 3.75/3.4 with this sizing.
XRFP IREF PBIAS VSUB rppd w=0.5e-6 l=117e-6
XMCP VDD PBIAS VDD VNW sg13_lv_pmos w=300u l=10u ng=30 ad=57p as=66.3p pd=311.4u ps=363.3u
XRFN NBR NBIAS VSUB rppd w=0.5e-6 l=120e-6
XMCN VSS NBIAS VSS VSUB sg13_lv_nmos w=300u l=10u ng=30 ad=57p as=66.3p pd=311.4u ps=363.3u

* ---- PD clamps, both sides of each filter, and the cascode gate to VDD
XMSI IREF PDB VDD VNW sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSP PBIAS PDB VDD VNW sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMSC VCP PDB VDD VNW sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSR NBR PD VSS VSUB sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSN NBIAS PD VSS VSUB sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSW NW PD VSS VSUB sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ---- start-up: while the latch is set (X low, GS high), XMS1/XMS2 pull IREF down, so that P_U
* conducts (up to 120..350 uA) and PBIAS falls through its filter to where goltick_vtoi's tail
* (a P_U copy on PBIAS) conducts. XMDET, a P_U copy on the filtered PBIAS like that
* tail (1/10 of P_U in saturation), releases the latch against the weak XMPDN once the tail
* carries 7..23 uA equivalent.
* Released: GS low, XMPDN off, X at VDD through XMDET, no path conducts.
* PD resets the latch (XMXR) and holds GS low (NOR), so nothing flows in PD.
* XMRA re-arms it if the bias dies: its V_GS = IREF - NBIAS_raw is at most 0.18 V when running
* (4.5 nA at ff 95 C 1.32 V) and near VDD when the bias is dead.
XMS1 IREF GS SEN1 VSUB sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS2 SEN1 GS VSS VSUB sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMDET X PBIAS VDD VNW sg13_lv_pmos w=1.2u l=1u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMPDN X GS VSS VSUB sg13_lv_nmos w=0.15u l=2.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMXR X PD VSS VSUB sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMRA X IREF NBR VSUB sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* GS = nor(X, PD)
XMGP1 GP PD VDD VNW sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMGP2 GS X GP VNW sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMGN1 GS X VSS VSUB sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMGN2 GS PD VSS VSUB sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ---- BIAS_OK timer: T is held at VDD while the latch is set (X low, which includes PD) and is
* then discharged by a 1/600-size N_U copy on the filtered NBIAS into a PMOS capacitor to VDD
* (500 um2, no voltage across it in PD). The discharge current follows the filter, so the delay
* counts from the bias coming up; sized at ss -40 C 1.08 V to 8.5 filter time constants there, so
* that the least over the corners and supplies stays above 7.
* Once T is low only leakage flows.
XMT1 T NBIAS TS1 VSUB sg13_lv_nmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMT2 TS1 NBIAS TS2 VSUB sg13_lv_nmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMT3 TS2 NBIAS VSS VSUB sg13_lv_nmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMCT VDD T VDD VNW sg13_lv_pmos w=50u l=10u ng=5 ad=11p as=11p pd=62.2u ps=62.2u
XMTR T X VDD VNW sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* Schmitt trigger on the slow ramp of T: one clean edge
XMST1 SP T VDD VNW sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMST2 Y T SP VNW sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMST3 SP Y VSS VNW sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMST4 Y T SN VSUB sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMST5 SN T VSS VSUB sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMST6 SN Y VDD VSUB sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* W = nand(Y, PD_B): BIAS_OK low at once in PD
XMWP1 W Y VDD VNW sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMWP2 W PDB VDD VNW sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMWN1 W Y WN VSUB sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMWN2 WN PDB VSS VSUB sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* output inverter
XMOP BIAS_OK W VDD VNW sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMON BIAS_OK W VSS VSUB sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

.ends goltick_mirror
