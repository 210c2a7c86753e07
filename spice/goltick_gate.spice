* Generated file, do not edit: written by scripts/gate_netlist.py from the Yosys netlist goltick_gate.json,
* the mapping of rtl/goltick_gate.sv by synth/goltick_gate.tcl (Yosys 0.69+post) onto the kit's sg13g2_stdcell cells.
* Pins connect by name in the order of the kit's cell SPICE .subckt lines.
* The kit's cells tie their wells to VDD and VSS (the gate is the exception
* to the tie rule). Include the kit's sg13g2_stdcell.spice beside this file.
* 19 cells, 286 MOS: and2_1 x1 dfrbpq_1 x5 inv_1 x4 lgcp_1 x1 nand2_1 x2 nor2b_1 x1 o21ai_1 x1 sdfbbp_1 x1 tielo x1 xnor2_1 x1 xor2_1 x1

.subckt goltick_gate CLK EN PD BIAS_OK RUN CLK_EN VDD VSS
xinv_1 n9 count0 VDD VSS sg13g2_inv_1
xinv_1_2 n11 count2 VDD VSS sg13g2_inv_1
xinv_1_3 n13 done VDD VSS sg13g2_inv_1
xinv_1_4 n14 CLK VDD VSS sg13g2_inv_1
xnand2_1 n16 count1 count0 VDD VSS sg13g2_nand2_1
xxor2_1 n17 count1 count0 VDD VSS sg13g2_xor2_1
xxnor2_1 n18 count2 n16 VDD VSS sg13g2_xnor2_1
xo21ai_1 n19 n11 n16 n13 VDD VSS sg13g2_o21ai_1
xok ok PD BIAS_OK VDD VSS sg13g2_nor2b_1
xnand2_1_2 n21 EN ok VDD VSS sg13g2_nand2_1
xand2_1 n22 done RUN VDD VSS sg13g2_and2_1
xlgcp_1 n23 CLK n13 VDD VSS sg13g2_lgcp_1
xcount0 count0 n23 n9 RUN VDD VSS sg13g2_dfrbpq_1
xcount1 count1 n23 n17 RUN VDD VSS sg13g2_dfrbpq_1
xcount2 count2 n23 n18 RUN VDD VSS sg13g2_dfrbpq_1
xdone done CLK n19 RUN VDD VSS sg13g2_dfrbpq_1
xclk_en CLK_EN n14 n22 ok VDD VSS sg13g2_dfrbpq_1
xtielo n24 VDD VSS sg13g2_tielo
xrun RUN nc_run_q_n CLK n24 ok n24 n24 n21 VDD VSS sg13g2_sdfbbp_1
.ends goltick_gate
