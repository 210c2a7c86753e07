`timescale 1ns / 1ps

module goltick_gate_tb;
  real period = 2.0;
  real stage_delay = 0.2;

  // the mirror's bias timer, shortened (the real one takes microseconds)
  localparam int BiasTimerNs = 100;
  localparam real BiasDropNs = 1.0;
  localparam real TimeoutLimitNs = 20.0;

  logic en = 1'b0, pd = 1'b0, bias_ok;
  wire run, clk_en, sleep;
  wire s1, s2, s3, s4, s5;

  // ring model
  // Inertial stage delays, as a starved stage filters pulses shorter than its delay.
  // SLEEP clamps every node to its parked level, as the ring's clamps do.
  assign #(stage_delay) s1 = sleep ? 1'b1 : ~(run & s5);
  assign #(stage_delay) s2 = sleep ? 1'b0 : ~s1;
  assign #(stage_delay) s3 = sleep ? 1'b1 : ~s2;
  assign #(stage_delay) s4 = sleep ? 1'b0 : ~s3;
  assign #(stage_delay) s5 = sleep ? 1'b1 : ~s4;

  // a bench hold stands for a clock that has stopped
  logic hold = 1'b0, hold_level = 1'b0;
  wire  clk = hold ? hold_level : ~s5;
  wire  gclk = clk & clk_en;

  goltick_gate dut (.*);

  // mirror model: BIAS_OK drops soon after SLEEP and is back a timer after SLEEP falls
  bit mirror = 1'b0;
  always @(posedge sleep) begin
    if (mirror) begin
      #(BiasDropNs);
      bias_ok = 1'b0;
    end
  end
  always @(negedge sleep) begin
    if (mirror) begin
      for (int i = 0; i < BiasTimerNs && !sleep; i++) #1;
      if (!sleep && mirror) bias_ok = 1'b1;
    end
  end

  int fails = 0, checks = 0;
  task automatic check(input bit ok, input string what);
    checks++;
    if (ok) $display("PASS  %10.3f ns  %s", $realtime, what);
    else begin
      fails++;
      $display("FAIL  %10.3f ns  %s", $realtime, what);
    end
  endtask

  function automatic bit near(input realtime a, input realtime b);
    return (a - b) < 0.001 && (b - a) < 0.001;
  endfunction

  // monitors
  realtime t_clk_rise = -1, t_clk_fall = -1, t_gclk_rise = -1, t_gclk_fall = -1;
  int edges = 0;
  real min_gclk_hi = 1e9, min_gclk_lo = 1e9;
  bit excused = 1'b0;  // a BIAS_OK clear, a power-up or a held clock: cut pulses allowed
  int clken_bad_phase = 0;
  int sleep_early = 0;
  int sleep_fell_with_pd = 0;
  int run_with_request = 0;
  int clk_while_sleep = 0;

  realtime t_pd_fall = -1, t_bias_fall = -1, t_sleep_fall = -1;
  always @(negedge pd) t_pd_fall = $realtime;
  always @(negedge bias_ok) t_bias_fall = $realtime;
  always @(negedge sleep) t_sleep_fall = $realtime;

  always @(posedge run) edges = 0;
  always @(posedge clk) begin
    t_clk_rise = $realtime;
    if (run) edges++;
    if (sleep === 1'b1 && !hold) clk_while_sleep++;
  end
  always @(negedge clk) t_clk_fall = $realtime;
  always @(clk_en) if (clk === 1'b1 && !excused && $realtime > 0) clken_bad_phase++;
  always @(posedge gclk) begin
    if (t_gclk_fall >= 0 && !excused && ($realtime - t_gclk_fall) < min_gclk_lo)
      min_gclk_lo = $realtime - t_gclk_fall;
    t_gclk_rise = $realtime;
  end
  always @(negedge gclk) begin
    if (!excused && ($realtime - t_gclk_rise) < min_gclk_hi) min_gclk_hi = $realtime - t_gclk_rise;
    t_gclk_fall = $realtime;
  end
  always @(posedge sleep) if (!excused && (run !== 1'b0 || clk_en !== 1'b0)) sleep_early++;
  always @(negedge sleep) if (pd === 1'b1) sleep_fell_with_pd++;
  always @(posedge run) if (!excused && (dut.request !== 1'b0 || bias_ok !== 1'b1)) run_with_request++;

  task automatic clear_pulse_record();
    min_gclk_hi = 1e9;
    min_gclk_lo = 1e9;
    t_gclk_fall = -1;
  endtask

  task automatic set_clock(input real t);
    period = t;
    stage_delay = t / 10.0;
  endtask

  task automatic wait_edges(input int n);
    repeat (n) @(posedge clk);
  endtask

  // waits for a level on SLEEP, at most max_ns
  task automatic wait_sleep(input logic level, input real max_ns);
    for (int i = 0; i < int'(max_ns * 100.0) && sleep !== level; i++) #0.01;
  endtask

  task automatic wait_bias_ok(input real max_ns);
    for (int i = 0; i < int'(max_ns) && bias_ok !== 1'b1; i++) #1;
  endtask

  // waits for the mirror's drop of BIAS_OK, then for its return
  task automatic wait_restart();
    for (int i = 0; i < 100 && bias_ok !== 1'b0; i++) #0.1;
    wait_bias_ok(BiasTimerNs + 10);
  endtask

  task automatic wait_clk_en(input real max_ns);
    for (int i = 0; i < int'(max_ns * 100.0) && clk_en !== 1'b1; i++) #0.01;
  endtask

  // stop with EN at a phase of CLK (share of a period after a rising edge), after n edges
  task automatic en_stop(input int n, input real phase);
    realtime t_en, t_run_fall, t_ce_fall;
    bit had_en;
    string tag;
    $sformat(tag, "EN stop after %0d edges at phase %.2f T", n, phase);
    clear_pulse_record();
    en = 1'b1;
    #0.001;
    check(run === 1'b1, {tag, ": RUN set at once by EN"});
    wait_edges(n);
    #(phase * period);
    en = 1'b0;
    t_en = $realtime;
    @(negedge run);
    t_run_fall = $realtime;
    had_en = (clk_en === 1'b1);
    check(near(t_run_fall, t_clk_rise) && t_clk_rise > t_en,
          {tag, ": RUN falls on the first rising CLK edge after EN falls"});
    #0.001;
    check(dut.count === 3'd0 && dut.done === 1'b0, {tag, ": counter cleared while RUN is low"});
    if (had_en) begin
      @(negedge clk_en);
      t_ce_fall = $realtime;
      check(near(t_ce_fall, t_clk_fall) && t_ce_fall > t_run_fall && (t_ce_fall - t_run_fall) < period,
            {tag, ": CLK_EN falls on the falling CLK edge after RUN falls"});
    end else begin
      #(period);
      check(clk_en === 1'b0, {tag, ": CLK_EN stayed low (fewer than eight edges)"});
    end
    #(3 * period);
    check(clk === 1'b0 && t_clk_fall - t_run_fall < period, {tag, ": CLK parked low after the last whole pulse"});
    check(sleep === 1'b0, {tag, ": SLEEP stays low (bias on for the next wake)"});
    if (had_en)
      check(near(min_gclk_hi, period / 2) && min_gclk_lo >= period / 2 - 0.001,
            {tag, ": GCLK pulses whole (narrowest high and low = T/2)"});
    else check(min_gclk_hi > 1e8, {tag, ": no GCLK pulse"});
  endtask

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

  // A PD edge while the clock runs with EN high: a whole last pulse, SLEEP only once
  // CLK_EN is low, the request held until BIAS_OK drops, then a full restart.
  task automatic pd_while_running(input int n, input real phase, input real width, input string tag);
    realtime t_pd;
    real clear_hi, clear_lo;
    en = 1'b1;
    wait_clk_en(30 * period);
    wait_edges(n);
    #(phase * period);
    clear_pulse_record();
    pd = 1'b1;
    t_pd = $realtime;
    if (width > 0) begin
      #(width);
      pd = 1'b0;
    end
    wait_sleep(1'b1, 4 * period + 0.5);
    check(sleep === 1'b1 && run === 1'b0 && clk_en === 1'b0,
          {tag, ": SLEEP rises, with RUN and CLK_EN low"});
    check(t_gclk_fall - t_pd <= 2 * period && gclk === 1'b0, {tag, ": GCLK low within 2 periods of PD"});
    clear_hi = min_gclk_hi;
    clear_lo = min_gclk_lo;
    if (clear_lo > 1e8)
      check(clear_hi >= 0.9 * period / 2,
            $sformatf("%s: narrowest GCLK pulse %.0f%% of a half-period", tag, 100.0 * clear_hi / (period / 2)));
    else
      check(clear_hi >= 0.9 * period / 2 && clear_lo >= 0.9 * period / 2,
            $sformatf("%s: narrowest GCLK pulse %.0f%% high, %.0f%% low of a half-period", tag,
                      100.0 * clear_hi / (period / 2), 100.0 * clear_lo / (period / 2)));
    if (width == 0) begin
      #(BiasTimerNs * 2);
      check(sleep === 1'b1 && bias_ok === 1'b0 && run === 1'b0 && clk === 1'b0,
            {tag, ": SLEEP held, bias down and ring parked while PD is high"});
      pd = 1'b0;
    end
    for (int i = 0; i < 100 && bias_ok !== 1'b0; i++) #0.1;
    wait_sleep(1'b0, 5);
    #0.001;
    check(sleep === 1'b0 && t_bias_fall > t_pd && t_pd_fall > t_pd
          && near(t_sleep_fall, t_pd_fall > t_bias_fall ? t_pd_fall : t_bias_fall),
          {tag, ": request held until PD is low and BIAS_OK is down, then SLEEP falls"});
    check(run === 1'b0, {tag, ": RUN stays low while BIAS_OK is low"});
    wait_bias_ok(BiasTimerNs + 10);
    #0.001;
    check(run === 1'b1 && bias_ok === 1'b1, {tag, ": RUN set again by EN once BIAS_OK is back"});
    wait_clk_en(12 * period);
    check(clk_en === 1'b1 && edges == 8, {tag, ": restart counts eight edges again"});
    en = 1'b0;
    @(negedge clk_en);
    #(3 * period);
  endtask

  // every flop powers up set (held for 0.5 ns, then let go)
  task automatic flops_power_up_set();
    force dut.u_run.q = 1'b1;
    force dut.count = 3'b111;
    force dut.done = 1'b1;
    force dut.clk_en = 1'b1;
    force dut.u_request.q = 1'b1;
    #0.5;
    release dut.u_run.q;
    release dut.count;
    release dut.done;
    release dut.clk_en;
    release dut.u_request.q;
  endtask

  real phases[10] = '{0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9};
  real pd_widths[4] = '{0.2, 1.0, 5.0, 20.0};

  initial begin
    // power-up with every flop set, PD low
    bias_ok = 1'bx;
    pd = 1'bx;
    excused = 1'b1;
    flops_power_up_set();
    pd = 1'b0;
    #0.5 bias_ok = 1'b0;
    #0.001;
    check(run === 1'b0 && clk_en === 1'b0 && dut.count === 3'd0 && dut.done === 1'b0 && dut.request === 1'b0,
          "power-up, flops set, PD low, BIAS_OK low: RUN, CLK_EN, counter and request cleared at once");
    check(sleep === 1'b0, "power-up, PD low: SLEEP low, bias starting");
    #(5 * period);
    check(clk === 1'b0, "power-up: ring parked, CLK low");
    en = 1'b1;
    #(5 * period);
    check(run === 1'b0 && clk === 1'b0 && clk_en === 1'b0 && sleep === 1'b0,
          "mode PD 0, BIAS_OK 0: RUN stays low with EN high, ring parked, bias starting");
    en = 1'b0;
    excused = 1'b0;

    // PD falls with EN high, BIAS_OK rises later
    pd = 1'b1;
    #0.001;
    check(sleep === 1'b1, "PD while BIAS_OK is low: SLEEP at once");
    #(2 * period);
    en = 1'b1;
    #(2 * period);
    check(run === 1'b0 && clk === 1'b0 && sleep === 1'b1, "mode PD 1: ring parked, SLEEP high, EN ignored");
    pd = 1'b0;
    #0.001;
    check(sleep === 1'b0 && dut.request === 1'b0, "PD falls while BIAS_OK is low: request cleared, SLEEP falls at once");
    #(5 * period);
    check(run === 1'b0 && clk_en === 1'b0, "PD falls with EN high, BIAS_OK low: RUN low");
    bias_ok = 1'b1;
    #0.001;
    check(run === 1'b1, "BIAS_OK rises with EN high: RUN set at once");
    @(posedge clk_en);
    check(edges == 8 && near($realtime, t_clk_fall), "wake after bias start: CLK_EN on the falling edge after the 8th rising edge");
    #(10 * period);
    check(sleep === 1'b0 && clk_en === 1'b1, "mode EN 1, BIAS_OK 1: running, clock passed, SLEEP low");
    en = 1'b0;
    @(negedge clk_en);
    #(3 * period);
    check(clk === 1'b0 && sleep === 1'b0, "mode EN 0: ring parked, bias kept on");

    // a PD edge of one delta while BIAS_OK is low
    bias_ok = 1'b0;
    #1;
    pd = 1'b1;
    pd = 1'b0;
    #0.001;
    check(sleep === 1'b0 && dut.request === 1'b0 && run === 1'b0, "zero-width PD while BIAS_OK is low: nothing held");
    pd = 1'b1;
    #0.2 pd = 1'b0;
    #0.001;
    check(sleep === 1'b0 && dut.request === 1'b0, "0.2 ns PD while BIAS_OK is low: request cleared once PD is low");
    bias_ok = 1'b1;
    #(2 * period);

    // wake, then EN stops at every phase
    wake_check("wake 1");
    en = 1'b0;
    @(negedge clk_en);
    #(2 * period);
    for (int i = 0; i < 10; i++) begin
      en_stop(12, phases[i] + 0.05);
      #(2 * period);
      en_stop(3, phases[i] + 0.05);
      #(2 * period);
      en_stop(8, phases[i] + 0.05);
      #(2 * period);
    end

    // restart right after a stop: EN back high before the falling edge
    en = 1'b1;
    wait_edges(15);
    #(0.3 * period) en = 1'b0;
    @(negedge run);
    #(0.1 * period) en = 1'b1;
    #0.001;
    check(run === 1'b1, "quick restart: RUN set again while CLK is high");
    @(negedge clk_en);
    check(near($realtime, t_clk_fall), "quick restart: CLK_EN falls on the falling edge after RUN fell");
    @(posedge clk_en);
    check(edges == 8, "quick restart: CLK_EN rises again only after eight more edges");
    en = 1'b0;
    @(negedge clk_en);
    #(3 * period);

    // EN pulse shorter than half a period
    en = 1'b1;
    #(0.2 * period) en = 1'b0;
    check(run === 1'b1, "short EN pulse: RUN held until a rising CLK edge");
    @(negedge run);
    check(near($realtime, t_clk_rise), "short EN pulse: RUN falls on the first rising CLK edge");
    #(3 * period);
    check(clk === 1'b0 && clk_en === 1'b0, "short EN pulse: one whole CLK pulse, CLK_EN low, parked");

    // PD raised at twenty phases across a period, at 500 and 350 MHz
    mirror = 1'b1;
    for (int speed = 0; speed < 2; speed++) begin
      set_clock(speed == 0 ? 2.0 : 1000.0 / 350.0);
      for (int i = 0; i < 20; i++)
        pd_while_running(10 + i % 3, 0.025 + 0.05 * i, 0.0,
                         $sformatf("PD held, %0.0f MHz, phase %.3f T", 1000.0 / period, 0.025 + 0.05 * i));
    end
    set_clock(2.0);

    // PD pulses with EN high
    for (int w = 0; w < 4; w++)
      for (int i = 0; i < 3; i++)
        pd_while_running(10, 0.1 + 0.3 * i, pd_widths[w],
                         $sformatf("PD pulse %.1f ns at phase %.1f T", pd_widths[w], 0.1 + 0.3 * i));

    // PD before eight edges have passed (CLK_EN still low)
    en = 1'b1;
    wait_edges(3);
    #(0.3 * period);
    clear_pulse_record();
    pd = 1'b1;
    #0.5 pd = 1'b0;
    wait_sleep(1'b1, 2 * period);
    check(sleep === 1'b1 && run === 1'b0 && clk_en === 1'b0 && min_gclk_hi > 1e8,
          "PD during the first eight edges: SLEEP within a period, no GCLK pulse");
    wait_restart();
    wait_clk_en(12 * period);
    check(clk_en === 1'b1 && edges == 8, "PD during the first eight edges: restart counts eight edges");
    en = 1'b0;
    @(negedge clk_en);
    #(3 * period);

    // EN rising while a request is held
    pd = 1'b1;
    #1 pd = 1'b0;
    en = 1'b1;
    #0.001;
    check(run === 1'b0, "EN rising while a request is held: RUN not set");
    wait_restart();
    #0.001;
    check(run === 1'b1, "EN held through the request: RUN set once BIAS_OK is back");
    wait_clk_en(12 * period);
    en = 1'b0;
    @(negedge clk_en);
    #(3 * period);
    mirror = 1'b0;

    // clock stopped with CLK_EN high: held low, then held high
    for (int level = 0; level < 2; level++) begin
      realtime t_pd;
      string tag;
      tag = level ? "clock stopped high" : "clock stopped low";
      en = 1'b1;
      wait_clk_en(12 * period);
      wait_edges(3);
      if (level) #(0.25 * period);
      else #(0.75 * period);
      excused = 1'b1;
      hold_level = clk;
      hold = 1'b1;
      #(period);
      pd = 1'b1;
      t_pd = $realtime;
      wait_sleep(1'b1, 2 * TimeoutLimitNs);
      check(sleep === 1'b1 && $realtime - t_pd <= TimeoutLimitNs && $realtime - t_pd >= 1.5 * 1000.0 / 350.0,
            $sformatf("%s: SLEEP %.2f ns after PD (after the slowest normal stop, within 20 ns)", tag, $realtime - t_pd));
      check(clk_en === 1'b1 && run === 1'b1, {tag, ": SLEEP came by the timeout, CLK_EN still high"});
      #5;
      bias_ok = 1'b0;
      #0.001;
      check(run === 1'b0 && clk_en === 1'b0 && sleep === 1'b1, {tag, ": BIAS_OK drop clears RUN and CLK_EN, SLEEP held"});
      hold = 1'b0;
      pd = 1'b0;
      #0.001;
      check(sleep === 1'b0 && clk === 1'b0, {tag, ": PD low with BIAS_OK low: SLEEP falls, ring parked"});
      en = 1'b0;
      #(2 * period);
      bias_ok = 1'b1;
      excused = 1'b0;
      #(2 * period);
    end

    // BIAS_OK low while running
    en = 1'b1;
    wait_edges(11);
    #(0.3 * period);
    excused = 1'b1;
    bias_ok = 1'b0;
    #0.001;
    check(run === 1'b0 && clk_en === 1'b0 && dut.count === 3'd0 && dut.done === 1'b0,
          "BIAS_OK falls while running: RUN, CLK_EN, counter cleared at once");
    check(sleep === 1'b0, "BIAS_OK falls while running, PD low: SLEEP stays low");
    #(3 * period);
    check(clk === 1'b0, "BIAS_OK low: ring parked");
    bias_ok = 1'b1;
    #0.001;
    check(run === 1'b1, "BIAS_OK back with EN high: RUN set at once");
    excused = 1'b0;
    @(posedge clk_en);
    check(edges == 8, "after BIAS_OK: counts eight edges again");
    en = 1'b0;
    @(negedge clk_en);
    #(3 * period);

    // power-up with every flop set, PD high
    excused = 1'b1;
    bias_ok = 1'bx;
    pd = 1'bx;
    flops_power_up_set();
    pd = 1'b1;
    #0.5 bias_ok = 1'b0;
    #0.001;
    check(run === 1'b0 && clk_en === 1'b0 && dut.count === 3'd0 && dut.done === 1'b0,
          "power-up, flops set, PD high, BIAS_OK low: RUN, CLK_EN and counter cleared at once");
    check(dut.request === 1'b1 && sleep === 1'b1, "power-up, PD high: request held, SLEEP high");
    #(2 * period) pd = 1'b0;
    #0.001;
    check(sleep === 1'b0 && dut.request === 1'b0, "power-up, PD falls with BIAS_OK low: request cleared");
    #(5 * period);
    check(run === 1'b0 && clk === 1'b0 && clk_en === 1'b0, "power-up, PD falls with EN low: ring stays parked");
    excused = 1'b0;

    check(clken_bad_phase == 0, "CLK_EN never changed while CLK was high (outside BIAS_OK clears and held clocks)");
    check(sleep_early == 0, "SLEEP never rose before RUN and CLK_EN were low (outside the held clocks)");
    check(sleep_fell_with_pd == 0, "SLEEP never fell while PD was high");
    check(run_with_request == 0, "RUN never set while a request was held or BIAS_OK low");
    check(clk_while_sleep == 0, "no CLK edge while SLEEP was high");
    $display("SUMMARY %0d checks, %0d failed", checks, fails);
    $display("%0d passed, %0d failed", checks - fails, fails);
    $finish;
  end

  initial begin
    #200000;
    $display("FAIL timeout");
    $finish;
  end
endmodule
