* goltick_buffer

.subckt goltick_buffer IN OUT VDD VSS VNW VSUB

* taper by e, p twice n
* about 3.7 fF of input, the ring's GCLK gate drives it
xp1 N1 IN VDD VNW sg13_lv_pmos w=1.24u l=0.13u ng=1 ad=0.42p as=0.42p pd=3.16u ps=3.16u
xn1 N1 IN VSS VSUB sg13_lv_nmos w=0.62u l=0.13u ng=1 ad=0.21p as=0.21p pd=1.92u ps=1.92u
* about 10 fF
xp2 N2 N1 VDD VNW sg13_lv_pmos w=3.36u l=0.13u ng=2 ad=0.64p as=1.14p pd=4.1u ps=5.04u
xn2 N2 N1 VSS VSUB sg13_lv_nmos w=1.68u l=0.13u ng=1 ad=0.57p as=0.57p pd=4.04u ps=4.04u
* about 30 fF
xp3 N3 N2 VDD VNW sg13_lv_pmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.5u ps=17.1u
xn3 N3 N2 VSS VSUB sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.4u
* about 88 fF, into 200 fF: 120 uA at 500 MHz, the chain itself about 110 uA more
xp4 OUT N3 VDD VNW sg13_lv_pmos w=30.4u l=0.13u ng=8 ad=5.78p as=6.92p pd=33.4u ps=41.6u
xn4 OUT N3 VSS VSUB sg13_lv_nmos w=14u l=0.13u ng=4 ad=2.66p as=3.71p pd=15.5u ps=23.1u

* rail decoupling, cmim units of 30u x 30u (1.36 pF)
* one unit direct, the edge's local charge
xcx VDD VSS cap_cmim w=30u l=30u m=1
* 41 units behind 6 ohm damp the loop at 1 to 2 nH
xca VDD DA cap_cmim w=30u l=30u m=41
xra DA VSS VSUB rppd w=50u l=0.88u
* 62 units behind 30 ohm damp it at 5 to 10 nH
xcb VDD DB cap_cmim w=30u l=30u m=62
xrb DB VSS VSUB rppd w=10u l=0.88u

* tie clamps, one way each
* diode-connected, they carry nothing at zero bias and conduct only toward forward bias
* source on the shared strip, so the smaller junction faces the source net
* sized for about 1 uA at 0.4 V at ss -40 C
xkw VNW VNW VDD VNW sg13_lv_pmos w=10u l=0.13u ng=2 ad=3.4p as=1.9p pd=21.4u ps=10.8u
xks VSUB VSUB VSS VSUB sg13_lv_nmos w=10u l=0.13u ng=2 ad=3.4p as=1.9p pd=21.4u ps=10.8u
.ends goltick_buffer
