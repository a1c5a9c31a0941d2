// Offset calibration controller of the piatrim comparator.
`timescale 1ns / 1ps

module cal_ctrl #(
    parameter int unsigned LEAD_FAST = 4,          // votes of lead that end a step in fast mode
    parameter int unsigned LEAD_LOWNOISE = 2,      // and in low-noise mode
    // Enabled edges after which a step ends anyway: four and eight times the mean step at the
    // trip (the lead squared), which a step at the trip reaches in 0.8 % and 1.5e-5 of cases
    parameter int unsigned ATTEMPTS_FAST = 64,
    parameter int unsigned ATTEMPTS_LOWNOISE = 32
) (
    input  logic       clk,       // gated clock from the slice's clock gate
    input  logic       rst_n,
    input  logic       cal,
    input  logic       mode,      // 1 selects low-noise
    input  logic       outp,
    input  logic       valid,
    input  logic       slow_clock, // the low phase before the enabled edge was long (rate detector)
    output logic       clk_on,    // GATE of the clock gate
    output logic       en,
    output logic       short_in,
    output logic       lp,
    output logic [5:0] code,
    output logic       half,
    output logic       selp,
    output logic       seln,
    output logic       gndp,
    output logic       gndn,
    output logic       ready,
    output logic [6:0] trim
);

  localparam int unsigned LEAD_MAX = LEAD_FAST > LEAD_LOWNOISE ? LEAD_FAST : LEAD_LOWNOISE;
  localparam int unsigned ATTEMPTS_MAX = ATTEMPTS_FAST > ATTEMPTS_LOWNOISE ? ATTEMPTS_FAST : ATTEMPTS_LOWNOISE;
  localparam int LEAD_BITS = $clog2(LEAD_MAX + 1) + 1;
  localparam int ATTEMPT_BITS = $clog2(ATTEMPTS_MAX);

  // A step without noise must end by its lead, not by the cap
  if (LEAD_FAST < 1 || LEAD_LOWNOISE < 1 || ATTEMPTS_FAST <= LEAD_FAST || ATTEMPTS_LOWNOISE <= LEAD_LOWNOISE)
    begin : bad_parameters
      $error("cal_ctrl: each lead must be at least 1 and below its attempt cap");
    end

  typedef enum logic [2:0] {
    START,
    POLARITY,
    SEARCH,
    SETTLE_HALF,
    DONE
  } state_t;

  // What the comparator did at the enabled edge, as the vote sees it one edge later
  typedef enum logic [1:0] {
    OUTP_HIGH,
    OUTP_LOW,
    NO_DECISION
  } outcome_t;

  // The flip-flops that a vote can change
  typedef struct packed {
    state_t state;
    logic [2:0] bit_index;
    logic side;
    logic signed [LEAD_BITS-1:0] lead;
    logic [ATTEMPT_BITS-1:0] attempts;
    logic selp;
    logic seln;
    logic gndp;
    logic gndn;
    logic [5:0] code;
    logic half;
  } step_t;

  // Every flip-flop of the sequence
  typedef struct packed {
    step_t step;
    logic done;
    logic en_request;
    logic vote_pending;
    logic vote_counts;
    logic flag_copy;
    logic [3:0] count;
    logic lp;
    logic short_in;
    logic [6:0] trim;
  } sequence_t;

  state_t state;
  logic [1:0] reset_sync;
  logic reset_n;
  logic [1:0] mode_sync;
  logic [1:0] request_sync;
  logic request, mode_rose, mode_fell, requested, request_ack, request_clear;
  logic valid_clock, valid_flag, flag_copy;
  logic done, en_request, vote_pending, vote_counts, side;
  logic [3:0] count;
  logic [2:0] bit_index;
  logic [ATTEMPT_BITS-1:0] attempts, attempt_last;
  logic signed [LEAD_BITS-1:0] lead, lead_limit;
  logic [2:0] step_end_after, p_ahead_after, n_ahead_after;  // indexed by outcome_t
  logic vote_seen, restart, wake;
  sequence_t now, after_high, after_low, after_none;
  step_t step_picked;

  // RESET
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // WAKE-UP REQUESTS
  // The CAL edge and both MODE edges are caught by flip-flops of their own because the gated
  // clock may be stopped. A MODE pulse shorter than a cycle then restarts the calibration
  // instead of slipping between two samples of the synchroniser.
  assign request_clear = !reset_n || request_ack;

  always_ff @(posedge cal or posedge request_clear)
    if (request_clear) request <= 1'b0;
    else request <= 1'b1;

  always_ff @(posedge mode or posedge request_clear)
    if (request_clear) mode_rose <= 1'b0;
    else mode_rose <= 1'b1;

  always_ff @(negedge mode or posedge request_clear)
    if (request_clear) mode_fell <= 1'b0;
    else mode_fell <= 1'b1;

  assign requested = request || mode_rose || mode_fell;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      request_sync <= 2'b00;
      request_ack <= 1'b0;
    end else begin
      request_sync <= {request_sync[0], requested};
      request_ack <= request_sync[1];
    end

  // MODE is sampled through reset as well, so the first calibration starts in the mode at the
  // pin instead of restarting once the synchroniser has caught up. RST_N opens the clock gate.
  always_ff @(posedge clk) mode_sync <= {mode_sync[0], mode};

  // Keep the clock running until every request in flight has been taken. RST_N opens the
  // gate by itself so that a reset held low from power-up reaches the flip-flops through
  // clock edges, even where no reset edge is ever seen (d_cosim starts its inputs at 0).
  assign wake = requested || request_sync != 2'b00 || request_ack
             || mode != lp || mode_sync != {lp, lp};
  assign clk_on = !done || wake || !rst_n;

  // DECISION FLAG
  // VALID can be gone by the next clk edge, so each VALID edge toggles a flag that the
  // vote compares with a copy. The gate keeps this flip-flop still after READY.
  assign valid_clock = valid && !done;

  always_ff @(posedge valid_clock or negedge reset_n)
    if (!reset_n) valid_flag <= 1'b0;
    else valid_flag <= !valid_flag;

  // LEAD FLAGS
  // The lead and the attempt count move only at a vote, so the end of the step and the sign of
  // the lead after each outcome are registered in the cycles before the next one.
  assign lead_limit = lp ? LEAD_BITS'(LEAD_LOWNOISE) : LEAD_BITS'(LEAD_FAST);
  assign attempt_last = lp ? ATTEMPT_BITS'(ATTEMPTS_LOWNOISE - 1) : ATTEMPT_BITS'(ATTEMPTS_FAST - 1);

  function automatic logic signed [LEAD_BITS-1:0] lead_after(input logic signed [LEAD_BITS-1:0] lead,
                                                               input outcome_t outcome);
    case (outcome)
      OUTP_HIGH: return lead + 1'b1;
      OUTP_LOW: return lead - 1'b1;
      default: return lead;
    endcase
  endfunction

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      step_end_after <= 3'b000;
      p_ahead_after <= 3'b000;
      n_ahead_after <= 3'b000;
    end else
      for (int outcome = OUTP_HIGH; outcome <= NO_DECISION; outcome++) begin
        step_end_after[outcome] <= lead_after(lead, outcome_t'(outcome)) == lead_limit
                                || lead_after(lead, outcome_t'(outcome)) == -lead_limit || attempts == attempt_last;
        p_ahead_after[outcome] <= lead_after(lead, outcome_t'(outcome)) > 0;
        n_ahead_after[outcome] <= lead_after(lead, outcome_t'(outcome)) < 0;
      end

  // SEQUENCE
  // OUTP and VALID settle as late as 2.0 ns after the enabled edge, 3.0 ns before the vote, so
  // the next state is worked out for each outcome from registers that settled a cycle earlier,
  // and the vote only picks one of the three at the flip-flops.
  assign now = {state, bit_index, side, lead, attempts, selp, seln, gndp, gndn, code, half,
                done, en_request, vote_pending, vote_counts, flag_copy, count, lp, short_in, trim};

  function automatic sequence_t advance(input sequence_t now, input outcome_t seen, input logic restart,
                                        input logic mode_in, input logic flag_in, input logic slow_in,
                                        input logic [2:0] step_end_after, p_ahead_after, n_ahead_after);
    sequence_t next;
    outcome_t outcome;
    logic step_end, p_ahead, n_ahead, trimmed_wins;
    logic [5:0] code_next;
    next = now;

    // A step also ends after its last attempt, counted or not, and is then decided by the sign
    // of the lead. A tie counts as OUTP low in the polarity step (BP trimmed) and as a win of
    // the trimmed side in a bit step, so a comparator that never decides leaves code 0.
    if (now.vote_counts) outcome = seen;
    else outcome = NO_DECISION;
    step_end = step_end_after[outcome];
    p_ahead = p_ahead_after[outcome];
    n_ahead = n_ahead_after[outcome];
    trimmed_wins = now.step.side ? !n_ahead : !p_ahead;

    if (restart) begin
      // READY and EN fall on the next falling edge, and the trim path is cleared one edge
      // later in START, so no switch moves while READY is high or the comparator is clocked.
      next.step.state = START;
      next.done = 1'b0;
      next.en_request = 1'b0;
      next.vote_pending = 1'b0;
      return next;
    end

    next.count = now.count + 4'd1;
    next.en_request = 1'b0;

    case (now.step.state)
      // READY and EN fell on the last falling edge
      START: begin
        next.count = 4'd0;
        next.vote_counts = 1'b0;
        next.step.lead = '0;
        next.step.attempts = '0;
        next.lp = mode_in;
        next.short_in = 1'b1;
        next.step.selp = 1'b0;
        next.step.seln = 1'b0;
        next.step.gndp = 1'b1;
        next.step.gndn = 1'b1;
        next.step.code = 6'd0;
        next.step.half = 1'b0;
        next.step.state = POLARITY;
      end

      POLARITY, SEARCH: begin
        // EN is still low, so no VALID edge moves the flag while it is copied
        if (now.count == 4'd14) begin
          next.en_request = 1'b1;
          next.flag_copy = flag_in;
        end

        // The enabled edge; the vote is read at the next one. A low-noise decision after a short
        // low phase was made at the fast rate, on a short reset and integration, so it is taken
        // again like a missed VALID.
        if (now.count == 4'd15) begin
          next.vote_counts = slow_in || !now.lp;
          next.vote_pending = 1'b1;
        end
      end

      SETTLE_HALF: begin
        if (now.count == 4'd0) begin
          next.step.state = DONE;
          next.done = 1'b1;
          next.short_in = 1'b0;
          next.en_request = 1'b1;
          next.trim = {now.step.side, now.step.code};
        end
      end

      DONE: next.en_request = 1'b1;

      default: next.step.state = START;
    endcase

    // The vote is taken on vote_pending alone, which only POLARITY and SEARCH set and every vote
    // and restart clears, so the step flip-flops do not wait for the state decode.
    if (now.vote_pending) begin
      next.vote_pending = 1'b0;
      next.step.lead = step_end ? '0 : lead_after(now.step.lead, outcome);
      next.step.attempts = step_end ? '0 : now.step.attempts + 1'b1;

      if (step_end && now.step.state == POLARITY) begin
        // P ahead: the P side is stronger, so BN is trimmed
        next.step.side = !p_ahead;
        next.step.selp = !p_ahead;
        next.step.gndp = p_ahead;
        next.step.seln = p_ahead;
        next.step.gndn = !p_ahead;
        next.step.code = 6'b100000;
        next.step.bit_index = 3'd5;
        next.step.state = SEARCH;
      end else if (step_end) begin
        code_next = now.step.code;
        if (trimmed_wins) code_next[now.step.bit_index] = 1'b0;
        if (now.step.bit_index == 3'd0) begin
          next.step.half = 1'b1;
          next.step.state = SETTLE_HALF;
        end else begin
          code_next[now.step.bit_index-3'd1] = 1'b1;
          next.step.bit_index = now.step.bit_index - 3'd1;
        end
        next.step.code = code_next;
      end
    end
    return next;
  endfunction

  assign after_high = advance(now, OUTP_HIGH, restart, mode_sync[1], valid_flag, slow_clock,
                              step_end_after, p_ahead_after, n_ahead_after);
  assign after_low = advance(now, OUTP_LOW, restart, mode_sync[1], valid_flag, slow_clock,
                             step_end_after, p_ahead_after, n_ahead_after);
  assign after_none = advance(now, NO_DECISION, restart, mode_sync[1], valid_flag, slow_clock,
                              step_end_after, p_ahead_after, n_ahead_after);
  assign vote_seen = valid_flag != flag_copy;

  // A new request or a MODE that differs from LP outside START restarts the calibration.
  // The condition is registered one edge ahead from the next state, so that it leaves the edge
  // with the other flip-flops instead of passing the synchronisers' logic first. A MODE change
  // can reach the two synchronisers a cycle apart, so a request edge that lands on a restart
  // adds no second one.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) restart <= 1'b0;
    else restart <= (request_sync[0] && !request_sync[1] && !restart)
                 || (mode_sync[0] != after_none.lp && after_none.step.state != START);

  cal_ctrl_pick #(
      .WIDTH($bits(step_t))
  ) pick (
      .seen(vote_seen),
      .high(outp),
      .after_high(after_high.step),
      .after_low(after_low.step),
      .after_none(after_none.step),
      .picked(step_picked)
  );

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state <= START;
      bit_index <= 3'd5;
      side <= 1'b0;
      lead <= '0;
      attempts <= '0;
      selp <= 1'b0;
      seln <= 1'b0;
      gndp <= 1'b1;
      gndn <= 1'b1;
      code <= 6'd0;
      half <= 1'b0;
      done <= 1'b0;
      en_request <= 1'b0;
      vote_pending <= 1'b0;
      vote_counts <= 1'b0;
      flag_copy <= 1'b0;
      count <= 4'd0;
      lp <= 1'b0;
      short_in <= 1'b1;
      trim <= 7'd0;
    end else begin
      {state, bit_index, side, lead, attempts, selp, seln, gndp, gndn, code, half} <= step_picked;
      {done, en_request, vote_pending, vote_counts, flag_copy, count, lp, short_in, trim}
          <= {after_none.done, after_none.en_request, after_none.vote_pending, after_none.vote_counts,
              after_none.flag_copy, after_none.count, after_none.lp, after_none.short_in, after_none.trim};
    end

  // FALLING-EDGE OUTPUTS
  // EN changes only while CLK is low, also on a reset. RST_N may fall while CLK is high, so EN
  // has no reset of its own and follows en_request, which the reset clears, at the next falling
  // edge. After power-up it is unknown until the first falling edge with RST_N low.
  always_ff @(negedge clk) en <= en_request;

  // READY rises on the last edge that the gate lets through, so no flip-flop sees a clock edge
  // after it. It waits while a request is set, so a CAL edge or MODE change just before the end
  // never shows the result it overtook. A request stays set until its restart has cleared DONE,
  // and it keeps the gate open until then.
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) ready <= 1'b0;
    else ready <= done && (ready || !requested);

endmodule

// Picks the state after the vote at the flip-flops. It is kept as a module of its own in synthesis
// so that OUTP and VALID pass one multiplexer and no enable logic on their way to a flip-flop.
(* keep_hierarchy *)
module cal_ctrl_pick #(
    parameter int WIDTH = 1
) (
    input  logic             seen,       // a decision since EN rose
    input  logic             high,       // OUTP
    input  logic [WIDTH-1:0] after_high,
    input  logic [WIDTH-1:0] after_low,
    input  logic [WIDTH-1:0] after_none,
    output logic [WIDTH-1:0] picked
);

  assign picked = !seen ? after_none : high ? after_high : after_low;

endmodule
