Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan.
Each row below is a fault they showed with a concrete case, the fix taken into the design, and the
test or run that covers it now. A second review of the plan added cases S1 to S5. R1 was found in
the mode-change run, and its fix (the clock-rate detector) was reviewed by a reviewer who had only
the requirements, the plan and the change, which added R2 and R3. A review of the first cut ran the
landed circuits and added C1 to C12. The cocotb bench around the model found L1 and L2, and a review
of the model and logic changes by a reviewer who had only the requirements, the plan and the change
added M1 to M4. The state column says what has been run; "open" rows stand in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 20 9

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 1
     - Single decisions at 0.8 mV rms of fast-mode noise end 5 to 6 % of calibrations above 1.5 mV.
     - high
     - Every search step is a run of votes, one enabled edge in 16, ending when one side leads by L
       (4 fast, 2 low-noise). The model carries the noise estimate on each decision.
     - ``residual_with_noise_fast`` and ``residual_with_noise_lownoise``: the model bench, fitted at
       each corner, calibrates 1000 times a mode; logic bench at tt.
     - met (model bench)
   * - 2
     - The power row missed the controller's clock gate and flip-flops and under-counted the clock
       path (106 to 135 uW recomputed).
     - high
     - No flip-flop is clocked after READY, own clock driver, the controller's clock gate is a kit
       cell inside the slice, load flip-flops on their own supply.
     - ``power_fast``
     - open (pending ``power_fast``): the bench's buf_1 stand-ins leave out the controller's logic,
       whose next-state multiplexer OUTP still switches after READY
   * - 3
     - A CAL edge after READY reaches a stopped clock and is lost.
     - medium
     - CAL sets a request flip-flop asynchronously, which opens the clock gate.
     - RTL bench case "CAL after READY"; cocotb cases CAL and MODE after READY, both modes.
     - met (logic bench)
   * - 4
     - Kit clock gate, buffer and NOR latch push the fast-mode delay to 2.2 ns at ss_cold.
     - high
     - Own clock driver and SR latch.
     - ``delay_fast`` at ss_cold
     - met (1.68 ns at ss_cold)
   * - 5
     - A 1 mV input about zero instead of about the trip point misses one polarity.
     - medium
     - The delay bench finds the trip point first, then applies trip plus and minus 1 mV.
     - delay bench; delay measurement tests
     - built; tests pass
   * - 6
     - A 0.15 V tap gives only 20 to 31 mV of range at ff, 125 C, 1.62 V, low-noise.
     - high
     - Tap set from the trim gain measured at the two binding crossings.
     - ``trim_range``; trim gain run recorded in the datasheet
     - met (sign-off run)
   * - 7
     - The settling rule was taken from the MSB step, but bit 4 landing on code 48 is slower.
     - medium
     - Hold capacitor sized against each step's destination code.
     - Settling run at ss_cold printing the error at each vote.
     - met (0.099 LSB)
   * - 8
     - Kickback charge into the held body, times the trim gain, was under-counted by a factor of 2.
     - medium
     - Input finger width bounded by the hold capacitance and duty cycle; the grounded body returns
       through the DAC's resistance (C3).
     - Calibration-to-operation run of finding 12; body_kick bench; offset rows at full rate.
     - fixed (C3)
   * - 9
     - MODE raised while CLK is still fast: low-noise decisions do not complete and a stale output is
       voted.
     - medium
     - A vote whose VALID was not seen is repeated; the pin table requires the slow clock first.
       At tt a low-noise decision does finish within the fast phase (case R1), so the repeat alone
       is not enough.
     - ``function_typical`` (MODE rises 1 us before CLK slows); cocotb case
       ``mode_before_clock_slows`` (see M1).
     - see R1 and M1
   * - 10
     - .noise has no operating point in either clock phase.
     - medium
     - A separate operating point holds the integration nodes at their mid-integration voltage.
     - ``noise_lownoise``, ``noise_fast``; noise integration test.
     - met (estimate)
   * - 11
     - Recalibrating for every trial of an offset search costs about 220 CPU-minutes.
     - medium
     - One calibration a run, the input searched by slow ramps in the same transient.
     - CPU table in the README.
     - table in README
   * - 12
     - The offset under calibration (shorted, 1 in 16) differs from operation (pins, full rate) by
       2 to 4 mV rms because the tail node starts from a rate-dependent voltage.
     - high
     - Tail-node reset; the same gate size and source impedance in both paths.
     - Calibration-to-operation run at tt and ss_cold with mismatch seeds.
     - the residual rows, which calibrate shorted and decide through the pins with mismatch, are met
       at every corner (sign-off run of commit 16f2891); one code at ss_cold still shifts by
       -0.81 mV (fast): open (pending calibration_shift)
   * - 13
     - Standard-Vt input gates stop conducting at VCM = VDD/2 at ss_cold.
     - high
     - Low-Vt transmission gates, at most 3 kOhm at ss_cold.
     - Switch resistance bench; ``macro_fast`` and the offset rows at ss_cold.
     - met (0.62 kOhm at ss_cold, sign-off run of commit 16f2891)
   * - 14
     - A model fitted at 10 and 100 mV misses the 1 mV delay at ss_cold by 20 %.
     - medium
     - Fit at 0.3, 3 and 10 mV and compare at 1 mV.
     - ``model_delay``
     - met at every corner (model bench)
   * - 15
     - The NOR latch loads OP and ON by state, which gives the comparator a memory of 0.17 mV.
     - low
     - Matched inverters between the comparator and the latch.
     - Offset bench sweeps in both directions and prints both trip points.
     - built; both trips printed
   * - S1
     - A 34 mV range in 63 steps leaves only 14 % of trim-gain spread between the two binding
       crossings for the 0.75 mV step budget.
     - high
     - After the search the ladder is raised by half a step (HALF), so the quantisation error is about
       half a step either way. The trim gain is 0.155 to 0.163 at the two binding crossings in both
       modes, and the tap is 0.135 to 0.144 of VDD.
     - ``trim_range``, ``dac_tap``; trim gain runs at the crossings
     - fixed; trim range met at every corner in both modes, at most 0.45 mV (sign-off run of commit
       16f2891)
   * - S2
     - The plan did not say whether the trimmed body stays driven after READY; a held body would
       drift by 1.5 mV in 0.6 ms at 125 C.
     - high
     - The selected body stays on VTRIM and the other on VSS until the next calibration, so droop
       is leakage times the string and switch resistance.
     - cal_ctrl RTL bench (select lines held after READY); the offset rows measure after READY
     - fixed
   * - S3
     - VALID as OP or ON rises before the decision, so a SAR or a vote can take a stale OUTP.
     - high
     - VALID is made in the SR latch from OP high, ON low and OUTN already low (and the mirror term),
       so it rises only after OUTP and OUTN show the new decision.
     - ``valid_after_decision`` at every corner, with the planted fault ``valid_from_outputs``
     - fixed
   * - S4
     - VALID is gone by the next rising edge, so the controller can miss it behind its clock tree.
     - medium
     - VALID toggles a flag flip-flop clocked by VALID itself; the vote compares it with a copy taken
       when EN rose, at the next rising edge, and reads the held OUTP there.
     - cal_ctrl RTL bench (votes with VALID missing); VALID is a clock of the flow's constraints,
       with its crossing into the controller's clock bounded (see M2)
     - fixed; flow rows met
   * - S5
     - The residual offset including decision noise is checked only at tt, while fast-mode noise is
       largest at ff_hot.
     - medium
     - The model bench loops over each corner's noise, step size and noiseless errors.
     - ``residual_with_noise_fast`` and ``residual_with_noise_lownoise`` at every corner
     - met (model bench)
   * - R1
     - Found in the mode-change run at tt: low-noise decisions at 200 MHz take 1.8 to 2.6 ns, so
       VALID rises inside the 2.5 ns phase, the votes count, and the recalibration ends on a wrong
       code after 2.5 ns resets (7 of 40 decisions wrong).
     - high
     - A clock-rate detector (rate_detect, an RC ramp on the controller's gated clock, enabled by
       EN) times the low phase before each enabled edge, and in low-noise mode a decision after a
       short one is taken again, as one without VALID is.
     - ``function_typical``; ``rate_delay``, ``rate_hold`` and ``rate_fast_quiet`` at every corner;
       RTL bench case with a low-noise comparator that decides at 200 MHz
     - met at tt with the first version (0 errors in 383 decisions); sign-off run
   * - R2
     - Review of the first R1 change: the detector's delay spans 4.9 to 10.9 ns over 15 corners
       and crossings, so a low-noise clock with a 10 ns low phase can stall a calibration at one
       extreme, and a short high phase with a long low phase is not seen at all.
     - low
     - The pin table asks for 50 % duty and a low phase of at least 12 ns in low-noise mode.
     - README pin table; ``rate_delay`` at the three corners
     - fixed in the pin table
   * - R3
     - Review of the first R1 change: holding the half-step window like a voting step could end it
       early if CLK sped up inside it.
     - low
     - No step is held any more. A short low phase voids only the vote that followed it.
     - RTL bench
     - fixed
   * - C1
     - ss_cold, fast mode: sample 1 calibrates to code 41 on BN, then decides P over the whole
       +-10 mV search. The comparator alone (nominal, bodies grounded, 5 ps step cap) decides N for
       +1 to +30 mV in operation and keeps the normal polarity with the inputs shorted to VCM
       through one source.
     - high
     - The latch tail now falls 48 ps ahead of DIP's 90 % point at ss_cold (clock driver slow stage
       L = 0.7 um instead of 1 um), so the second stage regenerates the first stage's difference. The
       tail precharge stops near VDD - Vt through a follower, which cuts the common-mode kick.
       The residual that remained with mismatch came from the input gates: the pair's gates draw
       their channel charge and the Miller current through them, and the series and shorting gates
       mismatch independently. The gates' NMOS is now 20/0.5 um (14 % sigma of resistance at
       4/0.15 um, 3.5 % at 4/0.5 um, ss_cold).
     - Slow ramps at ss_cold trip at 0.05 mV in both input networks; ``residual_offset_fast`` and
       ``residual_offset_lownoise`` at ss_cold
     - fixed; six samples at ss_cold within 0.61 mV (fast) and 0.45 mV (low-noise), and every
       corner within these, in the sign-off run of commit 16f2891
   * - C2
     - Low-noise decisions do not follow a +-2 mV staircase at reltol 3e-4; XSPICE forces trtol 1.
     - high
     - reltol 1e-4 in low-noise runs (benches/tolerance.spice), 3e-4 in fast mode, where ramps trip
       at the same point at 1e-4 and with a 10 ps cap.
     - Ramps at tt in both modes; pre-trim samples at 3e-4, 1e-4 and 3e-5; offset record at the
       sign-off settings and three times tighter (datasheet)
     - fixed; the offset record agrees within 0.001 mV in all four cases
   * - C3
     - ss_cold, code 48 with HALF on BP: BP sits 5.1 mV higher at full rate than at one edge in 16,
       because it sits behind the string while the grounded body recovers through 0.3 kOhm.
     - high
     - trim_return gives the grounded body the DAC's output resistance and node capacitance at 0 V, so
       the kick is common mode: 0.30 mV of difference at ss_cold, 0.00 at tt, -0.20 at ff_hot
       (extracted core).
     - body_kick bench (sweeps/); ``make rateshift``
     - body kick fixed; the shift from calibration to operation is -0.18 and -0.05 mV at tt but
       -0.81 and -0.33 mV at ss_cold (fast, low-noise) and -0.08 and +0.05 mV at ff_hot, mostly from
       the differential source impedance of the input network: open (pending calibration_shift)
   * - C4
     - pw2nd (N+ to p-well) used as the well diode; the settling bench used a 12 fF stand-in.
     - medium
     - The kit's pw2dn parameters without their 25 pOhm series resistance, which ngspice cannot
       resolve, at the drawn well areas, one level above the drawn cells. The settling bench runs the
       real slice.
     - ``trim_settling`` (0.135 LSB at ss_cold, extracted core)
     - fixed
   * - C5
     - An alternating comparator took 1,250 votes in 20,000 cycles and READY never rose.
     - high
     - At most 64 attempts a step in fast mode and 32 in low-noise mode, repeats included; the sign of
       the lead decides at the cap. READY rises at most 7191 or 3607 cycles after the request.
     - RTL bench cases ``fast_alternating``, ``fast_no_valid``, ``lownoise_alternating_one_dropped``;
       the power bench no longer calibrates
     - fixed
   * - C6
     - A restart after READY changes SHORT, the bodies and CODE while READY and EN are still high.
     - medium
     - The restart edge clears only READY and EN; the trim path follows one edge later in START.
     - RTL bench monitor on every restart
     - fixed
   * - C7
     - The valid bench passes a VALID stuck low, the delay bench ignores decisions that do not flip,
       the offset measurement reads OUTP without VALID, and the delay, valid and noise decks leave out
       the series gates and slice loads.
     - medium
     - Missing and wrong VALIDs counted (rows ``valid_missing``, ``valid_wrong``), every alternating
       edge must flip, decisions need their VALID, and the decks bench input_short and the slice.
     - pytest cases of each measurement; ``valid_*``, ``delay_fast``, ``noise_*``
     - fixed
   * - C8
     - The timer node of the whole-macro benches had no DC path, so every run started from a
       transient operating point.
     - medium
     - A 1 TOhm leak, 1e6 s time constant.
     - Operating point in each whole-macro run.log
     - fixed
   * - C9
     - The +-20 mV pre-trim ramp misses one of 20 fast samples and no sigma is reported.
     - low
     - A coarse ramp over +-60 mV, then a fine one over +-10 mV about the trip.
     - ``pretrim_offset_sigma``, sample 14 at tt (-24.6 mV)
     - fixed
   * - C10
     - The RTL bench passes a controller that counts stale OUTP; the reset test passes with
       registers left unreset.
     - medium
     - Dropped attempts carry a wrong OUTP without VALID; the reset test checks every flip-flop.
     - ``tb_cal_ctrl``, ``tb_cal_ctrl_reset``; seven mutations run on copies
     - fixed
   * - C11
     - Documents disagree with the runs: trim range open in this table but met in the README, the CPU
       row marked done over budget, trim gain and kick runs outside the repository, unused decks.
     - low
     - This table, the README and the datasheet follow the sign-off run; trim_gain and body_kick are
       benches of sweeps/; unused decks and code removed.
     - ``make rateshift``, ``signoff sim sweeps/sweeps.toml trim_gain``
     - fixed
   * - C12
     - A flow run of the first cut's controller routed 239 cells with no DRC error but gave
       -1.73 ns of setup slack at 200 MHz at the slow corner (a half-cycle path from the flag copy
       through the vote into the code, and the lead's adder into the state at -0.88 ns), two
       unclocked registers (the CAL request and the VALID flag) and four unconstrained endpoints.
     - high
     - The flag copy is taken on a rising edge while EN is low, the step end and the lead's sign
       for each outcome are registered between votes, and the next state is picked at the
       flip-flops. VALID and CAL are clocks, with their crossings bounded by set_max_delay.
     - ``flow_setup_slack``, ``flow_hold_slack``, ``flow_violations``
     - met (0.107 ns setup, 0.172 ns hold before M2)
   * - L1
     - Found by the cocotb bench: a CAL edge, a MODE change or a MODE pulse shorter than a cycle, 0
       to 2 cycles before a calibration ends, lets READY rise for 1 to 3 cycles with the old TRIM.
     - high
     - READY does not rise while a request is pending, and the clock stays on until it does.
     - logic bench cases ``events_near_the_end`` and ``mode_glitches``
     - met (logic bench, 0 failing checks)
   * - L2
     - Found by the cocotb bench: RST_N falling while CLK and EN are high clears EN at once and cuts
       the comparator's evaluation short.
     - medium
     - EN has no reset of its own and follows its request, which the reset clears, at the next falling edge, so it changes only while CLK is low.
     - logic bench case ``reset_in_operation``
     - met (logic bench, 0 failing checks)
   * - M1
     - Review of the model and logic: MODE raised 600 cycles before CLK slows (offset +9.3 mV) ends
       the calibration with TRIM 1000000 and 9.6 mV of residual, because votes voided by the rate
       detector count toward the low-noise cap of 32 attempts; the bench's reference search copied
       the same rule.
     - medium
     - Proposed: a vote voided by the rate detector does not advance the attempt count, so the calibration waits for the slow clock; the pin table then drops the 480-cycle limit.
     - logic bench case ``mode_before_clock_slows`` with leads of 600 and 4000 cycles, both signs
     - open (pending ``mode_lead_cap``); the pin table keeps the 480-cycle limit meanwhile
   * - M2
     - Review of the model and logic: the constraints took OUTP and VALID 2.0 ns after the clock edge
       (the delay row at 1 mV), but votes at the trip decide until CLKC falls, about 2.74 ns after
       the edge at ss_cold; the routed controller tolerated OUTP up to 2.80 ns and VALID up to
       3.15 ns, and a hold buffer padded a path that cannot change early.
     - medium
     - Proposed: measure the latest OUTP and VALID at the trip at ss_cold and the earliest at ff_hot, budget the input delays from them, and capture OUTP on VALID if the paths do not meet.
     - ``flow_setup_slack``, ``flow_hold_slack`` with input delays from the latest and earliest
       decisions measured on the transistors
     - open (pending ``vote_timing_budget``)
   * - M3
     - Review of the model and logic: the model took its calibration shift, body kick, settling and
       rate-detector figures from recorded runs, not from block runs at its corner, and the body
       kick dated from circuits before the input gates and the core layout changed.
     - medium
     - The model bench runs the settling and rate-detector benches at its corner; the body kick was
       rerun on the present circuits. The shift and kick stay recorded figures because a rateshift
       run costs 8 CPU-minutes a corner in fast mode and 40 in low-noise mode.
     - model bench; pending item ``model_recorded_terms``
     - partly fixed; open (pending)
   * - M4
     - Review of the model and logic: three fit points fix the three parameters of the fast-mode law,
       so a bent law is not flagged; at ss_cold the fitted law drops decisions below 0.114 mV,
       against about 0.04 mV for the transistors.
     - low
     - None. The error is conservative: the model loses more votes at the trip than the transistors
       and reaches the step cap more often.
     - ``model_delay`` (1 mV, never fitted); residual rows on the model
     - accepted
