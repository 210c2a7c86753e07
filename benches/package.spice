* Package models of Goltick's supply and tie pins (specification: 2 nH, 200 mohm and 3 pF on each supply and tie pin).
* goltick_pin:   board source - 200 mohm - L - pad, 3 pF from the pad to board ground (VSS's board node, 0).
* goltick_ideal: the board source wired to the pad.
* Strapped ties (comparison only): a bench wires VNW's pad to VDD's pad and VSUB's pad to VSS's pad, so that the
* ties share those two package models; VNW and VSUB still come from the board nets of VDD and VSS (R9).
.subckt goltick_pin BOARD PAD GND lpin=2n
rpin BOARD MID 0.2
lpin MID PAD {lpin}
cpad PAD GND 3p
.ends goltick_pin
.subckt goltick_ideal BOARD PAD
rpin BOARD PAD 1u
.ends goltick_ideal
