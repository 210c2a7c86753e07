* goltick_balance
* The starvers leave triode for saturation when the ring starts and give a third of their channel charge to the
* filtered PBIAS and NBIAS. Long dummies on the same gates make the opposite move on RUN, so the filters see
* little net charge. Channel charge goes as W x L and current as W / L: a third of the starvers' W x L at
* about a fortieth of one starver's current.
.subckt goltick_balance PBIAS NBIAS RUN VDD VSS VNW VSUB

* run, buffered twice
xb1p RB RUN VDD VNW sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb1n RB RUN VSS VSUB sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb2p RD RB VDD VNW sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb2n RD RB VSS VSUB sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* dummies: saturated while parked, in triode at no current while running
* 20 um2, a third of the five pmos starvers' 60 um2
xdp RD PBIAS VDD VNW sg13_lv_pmos w=2u l=10u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 5 um2, a third of the five nmos starvers' 15 um2
xdn RB NBIAS VSS VSUB sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends goltick_balance
