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

  state_t state;
  logic [1:0] reset_sync;
  logic reset_n;
  logic [1:0] mode_sync;
  logic [1:0] request_sync;
  logic request, request_ack, request_clear;
  logic valid_clock, valid_flag, flag_copy;
  logic done, en_request, vote_pending, side, vote_slow;
  logic [3:0] count;
  logic [2:0] bit_index;
  logic [ATTEMPT_BITS-1:0] attempts, attempt_last;
  logic signed [LEAD_BITS-1:0] lead, lead_next, lead_limit;
  logic vote_seen, vote_counts, step_end, p_ahead, n_ahead, trimmed_wins, restart, wake;

  // RESET
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // WAKE-UP REQUESTS
  // The CAL edge is caught by its own flip-flop because the gated clock may be stopped.
  assign request_clear = !reset_n || request_ack;

  always_ff @(posedge cal or posedge request_clear)
    if (request_clear) request <= 1'b0;
    else request <= 1'b1;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      request_sync <= 2'b00;
      request_ack <= 1'b0;
      mode_sync <= 2'b00;
    end else begin
      request_sync <= {request_sync[0], request};
      request_ack <= request_sync[1];
      mode_sync <= {mode_sync[0], mode};
    end

  // Keep the clock running until every request in flight has been taken. RST_N opens the
  // gate by itself so that a reset held low from power-up reaches the flip-flops through
  // clock edges, even where no reset edge is ever seen (d_cosim starts its inputs at 0).
  assign wake = request || request_sync != 2'b00 || request_ack
             || mode != lp || mode_sync != {lp, lp};
  assign clk_on = !done || wake || !rst_n;

  assign restart = (request_sync[1] && !request_ack) || (mode_sync[1] != lp && state != START);

  // DECISION FLAG
  // VALID can be gone by the next clk edge, so each VALID edge toggles a flag that the
  // vote compares with a copy. The gate keeps this flip-flop still after READY.
  assign valid_clock = valid && !done;

  always_ff @(posedge valid_clock or negedge reset_n)
    if (!reset_n) valid_flag <= 1'b0;
    else valid_flag <= !valid_flag;

  // VOTE
  // A step also ends after its last attempt, counted or not, and is then decided by the sign
  // of the lead. A tie counts as OUTP low in the polarity step (BP trimmed) and as a win of
  // the trimmed side in a bit step, so a comparator that never decides leaves code 0.
  assign lead_limit = lp ? LEAD_BITS'(LEAD_LOWNOISE) : LEAD_BITS'(LEAD_FAST);
  assign attempt_last = lp ? ATTEMPT_BITS'(ATTEMPTS_LOWNOISE - 1) : ATTEMPT_BITS'(ATTEMPTS_FAST - 1);
  assign vote_seen = valid_flag != flag_copy;
  assign vote_counts = vote_seen && (vote_slow || !lp);
  assign lead_next = !vote_counts ? lead : outp ? lead + 1 : lead - 1;
  assign step_end = lead_next == lead_limit || lead_next == -lead_limit || attempts == attempt_last;
  assign p_ahead = lead_next > 0;
  assign n_ahead = lead_next < 0;
  assign trimmed_wins = side ? !n_ahead : !p_ahead;

  // SEQUENCE
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state <= START;
      done <= 1'b0;
      count <= 4'd0;
      en_request <= 1'b0;
      vote_pending <= 1'b0;
      vote_slow <= 1'b0;
      lead <= '0;
      attempts <= '0;
      bit_index <= 3'd5;
      side <= 1'b0;
      lp <= 1'b0;
      short_in <= 1'b1;
      selp <= 1'b0;
      seln <= 1'b0;
      gndp <= 1'b1;
      gndn <= 1'b1;
      code <= 6'd0;
      half <= 1'b0;
      trim <= 7'd0;
    end else if (restart) begin
      // READY and EN fall on the next falling edge, and the trim path is cleared one edge
      // later in START, so no switch moves while READY is high or the comparator is clocked.
      state <= START;
      done <= 1'b0;
      en_request <= 1'b0;
      vote_pending <= 1'b0;
    end else begin
      count <= count + 4'd1;
      en_request <= 1'b0;

      case (state)
        // READY and EN fell on the last falling edge
        START: begin
          count <= 4'd0;
          vote_slow <= 1'b0;
          lead <= '0;
          attempts <= '0;
          lp <= mode_sync[1];
          short_in <= 1'b1;
          selp <= 1'b0;
          seln <= 1'b0;
          gndp <= 1'b1;
          gndn <= 1'b1;
          code <= 6'd0;
          half <= 1'b0;
          state <= POLARITY;
        end

        POLARITY, SEARCH: begin
          if (count == 4'd14) begin
            en_request <= 1'b1;
            vote_pending <= 1'b1;
          end

          // The enabled edge. A low-noise decision after a short low phase was made at the
          // fast rate, on a short reset and integration, so it is taken again like a missed VALID.
          if (count == 4'd15) vote_slow <= slow_clock;

          if (count == 4'd0 && vote_pending) begin
            vote_pending <= 1'b0;
            lead <= step_end ? '0 : lead_next;
            attempts <= step_end ? '0 : attempts + 1'b1;

            if (step_end && state == POLARITY) begin
              // P ahead: the P side is stronger, so BN is trimmed
              side <= !p_ahead;
              selp <= !p_ahead;
              gndp <= p_ahead;
              seln <= p_ahead;
              gndn <= !p_ahead;
              code <= 6'b100000;
              bit_index <= 3'd5;
              state <= SEARCH;
            end else if (step_end) begin
              if (trimmed_wins) code[bit_index] <= 1'b0;
              if (bit_index == 3'd0) begin
                half <= 1'b1;
                state <= SETTLE_HALF;
              end else begin
                code[bit_index-3'd1] <= 1'b1;
                bit_index <= bit_index - 3'd1;
              end
            end
          end
        end

        SETTLE_HALF: begin
          if (count == 4'd0) begin
            state <= DONE;
            done <= 1'b1;
            short_in <= 1'b0;
            en_request <= 1'b1;
            trim <= {side, code};
          end
        end

        DONE: en_request <= 1'b1;

        default: state <= START;
      endcase
    end

  // FALLING-EDGE OUTPUTS
  // EN changes only while CLK is low. READY rises on the last edge that the gate lets
  // through, so no flip-flop sees a clock edge after it.
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      en <= 1'b0;
      ready <= 1'b0;
      flag_copy <= 1'b0;
    end else begin
      en <= en_request;
      ready <= done;
      if (en_request && !en) flag_copy <= valid_flag;
    end

endmodule
