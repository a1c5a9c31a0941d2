// Self-checking testbench of cal_ctrl around a behavioural comparator slice.
`timescale 1ns / 1ps

module tb_cal_ctrl;

  localparam real FAST_PERIOD = 5.0;
  localparam real LOWNOISE_PERIOD = 40.0;
  localparam int TIMEOUT_CYCLES = 20000;
  localparam int STEPS = 7;  // polarity and six bits
  localparam int CAP_FAST = 64;  // attempts of one step
  localparam int CAP_LOWNOISE = 32;

  // SLICE MODEL
  real period = FAST_PERIOD;
  real offset_mv = 0.0;  // P side stronger when positive
  real lsb_mv = 0.5;
  real delay_fast = 1.0;  // decision time after CLKC rises
  real delay_lownoise = 6.0;  // longer than the high phase at 200 MHz
  int flip_every = 0;  // invert every n-th decision
  int drop_every = 0;  // no VALID, and OUTP wrong, on every n-th attempt of a calibration
  bit alternate = 1'b0;  // OUTP high on odd attempts, low on even ones

  logic clk_pin = 1'b0, rst_n = 1'b1, cal = 1'b0, mode = 1'b0;
  logic outp = 1'b0, valid = 1'b0, gate_q = 1'b0, slow_clock = 1'b0;
  wire gclk, clkc;
  wire clk_on, en, short_in, lp, half, selp, seln, gndp, gndn, ready;
  wire [5:0] code;
  wire [6:0] trim;

  cal_ctrl dut (
      .clk(gclk),
      .rst_n(rst_n),
      .cal(cal),
      .mode(mode),
      .outp(outp),
      .valid(valid),
      .slow_clock(slow_clock),
      .clk_on(clk_on),
      .en(en),
      .short_in(short_in),
      .lp(lp),
      .code(code),
      .half(half),
      .selp(selp),
      .seln(seln),
      .gndp(gndp),
      .gndn(gndn),
      .ready(ready),
      .trim(trim)
  );

  initial
    forever begin
      #(period / 2.0) clk_pin = 1'b1;
      #(period / 2.0) clk_pin = 1'b0;
    end

  // Latch-based clock gate, as the kit's dlclkp
  always @(clk_pin or clk_on) if (!clk_pin) gate_q <= clk_on === 1'b1;
  assign gclk = clk_pin && gate_q;
  assign clkc = clk_pin && en === 1'b1;  // EN is unknown until the first falling edge after power-up

  // Rate detector: while EN is high, SLOW rises 7 ns into a low phase of the gated clock and
  // falls 0.6 ns after the next rising edge; with EN low it stays low
  int ramp_starts = 0, ramp_done = 0;

  always @(posedge gclk) begin
    ramp_starts++;
    slow_clock <= #0.6 1'b0;
  end

  always @(negedge gclk or posedge en)
    if (!gclk && en) begin
      ramp_starts++;
      ramp_done <= #7.0 ramp_starts;
    end

  always @(negedge en) slow_clock = 1'b0;

  always @(ramp_done) if (ramp_done == ramp_starts && !gclk && en) slow_clock = 1'b1;

  int enabled_cycles = 0, decisions = 0, dropped = 0;
  int votes_taken = 0, case_start_cycle = 0, case_start_votes = 0;

  function automatic logic decide(input int attempt);
    real trimmed, strength;
    logic answer;
    trimmed = lsb_mv * ($itor(code) + 0.5 * $itor(half));
    strength = offset_mv + (selp ? trimmed : 0.0) - (seln ? trimmed : 0.0);
    answer = strength > 0.0;
    if (flip_every != 0 && decisions % flip_every == 0) answer = !answer;
    if (alternate) answer = attempt % 2 == 1;
    return answer;
  endfunction

  // A decision needs CLKC high for the whole decision time. A dropped one leaves OUTP showing
  // the wrong answer without VALID, as a stale latch would, so a controller that counts it fails.
  task automatic comparator(input int rise, input int attempt, input bit drop);
    #(lp ? delay_lownoise : delay_fast);
    if (clkc && enabled_cycles == rise)
      if (drop) outp <= !decide(attempt);
      else begin
        decisions++;
        outp <= decide(attempt);
        valid <= 1'b1;
      end
  endtask

  always @(posedge clkc) begin
    int attempt;
    bit drop;
    enabled_cycles++;
    if (!ready) votes_taken++;
    attempt = votes_taken - case_start_votes;
    drop = !ready && drop_every != 0 && attempt % drop_every == 0;
    if (drop) dropped++;
    fork
      comparator(enabled_cycles, attempt, drop);
    join_none
  end

  always @(negedge clkc) valid <= 1'b0;

  // MONITORS
  int case_errors = 0;
  int passed = 0, failed = 0;
  int cycle = 0, rises_while_en = 0, rises_since_en = 1000;
  int late_edges = 0, valid_pulses = 0;
  logic ready_during_en = 1'b0, expect_stopped = 1'b0;

  task automatic fail(input string what);
    case_errors++;
    $display("  at %0t ps: %s", $time, what);
  endtask

  always @(posedge clk_pin) begin
    cycle++;
    if (en) rises_while_en++;
    else rises_since_en++;
  end

  always @(en)
    if (clk_pin !== 1'b0) fail("EN changed while CLK was high");

  always @(lp)
    if (rst_n && en === 1'b1) fail("LP changed while EN was high");

  always @(posedge en) begin
    if (rst_n && rises_since_en < 15) fail($sformatf("only %0d quiet cycles before a vote", rises_since_en));
    rises_while_en = 0;
  end

  always @(negedge en) begin
    if (rst_n && !ready_during_en && rises_while_en != 1)
      fail($sformatf("EN was high for %0d clock edges", rises_while_en));
    ready_during_en = 1'b0;
    rises_since_en = 0;
  end

  always @(posedge ready) ready_during_en = 1'b1;

  always @(selp or seln or gndp or gndn)
    #0.001 if (selp && gndp || seln && gndn || selp && seln) fail("a body is both selected and grounded");

  // READY and EN fall before the trim path moves, also on a restart
  always @(short_in or selp or seln or gndp or gndn or code or half)
    if (rst_n && (ready !== 1'b0 || en !== 1'b0))
      fail($sformatf("trim path changed with READY %b and EN %b", ready, en));

  always @(posedge gclk) if (expect_stopped) late_edges++;
  always @(dut.valid_flag) if (expect_stopped) late_edges++;
  always @(posedge valid) valid_pulses++;

  // STIMULUS HELPERS
  function automatic logic [6:0] expected_trim(input real offset, input real lsb);
    int steps;
    if (offset > 0.0) begin
      // BN is trimmed: the largest code that leaves P still ahead
      steps = $rtoi(offset / lsb);
      if ($itor(steps) * lsb >= offset) steps--;
      return {1'b0, steps > 63 ? 6'd63 : 6'(steps)};
    end
    steps = $rtoi(-offset / lsb);
    return {1'b1, steps > 63 ? 6'd63 : 6'(steps)};
  endfunction

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge clk_pin);
  endtask

  task automatic pulse_cal();
    @(negedge clk_pin);
    #(period / 5.0) cal = 1'b1;
    wait_cycles(3);
    #(period / 3.0) cal = 1'b0;
  endtask

  task automatic mark_start();
    case_start_cycle = cycle;
    case_start_votes = votes_taken;
    dropped = 0;
  endtask

  task automatic check_restarted();
    #(period / 4.0);
    if (ready || en || !short_in || !gndp || !gndn || selp || seln || code != 6'd0 || half)
      fail($sformatf("restart state wrong: ready %b en %b short %b gnd %b%b sel %b%b code %0d half %b",
                     ready, en, short_in, gndp, gndn, selp, seln, code, half));
  endtask

  // Wait for READY and check everything the finished calibration must show. Every dropped
  // decision costs one attempt on top of the counted votes.
  task automatic finish_case(input string name, input int counted_votes, input bit check_time = 1'b1,
                             input int forced_trim = -1);
    logic [6:0] wanted;
    int elapsed, votes, cap;
    wanted = forced_trim < 0 ? expected_trim(offset_mv, lsb_mv) : 7'(forced_trim);
    cap = mode ? CAP_LOWNOISE : CAP_FAST;

    fork : wait_ready
      @(posedge ready);
      begin
        wait_cycles(TIMEOUT_CYCLES);
        fail("READY never rose");
      end
    join_any
    disable wait_ready;

    elapsed = cycle - case_start_cycle;
    votes = votes_taken - case_start_votes;
    #0.01;
    if (ready) begin
      if (trim !== wanted) fail($sformatf("trim %b, expected %b", trim, wanted));
      if (code !== trim[5:0]) fail("CODE differs from TRIM");
      if (!half || short_in || !en) fail("HALF, SHORT or EN wrong after READY");
      if (lp !== mode) fail("LP does not follow MODE");
      if (trim[6] ? !(selp && !gndp && !seln && gndn) : !(seln && !gndn && !selp && gndp))
        fail("body switches do not match TRIM[6]");
      if (counted_votes >= 0 && votes != counted_votes + dropped)
        fail($sformatf("%0d votes with %0d dropped, expected %0d counted", votes, dropped, counted_votes));
      if (votes > STEPS * cap) fail($sformatf("%0d votes, more than %0d caps of %0d", votes, STEPS, cap));
      // Every enabled cycle costs 16 clocks, the half step one more window
      if (check_time && (elapsed < 16 * (votes + 1) || elapsed > 16 * (votes + 1) + 8))
        fail($sformatf("%0d cycles for %0d votes", elapsed, votes));
      if (check_time && elapsed > 16 * (STEPS * cap + 1) + 5)
        fail($sformatf("%0d cycles, beyond the worst time to READY", elapsed));
      $display("  %s: trim %b after %0d votes, %0d cycles (%.3f us)", name, trim, votes, elapsed,
               elapsed * period / 1000.0);

      // The controller's clock must stay stopped while the comparator keeps deciding
      late_edges = 0;
      valid_pulses = 0;
      expect_stopped = 1'b1;
      wait_cycles(64);
      expect_stopped = 1'b0;
      if (late_edges != 0) fail($sformatf("%0d clock or flag edges after READY", late_edges));
      if (valid_pulses < 32) fail($sformatf("comparator not clocked after READY (%0d decisions)", valid_pulses));
    end

    if (case_errors == 0) begin
      passed++;
      $display("PASS %s", name);
    end else begin
      failed++;
      $display("FAIL %s", name);
    end
    case_errors = 0;
  endtask

  // One calibration started by a CAL edge on a stopped controller.
  task automatic cal_case(input string name, input real offset, input int counted_votes,
                          input int forced_trim = -1);
    offset_mv = offset;
    mark_start();
    pulse_cal();
    wait_cycles(3);
    check_restarted();
    finish_case(name, counted_votes, 1'b1, forced_trim);
  endtask

  // SEQUENCE
  real offsets[11] = '{7.3, -7.3, 0.0, 0.2, -0.2, 12.05, -25.3, 31.4, -31.4, 40.0, -40.0};

  initial begin : main
    int start_decisions;

    // Reset release starts the first calibration
    offset_mv = 3.1;
    #(period / 10.0) rst_n = 1'b0;
    #(3.3 * period) rst_n = 1'b1;
    finish_case("reset_release_fast", 28);

    // CAL after READY, fast mode
    foreach (offsets[i]) cal_case($sformatf("fast_offset_%.2f", offsets[i]), offsets[i], 28);

    // Decision noise
    flip_every = 3;
    cal_case("fast_noise_flip3", 9.7, -1);
    cal_case("fast_noise_flip3_negative", -9.7, -1);
    flip_every = 0;

    // VALID missing on some votes
    drop_every = 4;
    cal_case("fast_valid_missing", 5.55, 28);
    drop_every = 0;

    // Steps that end at their cap: a tie clears the bit, otherwise the sign of the lead decides
    alternate = 1'b1;
    cal_case("fast_alternating", 9.7, STEPS * CAP_FAST, 7'b1000000);
    alternate = 1'b0;
    drop_every = 1;
    cal_case("fast_no_valid", 9.7, 0, 7'b1000000);
    drop_every = 0;

    // CAL in the middle of a calibration
    offset_mv = -4.4;
    pulse_cal();
    wait_cycles(300);
    offset_mv = 14.2;
    mark_start();
    pulse_cal();
    wait_cycles(3);
    check_restarted();
    finish_case("cal_during_calibration", 28);

    // MODE after READY: CLK slows first, then MODE rises
    period = LOWNOISE_PERIOD;
    wait_cycles(4);
    offset_mv = 6.8;
    mark_start();
    mode = 1'b1;
    wait_cycles(4);
    check_restarted();
    finish_case("mode_to_lownoise", 14);
    foreach (offsets[i]) cal_case($sformatf("lownoise_offset_%.2f", offsets[i]), offsets[i], 14);

    // Low-noise steps that end at their cap with a lead of one
    alternate = 1'b1;
    drop_every = CAP_LOWNOISE;
    cal_case("lownoise_alternating_one_dropped", 9.7, STEPS * (CAP_LOWNOISE - 1), 7'b0111111);
    alternate = 1'b0;
    drop_every = 0;

    // Back to fast: CLK speeds up first, so the low-noise comparator stops deciding
    period = FAST_PERIOD;
    wait_cycles(4);
    offset_mv = -17.9;
    mark_start();
    mode = 1'b0;
    wait_cycles(4);
    check_restarted();
    finish_case("mode_to_fast", 28);

    // MODE raised while CLK still runs at 200 MHz: the calibration waits until CLK slows
    offset_mv = 10.6;
    mode = 1'b1;
    wait_cycles(8);
    start_decisions = decisions;
    wait_cycles(400);
    if (ready || code != 6'd0 || !gndp || !gndn || decisions != start_decisions)
      fail("calibration moved on without decisions");
    #(FAST_PERIOD / 4.0) period = LOWNOISE_PERIOD;
    mark_start();
    finish_case("mode_before_clock_slows", -1, 1'b0);

    // The same with a low-noise comparator fast enough to decide at 200 MHz: its decisions
    // there must not count
    period = FAST_PERIOD;
    wait_cycles(4);
    mode = 1'b0;
    mark_start();
    finish_case("back_to_fast", -1, 1'b0);
    delay_lownoise = 1.8;
    offset_mv = -8.15;
    mode = 1'b1;
    wait_cycles(8);
    start_decisions = decisions;
    wait_cycles(400);
    if (decisions == start_decisions) fail("the comparator made no decision at 200 MHz");
    if (ready || dut.lead != 0 || code != 6'd0 || !gndp || !gndn)
      fail("low-noise votes counted at 200 MHz");
    #(FAST_PERIOD / 4.0) period = LOWNOISE_PERIOD;
    mark_start();
    finish_case("mode_before_clock_slows_quick_decisions", -1, 1'b0);
    delay_lownoise = 6.0;

    // Reset during a calibration
    period = LOWNOISE_PERIOD;
    pulse_cal();
    wait_cycles(100);
    #(period / 3.0) rst_n = 1'b0;
    #1;
    check_restarted();
    if (trim !== 7'd0 || lp) fail("TRIM or LP not cleared by reset");
    wait_cycles(5);
    offset_mv = 2.6;
    mark_start();
    #(period / 3.0) rst_n = 1'b1;
    finish_case("reset_during_calibration", -1);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "cal_ctrl bench failed");
    $finish;
  end

endmodule
