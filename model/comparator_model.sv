// Real-number model of the piatrim comparator with its input short, trim path and output latch.
`timescale 1ns / 1ps

module comparator_model #(
    // DECISION DELAY, CLK PIN TO OUTP
    // fast:      delay = DELAY_FAST_NS - TAU_FAST_NS * ln(u(|v|) / u(1 mV))
    //            u(v) = v / (1 + v / KNEE_FAST_MV), the imbalance handed to the latch
    // low-noise: delay = DELAY_LOWNOISE_NS - TAU_LOWNOISE_NS * ln(|v| / 1 mV)
    parameter real DELAY_FAST_NS = 1.09,
    parameter real TAU_FAST_NS = 0.12,
    parameter real KNEE_FAST_MV = 1.0e4,     // 10 V leaves the plain logarithm
    parameter real DELAY_LOWNOISE_NS = 3.0,
    parameter real TAU_LOWNOISE_NS = 0.4,
    parameter real DELAY_MIN_NS = 0.3,       // floor at large overdrive
    parameter real VALID_LAG_NS = 0.05,      // VALID rises after OUTP shows the decision

    // DECISION NOISE, INPUT-REFERRED RMS (.noise ESTIMATE)
    parameter real NOISE_FAST_MV = 0.46,
    parameter real NOISE_LOWNOISE_MV = 0.24,

    // TRIM PATH
    parameter real TAP_V = 0.252,            // top of the DAC string
    parameter real TRIM_GAIN_FAST = 0.16,    // input offset per body volt
    parameter real TRIM_GAIN_LOWNOISE = 0.16,
    parameter real TAU_TRIM_NS = 12.0,       // body node, string plus switch into the hold capacitor

    // CALIBRATION AGAINST OPERATION
    parameter real SHIFT_FAST_MV = -0.18,    // operation less calibration, same code
    parameter real SHIFT_LOWNOISE_MV = -0.05,
    parameter real KICK_FAST_MV = 0.0,       // body kick at every edge against one in 16
    parameter real KICK_LOWNOISE_MV = 0.0
) (
    input  logic       clk,       // CLK pin
    input  logic       en,
    input  logic       lp,
    input  logic       short_in,
    input  logic [5:0] code,
    input  logic       half,
    input  logic       selp,
    input  logic       seln,
    input  logic       gndp,
    input  logic       gndn,
    input  real        vin_mv,    // INP less INN at the pins
    output logic       outp,
    output logic       outn,
    output logic       valid
);

  real offset_mv = 0.0;           // this sample's offset before trim, P side stronger when positive
  int unsigned seed = 1;
  int unsigned decisions = 0, missed = 0, errors = 0;
  real last_input_mv = 0.0, last_delay_ns = 0.0;

  logic clkc;
  int unsigned evaluation = 0;
  logic enabled_before = 1'b0;

  initial begin
    outp = 1'b0;
    outn = 1'b1;
    valid = 1'b0;
    void'($value$plusargs("model_seed=%d", seed));
  end

  // CLOCK DRIVER
  assign clkc = clk && en;

  logic en_before = 1'bx;

  always @(en) begin
    if (clk && !$isunknown(en_before) && !$isunknown(en)) begin
      errors++;
      $display("comparator_model: EN changed while CLK was high at %0t", $time);
    end
    en_before = en;
  end

  // TRIM PATH
  // Each body follows its switch target through one time constant; a body with neither switch
  // on holds its last voltage.
  real body_p_start = 0.0, body_n_start = 0.0, body_p_target = 0.0, body_n_target = 0.0;
  realtime trim_change = 0.0;

  function automatic real trim_volts();
    return TAP_V * ($itor(code) + 0.5 * $itor(half)) / 64.0;
  endfunction

  function automatic real settle(input real start, input real target);
    return target + (start - target) * $exp(-($realtime - trim_change) / TAU_TRIM_NS);
  endfunction

  function automatic real body_p();
    return settle(body_p_start, body_p_target);
  endfunction

  function automatic real body_n();
    return settle(body_n_start, body_n_target);
  endfunction

  always @(code or half or selp or seln or gndp or gndn) begin
    body_p_start = body_p();
    body_n_start = body_n();
    trim_change = $realtime;
    if (selp) body_p_target = trim_volts();
    else if (gndp) body_p_target = 0.0;
    else body_p_target = body_p_start;
    if (seln) body_n_target = trim_volts();
    else if (gndn) body_n_target = 0.0;
    else body_n_target = body_n_start;
    if ((selp && gndp) || (seln && gndn) || (selp && seln)) begin
      errors++;
      $display("comparator_model: body switches in contention at %0t", $time);
    end
  end

  // DECISION
  function automatic real gaussian();
    longint unsigned draw1, draw2;
    real u1, u2;
    draw1 = $urandom(seed);
    draw2 = $urandom(seed);
    u1 = (real'(draw1) + 1.0) / 4294967297.0;
    u2 = real'(draw2) / 4294967296.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  function automatic real effective_input_mv(input logic every_edge);
    real gain, noise, shift, kick;
    gain = lp ? TRIM_GAIN_LOWNOISE : TRIM_GAIN_FAST;
    noise = lp ? NOISE_LOWNOISE_MV : NOISE_FAST_MV;
    shift = lp ? SHIFT_LOWNOISE_MV : SHIFT_FAST_MV;
    kick = lp ? KICK_LOWNOISE_MV : KICK_FAST_MV;
    return (short_in ? 0.0 : vin_mv + shift) + offset_mv
         + 1000.0 * gain * (body_p() - body_n())
         + (every_edge ? kick : 0.0) + noise * gaussian();
  endfunction

  // Offset seen in operation at every edge, without noise, once the bodies have settled; the
  // residual of a calibration
  function automatic real residual_mv();
    real gain, shift, kick;
    gain = lp ? TRIM_GAIN_LOWNOISE : TRIM_GAIN_FAST;
    shift = lp ? SHIFT_LOWNOISE_MV : SHIFT_FAST_MV;
    kick = lp ? KICK_LOWNOISE_MV : KICK_FAST_MV;
    return offset_mv + shift + kick + 1000.0 * gain * (body_p_target - body_n_target);
  endfunction

  function automatic real imbalance_mv(input real magnitude);
    return magnitude / (1.0 + magnitude / KNEE_FAST_MV);
  endfunction

  function automatic real delay_ns(input real input_mv);
    real delay, magnitude;
    magnitude = input_mv < 0.0 ? -input_mv : input_mv;
    if (magnitude < 1.0e-9) magnitude = 1.0e-9;
    delay = lp ? DELAY_LOWNOISE_NS - TAU_LOWNOISE_NS * $ln(magnitude)
               : DELAY_FAST_NS - TAU_FAST_NS * $ln(imbalance_mv(magnitude) / imbalance_mv(1.0));
    return delay < DELAY_MIN_NS ? DELAY_MIN_NS : delay;
  endfunction

  // The latch must regenerate while CLKC is high; a decision still pending when CLKC falls is
  // lost, so OUTP keeps the last decision and VALID stays low.
  task automatic resolve(input int unsigned id, input real delay, input logic positive);
    #(delay);
    if (id == evaluation && clkc) begin
      outp = positive;
      outn = !positive;
      decisions++;
      #(VALID_LAG_NS);
      if (id == evaluation && clkc) valid = 1'b1;
    end
  endtask

  always @(posedge clkc) begin
    evaluation++;
    last_input_mv = effective_input_mv(enabled_before);
    last_delay_ns = delay_ns(last_input_mv);
    fork
      resolve(evaluation, last_delay_ns, last_input_mv > 0.0);
    join_none
  end

  always @(negedge clkc) begin
    if (!valid) missed++;
    evaluation++;
    valid = 1'b0;
  end

  always @(posedge clk) enabled_before <= en;

endmodule
