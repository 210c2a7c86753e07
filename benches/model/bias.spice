* model: bias blocks at their operating point, with VREF and with VREF at 0 V, and the noise on PBIAS and NBIAS
.include {header}
.include {netlist}
.include {root}/benches/drive.spice

vdd VDD 0 {{vdd}}
vnw VNW 0 {{vdd}}
vsub VSUB 0 0
* .noise needs an input source with an AC value; the held-low SLEEP carries it
vsleep SLEEP 0 dc 0 ac 1

* the bias as the top wires it, I_REF read between the blocks
xref VREF goltick_vref
xvtoi VREF SLEEP PBIAS IREFV VDD 0 VNW VSUB goltick_vtoi
vir IREF IREFV 0
xmirror IREF SLEEP PBIAS NBIAS BIAS_OK VDD 0 VNW VSUB goltick_mirror

* a copy with VREF at 0 V: the PTAT share alone
xref0 VREF0 goltick_vref vref=0
xvtoi0 VREF0 SLEEP PBIAS0 IREFV0 VDD 0 VNW VSUB goltick_vtoi
vir0 IREF0 IREFV0 0
xmirror0 IREF0 SLEEP PBIAS0 NBIAS0 BIAS_OK0 VDD 0 VNW VSUB goltick_mirror

.control
set num_threads=1
op
let iref = i(vir)
let iptat = i(vir0)
let vfb = v(xvtoi.fb)
let pbias = v(pbias)
let nbias = v(nbias)
let bias_ok = v(bias_ok)
print iref iptat vfb pbias nbias bias_ok
set wr_singlescale
set wr_vecnames
option numdgt=9
noise v(pbias) vsleep dec 10 1e5 1e9
setplot noise1
wrdata noise_pbias.dat onoise_spectrum
noise v(nbias) vsleep dec 10 1e5 1e9
setplot noise3
wrdata noise_nbias.dat onoise_spectrum
.endc
.end
