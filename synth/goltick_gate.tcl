set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
if {[info exists ::env(GATE_BUILD)]} {
    set out $::env(GATE_BUILD)
} else {
    set out build/gate
}
file mkdir $out

# yosys infers no flop with both an asynchronous set and clear, so run's flop (sg13g2_sdfbbp_1, scan off) and
# the request latch (sg13g2_dlhrq_1, data high) are mapped here by hand; the timeout stays an instance of
# goltick_gate_delay
set map_text {
module goltick_gate_srff (input clk, input d, input set_n, input clr_n, output q);
  sg13g2_sdfbbp_1 _TECHMAP_REPLACE_ (
    .CLK(clk), .D(d), .SCD(1'b0), .SCE(1'b0),
    .SET_B(set_n), .RESET_B(clr_n), .Q(q), .Q_N());
endmodule

module goltick_gate_latch (input set, input clr_n, output q);
  sg13g2_dlhrq_1 _TECHMAP_REPLACE_ (.D(1'b1), .GATE(set), .RESET_B(clr_n), .Q(q));
endmodule
}
set map_file [file tempfile map_path goltick_gate_map.v]
puts $map_file $map_text
close $map_file
yosys read_verilog $map_path
file delete $map_path
yosys design -stash cell_map

# kit cells as black boxes, then the rtl
yosys read_liberty -lib $lib
yosys read_slang --blackboxed-module goltick_gate_srff --blackboxed-module goltick_gate_latch \
    --blackboxed-module goltick_gate_delay rtl/goltick_gate.sv
yosys hierarchy -check -top goltick_gate

yosys synth -top goltick_gate -flatten
yosys techmap -map %cell_map
# the counter's enable becomes one sg13g2_lgcp_1 in front of the three count flops; clockgate -liberty finds no
# clock gate in the kit's liberty, so the cell and its pins are named here
yosys clockgate -pos sg13g2_lgcp_1 GATE:CLK:GCLK -min_net_size 3
yosys dfflibmap -liberty $lib
# abc can hang unless TMPDIR=/tmp
yosys abc -liberty $lib
yosys opt_clean
# one tie cell for every constant input
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
yosys check -assert -noinit

yosys tee -q -o $out/goltick_gate.stat stat -liberty $lib
yosys write_json $out/goltick_gate.json
yosys write_verilog -noattr -noexpr $out/goltick_gate.v
