# Maps rtl/goltick_gate.sv onto the kit's standard cells (sg13g2_stdcell, typical
# Liberty, 1.20 V 25 C). Run from the repository root: yosys -c synth/goltick_gate.tcl
# Writes, under $GATE_BUILD (default build/gate):
#   goltick_gate.json   the mapped netlist, read by scripts/gate_netlist.py
#   goltick_gate.v      the same netlist in Verilog, for gate-level simulation
#   goltick_gate.stat   cell counts and area
# Set TMPDIR=/tmp if abc hangs.

set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
if {[info exists ::env(GATE_BUILD)]} {
    set out $::env(GATE_BUILD)
} else {
    set out build/gate
}
file mkdir $out

# Three RTL modules are read as black boxes. Two are mapped onto kit cells by this
# small map. RUN needs a flop with both an asynchronous set and clear, which Yosys does
# not infer (sg13g2_sdfbbp_1, scan enable and scan data low, Q_N unused). The request
# is the kit's reset latch with its data high. The timeout has no map: it stays an
# instance of goltick_gate_delay, the project's hand-written cell, which
# scripts/gate_netlist.py writes with the cell's own pins.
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

# The kit's cells as black boxes, then the RTL.
yosys read_liberty -lib $lib
yosys read_slang --blackboxed-module goltick_gate_srff --blackboxed-module goltick_gate_latch \
    --blackboxed-module goltick_gate_delay rtl/goltick_gate.sv
yosys hierarchy -check -top goltick_gate

yosys synth -top goltick_gate -flatten
yosys techmap -map %cell_map
# The counter's enable (not DONE) becomes one kit clock gate, sg13g2_lgcp_1 (latch
# open while CLK is low, GCLK = CLK and the latched enable), in front of the three
# COUNT flops, so that they stop toggling once DONE is set (DONE's own enable folds
# into its D, so its flop stays on CLK). clockgate -liberty finds no
# clock gate in the kit's Liberty, so the cell and its pins are named here.
yosys clockgate -pos sg13g2_lgcp_1 GATE:CLK:GCLK -min_net_size 3
yosys dfflibmap -liberty $lib
yosys abc -liberty $lib
yosys opt_clean
# One tie cell for every constant input (RUN's D, scan data and scan enable, the
# request's data).
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
yosys check -assert -noinit

yosys tee -q -o $out/goltick_gate.stat stat -liberty $lib
yosys write_json $out/goltick_gate.json
yosys write_verilog -noattr -noexpr $out/goltick_gate.v
