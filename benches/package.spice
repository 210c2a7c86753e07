* goltick package pins
* 200 mohm and L in series, 3 pF from the pad to board ground
.subckt goltick_pin BOARD PAD GND lpin=2n
rpin BOARD MID 0.2
lpin MID PAD {lpin}
cpad PAD GND 3p
.ends goltick_pin
.subckt goltick_ideal BOARD PAD
rpin BOARD PAD 1u
.ends goltick_ideal
