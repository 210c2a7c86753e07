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

* step limit: with CTL at 1.2 V a 1 V sine of ffast on a capacitor holds the truncation-error step near 13 ps at
* 6.5 GHz and 10 ps at 8.5 GHz under gear integration, so a running ring is read at the step its period floor
* needs; with CTL at 0.3 V a 1.5 GHz sine holds it near 60 ps, for a parked bias about to release the ring; with
* CTL low the step is free.
* breakpoints would do it too, but each one restarts the step small and cost five times the steps
.subckt goltick_steplimit CTL ffast=6.5e9
bfast FAST 0 v = max(0, min(1, (v(CTL) - 0.6) / 0.6)) * sin(6.283185 * {ffast} * time)
cfast FAST 0 1p
bslow SLOW 0 v = max(0, min(min(1, v(CTL) / 0.15), (0.6 - v(CTL)) / 0.15)) * sin(6.283185 * 1.5e9 * time)
cslow SLOW 0 1p
.ends goltick_steplimit
