`timescale 1ns / 1ps

module goltick_gate (
    input  logic clk,
    input  logic en,
    input  logic pd,
    input  logic bias_ok,
    output logic run,
    output logic clk_en,
    output logic sleep
);

  // power-down request
  // a pd edge of any width sets it and it clears only with pd low and the bias down, so a short pulse still
  // takes the bias through a whole restart
  logic request;
  goltick_gate_latch u_request (
      .set  (pd),
      .clr_n(pd | bias_ok),
      .q    (request)
  );

  // run: set at once by EN while the ring is parked, cleared on a rising CLK edge
  logic wake;
  assign wake = en & bias_ok & ~request;

  goltick_gate_srff u_run (
      .clk  (clk),
      .d    (1'b0),
      .set_n(~wake),
      .clr_n(bias_ok),
      .q    (run)
  );

  // edge counter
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

  // clock enable, changed only while CLK is low
  // run is also clk_en's data, so a stop need not wait for the counter's clear (lint waiver SYNCASYNCNET)
  /* verilator lint_off SYNCASYNCNET */
  always_ff @(negedge clk or negedge bias_ok) begin
    if (!bias_ok) begin
      clk_en <= 1'b0;
    end else begin
      clk_en <= done & run;
    end
  end
  /* verilator lint_on SYNCASYNCNET */

  // sleep once the clock is shut, or after a timeout should the clock have stopped
  // the timeout must outlast the slowest normal stop (1.5 periods at 350 MHz) at the fast corner and stay
  // within 20 ns at the slow one; a new pd right after a clear gets sleep at once, which is safe because the
  // clear needed bias_ok low
  logic timeout;
  goltick_gate_delay u_timeout (
      .a(request),
      .y(timeout)
  );

  assign sleep = request & ((~run & ~clk_en) | timeout);

endmodule

// black boxes for synthesis, kept here because they serve the gate alone (lint waiver DECLFILENAME)
/* verilator lint_off DECLFILENAME */

// rising-edge flop with asynchronous set and clear (sg13g2_sdfbbp_1)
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

// set latch with clear (sg13g2_dlhrq_1, D high, GATE = set)
module goltick_gate_latch (
    input  logic set,
    input  logic clr_n,
    output logic q
);

  always_latch begin
    if (!clr_n) begin
      q = 1'b0;
    end else if (set) begin
      q = 1'b1;
    end
  end

endmodule

// rc delay cell (goltick_gate_delay), typical delays; corners are checked on its spice
// a high pulse shorter than the rise is swallowed, as the ramp refills when a falls
module goltick_gate_delay (
    input  logic a,
    output wire  y
);

  // lint keeps the rise alone (waiver RISEFALLDLY), the bench runs in icarus
  /* verilator lint_off RISEFALLDLY */
  assign #(9.2, 0.9) y = a;
  /* verilator lint_on RISEFALLDLY */

endmodule

/* verilator lint_on DECLFILENAME */
