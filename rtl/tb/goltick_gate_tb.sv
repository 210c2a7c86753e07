// RTL check of goltick_gate in every mode, against a model of the ring:
// five stages of T/10, stage 1 = NAND(RUN, stage 5), CLK = not stage 5, clamped low by PD.
// GCLK = CLK and CLK_EN as in the ring's output gate. Prints one PASS/FAIL line per check.
`timescale 1ns / 1ps

module goltick_gate_tb;
  localparam real T = 2.0;  // 500 MHz
  localparam real TD = T / 10.0;

  logic en = 1'b0, pd = 1'b0, bias_ok;
  wire  run, clk_en, clk;
  wire s1, s2, s3, s4, s5;

  // Ring model (inertial delays, as a starved stage filters pulses shorter than its delay).
  assign #(TD) s1 = ~(run & s5);
  assign #(TD) s2 = ~s1;
  assign #(TD) s3 = ~s2;
  assign #(TD) s4 = ~s3;
  assign #(TD) s5 = ~s4;
  assign clk  = ~s5 & ~pd;
  wire gclk = clk & clk_en;

`ifdef GATE_LEVEL
  goltick_gate dut (.clk(clk), .en(en), .pd(pd), .bias_ok(bias_ok), .run(run), .clk_en(clk_en));
`else
  goltick_gate dut (.*);
`endif

  real phase_list[6] = '{0.01, 0.25, 0.45, 0.55, 0.75, 0.99};
  int fails = 0, checks = 0;
  task automatic check(input bit ok, input string what);
    checks++;
    if (ok) $display("PASS  %8.3f ns  %s", $realtime, what);
    else begin
      fails++;
      $display("FAIL  %8.3f ns  %s", $realtime, what);
    end
  endtask

  // ---- monitors -----------------------------------------------------------------
  realtime t_clk_rise = -1, t_clk_fall = -1, t_gclk_rise = -1;
  int edges = 0;         // rising CLK edges since RUN rose
  real min_gclk_hi = 1e9, min_gclk_lo = 1e9;
  bit async_fault = 0;   // a PD or BIAS_OK clear is in progress (cut pulses allowed)
  int clken_bad_phase = 0;  // CLK_EN changed while CLK was high (outside PD/BIAS_OK clears)

  always @(posedge run) edges = 0;
  always @(posedge clk) begin
    t_clk_rise = $realtime;
    if (run) edges++;
  end
  always @(negedge clk) t_clk_fall = $realtime;
  always @(clk_en) if (clk === 1'b1 && !async_fault && $realtime > 0) clken_bad_phase++;
  always @(posedge gclk) t_gclk_rise = $realtime;
  realtime t_gclk_fall = -1;
  always @(negedge gclk) begin
    if (!async_fault && ($realtime - t_gclk_rise) < min_gclk_hi) min_gclk_hi = $realtime - t_gclk_rise;
    t_gclk_fall = $realtime;
  end
  always @(posedge gclk)
    if (t_gclk_fall >= 0 && !async_fault && ($realtime - t_gclk_fall) < min_gclk_lo)
      min_gclk_lo = $realtime - t_gclk_fall;

  function automatic bit near(input realtime a, input realtime b);
    return (a - b) < 0.001 && (b - a) < 0.001;
  endfunction

  // ---- helpers ------------------------------------------------------------------
  task automatic wait_edges(input int n);
    repeat (n) @(posedge clk);
  endtask

  // Stop with EN at a phase of CLK (fraction of T after a rising edge), after n edges.
  task automatic en_stop(input int n, input real phase);
    realtime t_en, t_run_fall, t_ce_fall;
    bit had_en;
    string tag;
    $sformat(tag, "EN stop after %0d edges at phase %.2f T", n, phase);
    min_gclk_hi = 1e9;
    min_gclk_lo = 1e9;
    en = 1'b1;
    #0.001;
    check(run === 1'b1, {tag, ": RUN set at once by EN"});
    wait_edges(n);
    #(phase * T);
    en = 1'b0;
    t_en = $realtime;
    @(negedge run);
    t_run_fall = $realtime;
    had_en = (clk_en === 1'b1);  // CLK_EN is high once eight edges have passed
    check(near(t_run_fall, t_clk_rise) && t_clk_rise > t_en,
          {tag, ": RUN falls on the first rising CLK edge after EN falls"});
    #0.001;
    check(dut.count === 3'd0 && dut.done === 1'b0, {tag, ": counter cleared while RUN is low"});
    if (had_en) begin
      @(negedge clk_en);
      t_ce_fall = $realtime;
      check(near(t_ce_fall, t_clk_fall) && t_ce_fall > t_run_fall && (t_ce_fall - t_run_fall) < T,
            {tag, ": CLK_EN falls on the falling CLK edge after RUN falls"});
    end else begin
      #(T);
      check(clk_en === 1'b0, {tag, ": CLK_EN stayed low (fewer than eight edges)"});
    end
    #(3 * T);
    check(clk === 1'b0 && t_clk_fall - t_run_fall < T, {tag, ": CLK parked low after the last whole pulse"});
    if (had_en)
      check(near(min_gclk_hi, T / 2) && min_gclk_lo >= T / 2 - 0.001,
            {tag, ": GCLK pulses whole (narrowest high and low = T/2)"});
    else check(min_gclk_hi > 1e8, {tag, ": no GCLK pulse"});
  endtask

  // Wake and check that CLK_EN rises on the falling edge after the eighth rising edge.
  task automatic wake_check(input string tag);
    realtime t_ce;
    en = 1'b1;
    #0.001;
    check(run === 1'b1, {tag, ": RUN set at once"});
    @(posedge clk_en);
    t_ce = $realtime;
    check(edges == 8 && near(t_ce, t_clk_fall),
          {tag, ": CLK_EN rises on the falling edge after the 8th rising CLK edge"});
    @(posedge gclk);
    check(edges == 9, {tag, ": first GCLK rising edge is the 9th rising CLK edge"});
    wait_edges(4);
    check(dut.done === 1'b1 && dut.count === 3'd0, {tag, ": counter stopped at DONE"});
  endtask

  // Every flop powers up set (held for 0.5 ns, then released); at gate level the kit's flop models start
  // unknown instead.
  task automatic flops_power_up_set();
`ifndef GATE_LEVEL
    force dut.u_run.q = 1'b1;
    force dut.count = 3'b111;
    force dut.done = 1'b1;
    force dut.clk_en = 1'b1;
    #0.5;
    release dut.u_run.q;
    release dut.count;
    release dut.done;
    release dut.clk_en;
`else
    #0.5;
`endif
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 10);
    // ---- power-up with every flop set, PD low, BIAS_OK not yet driven -----------
    bias_ok = 1'bx;
    flops_power_up_set();
    async_fault = 1;
    #0.5 bias_ok = 1'b0;  // the mirror holds BIAS_OK low while the bias starts
    #0.001;
    check(run === 1'b0 && clk_en === 1'b0 && dut.count === 3'd0 && dut.done === 1'b0,
          "power-up, flops set, BIAS_OK low: RUN, CLK_EN and counter cleared at once");
    #(5 * T);
    check(clk === 1'b0, "power-up: ring parked, CLK low");
    en = 1'b1;
    #(5 * T);
    check(run === 1'b0 && clk === 1'b0 && clk_en === 1'b0, "BIAS_OK low, EN high: RUN stays low, ring parked");
    en = 1'b0;
    async_fault = 0;

    // ---- R8: PD falls with EN high, BIAS_OK rises later ----------------------------
    pd = 1'b1;
    #(2 * T);
    en = 1'b1;
    #(2 * T);
    pd = 1'b0;
    #(5 * T);
    check(run === 1'b0 && clk_en === 1'b0, "PD falls with EN high, BIAS_OK low: RUN low");
    bias_ok = 1'b1;
    #0.001;
    check(run === 1'b1, "BIAS_OK rises with EN high: RUN set at once");
    @(posedge clk_en);
    check(edges == 8 && near($realtime, t_clk_fall), "R8 wake: CLK_EN rises on the falling edge after the 8th rising edge");
    #(10 * T);
    en = 1'b0;
    @(negedge clk_en);
    #(3 * T);

    // ---- normal wake, then EN stops at several phases -------------------------------
    wake_check("wake 1");
    en = 1'b0;
    @(negedge clk_en);
    #(2 * T);
    for (int i = 0; i < 6; i++) begin
      en_stop(12, phase_list[i]);
      #(2 * T);
      en_stop(3, phase_list[i]);
      #(2 * T);
      en_stop(8, phase_list[i]);  // EN falls between the 8th rising edge and CLK_EN's rise, or after
      #(2 * T);
    end

    // ---- restart right after a stop: EN back high before the falling edge ----------
    en = 1'b1;
    wait_edges(15);
    #(0.3 * T) en = 1'b0;
    @(negedge run);
    #(0.1 * T) en = 1'b1;  // CLK still high: RUN set again at once
    #0.001;
    check(run === 1'b1, "quick restart: RUN set again while CLK is high");
    @(negedge clk_en);
    check(near($realtime, t_clk_fall), "quick restart: CLK_EN falls on the falling edge after RUN fell");
    @(posedge clk_en);
    check(edges == 8, "quick restart: CLK_EN rises again only after eight more edges");
    en = 1'b0;
    @(negedge clk_en);
    #(3 * T);

    // ---- EN pulse shorter than half a period -----------------------------------------
    en = 1'b1;
    #(0.2 * T) en = 1'b0;
    check(run === 1'b1, "short EN pulse: RUN held until a rising CLK edge");
    @(negedge run);
    check(near($realtime, t_clk_rise), "short EN pulse: RUN falls on the first rising CLK edge");
    #(3 * T);
    check(clk === 1'b0 && clk_en === 1'b0, "short EN pulse: one whole CLK pulse, CLK_EN low, parked");

    // ---- PD while running, at several phases -----------------------------------------
    for (int i = 0; i < 6; i++) begin
      en = 1'b1;
      wait_edges(i + 10);
      #(phase_list[i] * T);
      async_fault = 1;
      pd = 1'b1;
      #0.001;
      check(run === 1'b0 && clk_en === 1'b0 && dut.count === 3'd0 && dut.done === 1'b0 && clk === 1'b0,
            $sformatf("PD at phase %.2f T: RUN, CLK_EN, counter cleared and CLK low at once", phase_list[i]));
      #(3 * T);
      pd = 1'b0;  // EN still high: PD low with BIAS_OK high wakes at once
      #0.001;
      check(run === 1'b1, "PD falls with EN and BIAS_OK high: RUN set at once");
      async_fault = 0;
      @(posedge clk_en);
      check(edges == 8, "after PD: counts eight edges again");
      en = 1'b0;
      @(negedge clk_en);
      #(3 * T);
    end

    // ---- BIAS_OK low while running -----------------------------------------------------
    en = 1'b1;
    wait_edges(11);
    #(0.3 * T);
    async_fault = 1;
    bias_ok = 1'b0;
    #0.001;
    check(run === 1'b0 && clk_en === 1'b0 && dut.count === 3'd0 && dut.done === 1'b0,
          "BIAS_OK falls while running: RUN, CLK_EN, counter cleared at once");
    #(3 * T);
    check(clk === 1'b0, "BIAS_OK low: ring parked");
    bias_ok = 1'b1;
    #0.001;
    check(run === 1'b1, "BIAS_OK back with EN high: RUN set at once");
    async_fault = 0;
    @(posedge clk_en);
    check(edges == 8, "after BIAS_OK: counts eight edges again");
    en = 1'b0;
    @(negedge clk_en);
    #(3 * T);

    // ---- power-up with every flop set, BIAS_OK high, PD high ---------------------------
    async_fault = 1;
    pd = 1'bx;
    flops_power_up_set();
    #0.5 pd = 1'b1;
    #0.001;
    check(run === 1'b0 && clk_en === 1'b0 && dut.count === 3'd0 && dut.done === 1'b0,
          "power-up, flops set, PD high: RUN, CLK_EN and counter cleared at once");
    #(2 * T) pd = 1'b0;
    #(5 * T);
    check(run === 1'b0 && clk === 1'b0 && clk_en === 1'b0, "PD falls with EN low: ring stays parked");
    async_fault = 0;

    check(clken_bad_phase == 0, "CLK_EN never changed while CLK was high (outside PD and BIAS_OK clears)");
    $display("SUMMARY %0d checks, %0d failed", checks, fails);
    $display("%0d passed, %0d failed", checks - fails, fails);
    $finish;
  end


  initial begin
    #100000;
    $display("FAIL timeout");
    $finish;
  end
endmodule
