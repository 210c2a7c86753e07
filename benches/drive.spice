* bench drivers of Goltick's inputs
* logic inputs through a kit buffer on its own board supply, so the IP sees real edges
.subckt goltick_logic IN OUT VDRV
xbuf OUT IN VDRV 0 sg13g2_buf_1
.ends goltick_logic

* vref: a 0.2 V reference through 1 kohm, 2 pF at the pin
.subckt goltick_vref OUT vref=0.2
vsrc SRC 0 {vref}
rsrc SRC OUT 1k
cpin OUT 0 2p
.ends goltick_vref

* step limit: CTL high gives breakpoints at least every 21 ps, so a running ring is read at the step the
* period floor needs; CTL near 0.3 V gives about 0.5 ns, for the parked span before the ring starts; CTL low
* leaves the step free
.subckt goltick_steplimit CTL
aosc CTL TICK tick
.model tick d_osc(cntl_array=[0 0.15 0.25 0.35 0.6 1.5] freq_array=[1e5 1e5 1e9 1e9 12.5e9 12.5e9] duty_cycle=0.5
+ init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
adac [TICK] [TICKA] tickdac
.model tickdac dac_bridge(out_low=0 out_high=1 t_rise=1e-12 t_fall=1e-12)
rtick TICKA 0 1meg
.ends goltick_steplimit
