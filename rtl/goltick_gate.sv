// goltick_gate: starts and stops the ring and passes its clock after eight edges.
//
// Architecture, Blocks item 5, and its mode table; design review R1, R2, R3, R8.
//   clk      the ring's CLK: low while the ring is parked, first rising edge half a
//            period after RUN rises.
//   en       1 runs the clock.
//   pd       1 powers down at once, over everything.
//   bias_ok  1 once the bias and its filters have settled (goltick_mirror).
//   run      to the ring's stage-1 NAND. Set at once by EN with BIAS_OK (the ring is
//            parked, so this cuts nothing); cleared on a rising edge of CLK with EN
//            low (stage 1 is high then, so the last pulse is whole).
//   clk_en   to the ring's output gate, GCLK = CLK and CLK_EN. Rises on the falling
//            edge of CLK after the eighth rising edge, so GCLK passes CLK from its
//            ninth rising edge on; falls on the falling edge of CLK after RUN falls.
//            It changes only while CLK is low, so GCLK never carries a runt pulse.
//
// PD high or BIAS_OK low clears RUN, CLK_EN and the counter asynchronously, whatever
// state the flops power up in. The counter is held clear while RUN is low, so it
// counts eight edges again at the next wake.
//
// Mapping (the gate's synthesis script, on the kit's typical Liberty): RUN is the
// kit's one flop with both set and clear (its scan input tied off); the three COUNT
// flops sit behind the kit's clock gate, enabled by not DONE, while DONE holds itself
// (D = DONE or COUNT = 7); CLK_EN is a reset flop on the inverted CLK.

`timescale 1ns / 1ps

module goltick_gate (
    input  logic clk,
    input  logic en,
    input  logic pd,
    input  logic bias_ok,
    output logic run,
    output logic clk_en
);

  // OK: the bias has settled and the block is not powered down. Its low level
  // clears RUN and CLK_EN, and through RUN the counter.
  logic ok;
  assign ok = bias_ok & ~pd;

  // Wake request: EN sets RUN at once, but only with OK.
  logic wake;
  assign wake = en & ok;

  // RUN: set while WAKE is high, cleared while OK is low (the two never meet, as
  // WAKE implies OK), and otherwise cleared by a rising edge of CLK (D = 0).
  goltick_gate_srff u_run (
      .clk  (clk),
      .d    (1'b0),
      .set_n(~wake),
      .clr_n(ok),
      .q    (run)
  );

  // Edge counter: counts rising edges of CLK while RUN is high, held clear while RUN
  // is low. The eighth edge sets DONE (COUNT wraps to 0), and DONE stops the counter.
  // The synthesis script turns the enable (not DONE) into the kit's clock gate, so
  // the COUNT flops see no clock once the gate passes CLK.
  logic [2:0] count;
  logic       done;
  always_ff @(posedge clk or negedge run) begin
    if (!run) begin
      count <= 3'd0;
      done  <= 1'b0;
    end else if (!done) begin
      count <= count + 3'd1;
      done  <= &count;
    end
  end

  // CLK_EN: takes DONE and RUN on each falling edge of CLK, so it rises on the falling
  // edge after the eighth rising edge and falls on the falling edge after RUN falls
  // (RUN falls a clock-to-output delay after a rising edge, half a period before).
  // Lint waiver SYNCASYNCNET: RUN clears the counter asynchronously and is also
  // CLK_EN's data on purpose, so that the stop does not wait for the counter's clear.
  /* verilator lint_off SYNCASYNCNET */
  always_ff @(negedge clk or negedge ok) begin
    if (!ok) begin
      clk_en <= 1'b0;
    end else begin
      clk_en <= done & run;
    end
  end
  /* verilator lint_on SYNCASYNCNET */

endmodule

// Flop on the rising clock with asynchronous set and clear, both active low (clear
// wins here; the gate never asserts both, as SET_N low needs OK high). Yosys infers no flop with two asynchronous controls from SystemVerilog, so the
// synthesis script reads this module as a black box and maps it onto the kit's
// sg13g2_sdfbbp_1 with its scan enable and scan data tied low.
// Lint waiver DECLFILENAME: this flop serves the gate alone, so it stays in the
// gate's file (one block a file).
/* verilator lint_off DECLFILENAME */
module goltick_gate_srff (
    input  logic clk,
    input  logic d,
    input  logic set_n,
    input  logic clr_n,
    output logic q
);

  always_ff @(posedge clk or negedge set_n or negedge clr_n) begin
    if (!clr_n) begin
      q <= 1'b0;
    end else if (!set_n) begin
      q <= 1'b1;
    end else begin
      q <= d;
    end
  end

endmodule
/* verilator lint_on DECLFILENAME */
