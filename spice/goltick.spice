* goltick: the top of the IP, wiring only (no devices).
* Pins: VDD VSS (sources of every block), VNW (n-well ties), VSUB (substrate ties and resistor bodies),
*       VREF (0.2 V reference, op-amp input only), EN (1 runs the clock), PD (1 powers down at once, overrides EN),
*       CLK_OUT (the clock, rail to rail, into 200 fF).
* The gate's kit cells tie their wells to VDD and VSS: the one exception to the tie rule (architecture, Blocks item 5).
.subckt goltick VDD VSS VNW VSUB VREF EN PD CLK_OUT
xvtoi VREF PD PBIAS IREF VDD VSS VNW VSUB goltick_vtoi
xmirror IREF PD PBIAS NBIAS BIAS_OK VDD VSS VNW VSUB goltick_mirror
xring PBIAS NBIAS RUN PD CLK_EN CLK GCLK VDD VSS VNW VSUB goltick_ring
xgate CLK EN PD BIAS_OK RUN CLK_EN VDD VSS goltick_gate
xbuffer GCLK CLK_OUT VDD VSS VNW VSUB goltick_buffer
.ends goltick
