# Design notes

Each entry is a failure met while building piatrim: what failed, its cause and the fix. Figures are
from schematic simulations named in each entry.

## Comparator tail too strong
- Failed: with first-stage tails of W = 1 and 4 um at L = 0.15 um, integration took about 50 ps at tt,
  the integration gain gm T / C was about 4, and the fast-mode noise estimate was high.
- Cause: a short integration window averages little of the pair's noise.
- Fix: long, narrow tails (L = 0.5 um, W = 0.5 and 0.42 um), so the tail sets the current and the
  window is long. Fast-mode noise at ff_hot came to 0.81 mV (noise bench, scratch configuration).

## Noise window ended too early
- Failed: ending the integration window when OP reached 10 % of VDD gave a 53 ps window.
- Cause: the second stage's crowbar current lifts OP well before the first stage has integrated.
- Fix: the window ends when DIP falls to 40 % of VDD, where the pair leaves saturation.

## Noise integration grid too coarse
- Failed: the known-answer RC test of the noise integration read low.
- Cause: the frequency grid was too sparse below 1/T, where the window's weighting is largest.
- Fix: a logarithmic grid below 0.1/T. The ff_hot fast-mode estimate moved from 0.89 to 0.81 mV.

## Decision path over its power budget
- Failed: comparator, clock driver and SR latch drew 329, 119 and 102 fJ a decision at tt, 200 MHz,
  about 110 uW against a 100 uW limit for the whole macro.
- Cause: the latch tail of the second stage turned on with the clock while DIP and DIN still held OP
  and ON low through the release devices, so a crowbar current flowed for the whole integration.
  The clock driver and the latch were sized with margin.
- Fix: CLKCB now falls about 0.34 ns (tt) to 0.54 ns (ss_cold) after CLKC through one slow stage in
  the clock driver, smaller reset, release and latch devices, and minimum-size VALID logic. The three
  blocks came to 208, 87 and 69 fJ (about 73 uW). Delay at ss_cold went from 1.31 to 1.44 ns.

## Macro still over its power budget
- Failed: the whole macro drew 107 uW at tt, 200 MHz, fast mode after the first power pass (power
  bench). Split by supply: comparator with its body switches 42.2 uW, clock driver 24.1, SR latch
  15.5, DAC string 19.7, kit clock gate 2.6, the controller's pin loads 3.0.
- Cause: 5 fF wire estimates on CLKC and CLKCB at the slice level repeated the ones inside the
  blocks, the latch had separate high-threshold detectors on OP and ON, and CLKCB came from a NAND
  that loaded CLKC.
- Fix: 2 fF slice-level estimates (the driver abuts the comparator), the latch's input inverters
  double as the detectors, CLKCB is an inverter of the delayed node, a 1.0 um latch tail and 0.6 um
  release devices. The power bench reads 95.9 uW at tt; the fast-mode delay at ss_cold is 1.68 ns.

## Latch tail turned on too late
- Failed: with two L = 1 um inverters (or one L = 2 um pull-up) delaying CLKCB, the comparator made no
  decision at ss_cold.
- Cause: the delay chain slows more at ss_cold than the first stage does, so DIP and DIN had fully
  discharged before the latch tail turned on and no difference was left to regenerate.
- Fix: one slow stage (L = 1 um), about 0.55 ns at ss_cold, ahead of DIP's mid-crossing at 0.73 ns.

## Selector tree loading the string
- Failed: with every tree switch W = 4 um, the unloaded DAC was off by up to about 1 LSB 18 ns after a
  code change, and the trim node's time constant was about 29 ns.
- Cause: about 1.5 pF of switch capacitance, half of it on the string taps.
- Fix: widths growing by the square root of two from the leaves (1 um) to the root (5.6 um). DNL is
  0.02 LSB and the string settles with the trim node.

## Hold capacitor of 1 pF does not settle
- Failed: with 21 x 21 um hold capacitors (about 1 pF) the trim node missed its quarter step by 0.75
  LSB at ss_cold when bit 4 lands on code 48.
- Cause: the string's Thevenin resistance at code 48 is about 17 kOhm at ss_cold, plus about 3 kOhm of
  tree and switch, against 75 ns of quiet time at 11 uA of string current.
- Fix: 15 x 15 um capacitors (0.45 pF at tt). The worst error is now 0.099 LSB. The smaller capacitor
  makes the body more sensitive to kickback, which the calibration-to-operation run measures.

## P-well diodes hold a history-dependent current
- Failed: in the settling bench the kit's p-well to deep n-well diode on a 20 kOhm node held a steady
  current after a step (about 0.5 uA for the parasitic pw2dn model, 1 to 2 mV of error for pw2nd),
  which changed with the history of the node. reltol, abstol, chgtol and the time step changed nothing.
  The comparator also used pw2nd, which is the N+ to p-well junction, as its well diode.
- Cause: the series resistance of the kit's pw2dn model (900e-12 Ohm m2, about 25 pOhm over 36 um2),
  which ngspice turns into an internal node it cannot resolve. A scratch deck with the diode on
  20 kOhm at 0.2 V showed 1.07 uA and a 21 mV error. The same model card with rs = 0 drew 1.6 pA and
  settled exactly.
- Fix: models/pwell_junction.spice holds the kit's pw2dn parameters, its corner terms included, with
  rs = 0. Both p-wells use it with the drawn areas, one level above the drawn cells because Magic
  extracts no well diode, and the settling bench now loads the body with the real core.

## Measure with three arguments
- Failed: `.meas ... param='max(a, b, c)'` gave a syntax error, and the figure kept a stale value.
- Cause: ngspice's max takes two arguments.
- Fix: nested two-argument max in the DAC and settling benches.

## Controller never started in low-noise mode
- Failed: the whole macro in low-noise mode made no decision and READY never rose.
- Cause: d_cosim starts its inputs at 0, so a RST_N held low from time 0 gives no falling edge. The
  controller then depends on gated clock edges while RST_N is low to reset, and at 25 MHz the only
  CLK edge in the 20 ns reset came before CLK_ON opened the gate.
- Fix: the benches lower RST_N after power-up and hold it for three clock periods, so the
  asynchronous reset acts on a real edge.

## Inverting bridge ramped without bound
- Failed: a dac_bridge with its levels swapped (out_low = VDD, out_high = 0), used to drive the kit
  inverters on the controller's outputs, ran to -8 kV after the first long time step.
- Cause: the bridge's ramp is clamped assuming out_high above out_low.
- Fix: the outputs are inverted in the event domain (d_inverter) and the bridges keep their normal
  levels.

## Reset from power-up in d_cosim
- Failed: with RST_N low from time 0, every flip-flop of the controller stayed unknown and the clock
  gate never opened.
- Cause: d_cosim gives the Verilog no reset edge, and the gate was closed while the state was unknown.
- Fix: RST_N low opens the clock gate by itself, and the VALID flag and the CAL request are reset
  from the synchronised reset. The Icarus reset test starts the same way.

## Low-noise decisions finish at 200 MHz
- Failed: in the mode-change run at tt (MODE raised 1 us before CLK slows), the low-noise
  recalibration counted votes made at 200 MHz, ended at code 31 instead of 35, and 7 of 20 low-noise
  decisions at -2 mV were wrong.
- Cause: a low-noise decision takes 1.8 to 2.6 ns from CLK to VALID, so it fits in the 2.5 ns phase
  of the fast clock, and the 0.5 um reset devices cannot recharge the low-noise capacitors in a
  2.5 ns reset phase, which makes the next decision faster still. The vote repeat on a missing VALID
  never comes into play.
- Tried: low-noise capacitors of W = L = 4 um with their own reset devices, clocked first by CLKCB
  and then by CLKC through a NOR with LPB. CLK to VALID rose to 3.4 ns at tt and ff_hot and 4.2 ns at
  ss_cold at 25 MHz, and no VALID rose in low-noise mode at 200 MHz at any corner, but slow ramps in
  low-noise mode at 25 MHz then gave decisions that did not follow the input over the whole +-6 mV
  (tt, reltol 3e-4 and 1e-4), where the smaller capacitors give a clean trip.
- State: reverted to the 2/2 um capacitors. The larger capacitors need the second stage's timing
  reworked for the longer integration.
- Fix: the controller no longer relies on the comparator failing at the fast rate. A clock-rate
  detector on its gated clock (an RC ramp of about 37 kOhm and 0.2 pF, read through an inverter)
  times the low phase before each enabled edge, and in low-noise mode a decision after a low phase
  shorter than 5.7 to 10.2 ns (corners and crossings) is taken again like one without VALID. The
  low-noise clock must therefore keep its low phase above 12 ns.
- A first version ran the ramp in every cycle of a calibration and held the search while the flag
  was low. It worked (mode-change run at tt, 0 errors in 383 decisions), but the ramp and the
  flag's two edges a cycle added 45 % to the time points of a fast calibration and 65 % to a
  low-noise one. Gating the ramp with EN leaves one ramp a vote.

## Time step collapsed at a clock edge
- Failed: a scratch deck with a 40 ns clock stopped with "timestep too small" exactly at the third
  rising clock edge, whatever the integration method or tolerances.
- Cause: with .tran 20p the time steps accumulate rounding error, so the simulator arrived
  4e-21 s short of the breakpoint and tried to close the gap with a step far below its minimum.
- Fix: a step that does not divide the clock period. The whole-macro benches now use tclk/19.3.

## Calibration ran past its window at ss_cold
- Failed: in the offset bench at ss_cold (fast mode, sample 1), READY rose at 3.15 us, after the
  input search had started at 2.8 us, so the run gave no figure.
- Cause: near the trip point a fast-mode decision at ss_cold outlasts the 2.5 ns clock phase, so
  VALID does not rise and the controller takes the vote again, 80 ns later. The simulation has no
  noise, so the same near-balanced vote can miss VALID several times in a row; about ten repeats
  were seen.
- Fix, in the benches: the calibration window is 4 us in fast mode and 11.6 us in low-noise mode.
  The circuit still misses VALID near the trip at ss_cold; a faster VALID path or a longer
  evaluation phase during calibration is open.

## Calibration sees a quieter trim node than operation
- Failed: the offset of one trim code moved by +0.4 to +1.6 mV at tt, and by about 6 mV at ss_cold,
  between calibration conditions and operation (calibration-to-operation bench, earlier circuits).
- Cause, in part: the junction charge of the input pair kicks its p-well down at each evaluation and
  up at each reset. The grounded body recovers at once, but the trimmed body sits behind the
  string's resistance and the 0.45 pF hold capacitor, which do not settle within a 5 ns cycle. At
  full rate the trimmed body starts each evaluation about 5 mV higher than after 15 quiet cycles
  (two slices side by side, tt, ss_cold and ff_hot), about 0.8 mV at the input.
- Fix: the grounded body returns to VSS through trim_return, a switched res_high_po chain with the
  DAC's output resistance at the same code (within 0.7 kOhm at every code and corner) and a 0.11 pF
  MIM for the tree's node capacitance. Both bodies now move alike. Full rate against one edge in 16,
  code 48 on BP: the trimmed body rises 5.57 mV and the returned one 5.43 mV at ss_cold, a difference
  of 0.15 mV (0.02 mV at the input), against 5.5 mV before (body_kick bench in sweeps/, tt -0.05 mV,
  ff_hot -0.16 mV). A full copy of the DAC as the return path gave the same result but doubled the
  CPU time of every slice, because the DAC is most of its devices. The 6 mV at ss_cold came from the
  inverted second stage of the next entries, not from the body.

## False comparator memory at the default tolerance
- Failed: slow ramps up and down over +-6 mV at 200 MHz (slice alone, bodies grounded, nominal
  devices) gave decisions in patterns such as 100100 and 1110111 from -1.4 to +6 mV at tt and over
  the whole +-6 mV at ss_cold, as if the comparator remembered its last decisions.
- Cause: ngspice's default reltol of 1e-3 allows errors of about a millivolt on nodes near VDD/2,
  the size of the input being resolved.
- Fix: reltol=3e-4 for every simulation of the sign-off. At 1e-4 the same ramps trip cleanly at
  0 mV in both directions at tt and ss_cold; at 3e-4 they do too at ss_cold, and at tt one or two
  decisions within 0.2 mV of the trip still flip. 1e-4 made the whole sign-off run about 1.7 times
  longer, past what CI allows, so 3e-4 was taken and the 0.2 mV is part of each offset figure.

## Time step collapsed at the p-well diode
- Failed: two trim runs at -30 mV (ff_hot fast, ss_cold low-noise) stopped with "timestep too
  small", naming the p-well diode (diode_pw2nd_05v5) of the trimmed body. Rerun from the same decks
  they finished, and a 1.2 us cut of a tt offset deck stopped the same way at 0.39 us, so the stop
  comes at random points of long runs.
- Cause: the kit gives the diode a series resistance of about 1 nOhm (rs_int), which ngspice turns
  into an internal node tied by some 4e10 S to the p-well. The run then lives at the edge of
  floating-point resolution on that node.
- Fix: rs_int=0 on both p-well diodes, as the kit's own ESD variant of the diode does. The tt deck
  that stopped at 0.39 us runs through, and so do the two -30 mV runs.

## Sign-off run over CI's two hours
- Failed: the whole sign-off run did not finish within CI's 120 minutes on eight cores (about
  800 CPU-minutes of ngspice). Fast-mode runs cost most: every 5 ns cycle takes about 60 to 75 time
  points, 20 at each clock edge in the clock inverters of the load flip-flops and the kit clock gate,
  and one each 0.26 ns in between.
- Fix: the whole-macro benches follow READY. A timer node counts time from READY's rise, the input
  search, the alternating inputs and the end of the run follow it, and a run stops once its window
  is done, so a 2.4 us calibration no longer waits for a fixed 4 us window (the window bound is now
  6 us fast and 18 us low-noise, so slow calibrations still give a figure). In fast mode the step
  between edges may grow to about 1 ns.

## Low-noise decisions wander near the trip
- Failed: in the offset bench at tt, low-noise mode (sample 1), the fine sweep up gave 1111000001011111
  between -0.1 and +1.1 mV before settling, and the sweep down changed over the same band, so the
  residual figure takes the far edge of a band about 1.2 mV wide. Fast-mode sweeps at tt change
  within 0.1 mV.
- Cause: the simulator tolerance. The same ramp on the slice alone at tt wandered over +-0.8 mV at
  reltol 3e-4 and tripped cleanly at 0.02 mV at 1e-4, at 3e-5 and with a 20 ps step cap. Four
  low-noise pre-trim samples at tt read the same at 1e-4 and 3e-5 and moved by up to 1.5 mV at 3e-4.
- Fix: benches/tolerance.spice sets reltol 1e-4 in low-noise runs and keeps 3e-4 in fast mode, where
  the ramps tripped at the same point at both settings. The mode-change run runs its fast half at
  3e-4 and, from two fast cycles before MODE rises, the rest at 1e-4 (stop, option reltol, resume):
  the same 382 decisions with 0 errors, both READY edges within 4 ps, trim side 0 and code 32 in
  both modes, and 186 239 time points instead of 239 994.

## Fast-mode offset at ss_cold does not follow the calibration
- Failed: at ss_cold in fast mode some samples decide 1 over the whole +-10 mV search right after a
  calibration that ended on a mid-scale code (sample 1, code 41 on BN), and others land 4.8 to 5.8 mV
  off (earlier circuits). At tt the same bench lands within 1.5 mV.
- Cause: the second stage inverted at ss_cold, see the next entry. With a 5 ps step cap the
  comparator alone decided N for +1 to +30 mV in operation, while with the inputs shorted to VCM
  through one source it kept the normal polarity, so calibration and operation disagreed by the
  whole trim range. The sign-off settings (a step of up to 1 ns) happened to give the normal
  polarity in both.
- Fix: an earlier latch tail (next entry).

## Power bench without a window
- Failed: in the sign-off run of commit 9cc3ecf the power bench gave no figure. With nominal devices
  and no added offset the comparator sits exactly on its trip, the noiseless votes never build a
  lead, and READY had not risen after 6 us.
- Cause: a controller with no bound on the votes of a step. Real noise breaks such a tie within a
  few votes, but nothing bounded the time to READY.
- Fix: each step now ends after a bounded number of attempts (controller), and the power bench no
  longer calibrates. After READY no controller flip-flop is clocked and its outputs are static, so
  the bench holds those levels with sources and keeps the kit buffers that load the controller's
  input pins. It runs in 21 s instead of 13 minutes.

## Second stage inverted at ss_cold
- Failed: in fast mode at ss_cold, a step cap of 5 ps or 1 ps or reltol 1e-5 gave the N decision for
  inputs of +1, +3, +10 and +30 mV (nominal devices, bodies grounded, 1 kOhm sources), and P only at
  +100 mV. At tt and ff_hot the polarity was normal.
- Cause: CLKCB fell 0.1 ns after DIP and DIN had started to fall (L = 1 um in the clock driver's slow
  stage). When the latch tail turned on, DIP and DIN were already passing below the release devices'
  threshold, so little of their difference reached OP and ON, and the coupling of the faster-falling
  node through its release device's gate-drain capacitance pulled its own output down more. At
  1.98 V the tail came 23 ps after DIP's 90 % point and the polarity held.
- Fix: the slow stage is L = 0.7 um, so CLKCB falls 48 ps ahead of DIP's 90 % point at ss_cold and
  76 to 137 ps ahead at the other corners and crossings. The ss_cold ramps then trip at 0.05 mV both
  with the inputs shorted and in operation, at a 5 ps cap and at the sign-off settings. It cost
  2.5 uW at tt, which the tail precharge of the next entry more than returned.

## Extracted core over the delay limit
- Failed: the first layout of the core gave 2.18 ns at ss_cold (core_delay bench), against 2.0 ns,
  where the schematic gave 1.47 ns.
- Cause: extracted wiring of 5.6 fF on OP and ON, 7.3 fF on DIP and DIN and 9.9 fF on TAIL. With TAIL
  precharged to VDD, the pair turned on only 0.57 ns after CLKC, and the latch then waited for DIP
  and DIN to fall below the release threshold.
- Fix: TAIL is precharged through a follower (XMLIM) that stops near VDD - Vt, 0.5 V above the
  pair's cut-off at ss_cold, and the latch tail is 2 um wide. The extracted core gave 1.82 ns at
  ss_cold in a scratch copy of the delay deck. The smaller tail swing also cut the power at tt by
  2.2 uW and kicks the p-wells and gates less. The pair stays firmly off in reset, so the start of
  every evaluation still does not depend on the reset time.

## Calibration without a bound
- Failed: in the RTL bench a comparator whose decisions alternate, or one that never raises VALID,
  kept the controller voting for 20,000 cycles and READY never rose.
- Cause: a step ended only on a lead of L votes, and a repeated vote had no limit.
- Fix: every enabled edge of a step counts as an attempt, repeats included, and a step ends after
  64 attempts in fast mode and 32 in low-noise mode on the sign of the lead. A tie trims BP in the
  polarity step and clears the bit in a search step. At the trip a step takes L squared votes on
  average, so a random walk reaches the cap in 0.8 % (fast) and 1.5e-5 (low-noise) of the steps.
  READY rises at most 16 (7 A + 1) + 5 cycles after the request (7191 fast, 3607 low-noise).
- Votes voided by a short low phase count too, so MODE may lead the slowing of CLK by about 480
  cycles at most. Beyond that the polarity step ends on a tie.

## Restart moved the trim path under READY
- Failed: a CAL edge or a MODE change after READY closed SHORT, grounded the bodies and cleared CODE
  on a rising edge while EN and READY were still high (every restart of an extra RTL bench).
- Cause: the restart edge reset the whole state at once, and READY and EN follow on falling edges.
- Fix: the restart edge clears only the flip-flops behind READY and EN, and the trim path, LP, the
  lead and the attempt count are cleared one rising edge later in START, which also restarts the
  16-cycle count.

## Noise read double with the series gates
- Failed: once the noise deck had the series input gates in the path, the fast-mode estimate at tt
  went from 0.78 to 1.56 mV.
- Cause: the estimate divided the drain noise by the input-to-drain gain at each frequency, which
  the gates' RC rolls off above a few GHz.
- Fix: the drain-current spectrum is integrated and referred through the low-frequency gm.

## Pre-trim ramp too narrow
- Failed: fast sample 14 at tt (-24.6 mV) gave no figure with the +-20 mV ramp.
- Fix: a coarse ramp up over +-60 mV at 3 mV a cycle takes the trip after the last low decision,
  then a fine ramp up and down over +-10 mV about it at 1 mV a cycle.

## Layout of the core
- The two p-wells sit in one deep n-well, separated by an n-well stripe, and the deep n-well's
  n-well ring is tied to VDD. The p-wells are 6.0 x 4.8 um and the deep n-well 15.2 x 6.85 um, and
  the well junctions of piatrim_core use those areas.
- Each input device is one two-finger device with a separate dummy beside each end, all of whose
  terminals are on the body. Dummies that shared the end strips added their junction to TAIL,
  because Magic gives a device whose source and drain share a node that node's whole junction area.
- XMLT is one 2 um finger. Two 1 um fingers at L = 0.15 um got gate contacts on alternating sides
  from the kit's generator, which shorted CLKCB to VDD in LVS.
- The layout fault of the sign-off leaves out the n-well stripe, which merges the two p-wells, and
  LVS reports BP and BN shorted.

## Calibration shift at ss_cold with mismatch
- Failed: in the sign-off run of commit 09260d8 (extracted core) the fast-mode residual offset at
  ss_cold was 2.6 to 9.5 mV in five of six samples, and the low-noise one 2.0 to 2.5 mV in three,
  while tt and ff_hot stayed within 1.4 mV. Nominal devices at ss_cold trip at the same point
  (0.30 mV) with the inputs shorted at one edge in 16 and through the pins at every edge, and the
  trim range runs (nominal devices with +-30 mV added) land within 0.55 mV.
- Cause: the mismatch of the input gates. The gates of the pair draw their channel charge and the
  Miller current of DIP and DIN through the input gates at every evaluation: at ss_cold GP dips
  16 mV about 0.5 ns after the edge and stays 5 mV low through the integration (nominal devices,
  scratch transient of the delay deck). A mismatch of the two gates' resistance turns that
  common-mode current into an input offset, and calibration sees the shorting gates while operation
  sees the series gates, so the difference of two independent mismatches is left after trim. The
  4/0.15 um lvt NMOS, which carried most of the current, has 14 % sigma of resistance at ss_cold
  (40 instances of each size at ss_cold with the kit's mismatch, one operating point): halo
  implants raise the threshold of the shortest devices. 4/0.5 um has 3.5 % at a lower resistance.
- Fix: the NMOS of every input gate is 20/0.5 um (the PMOS stays 8/0.35 um), so the gates' sigma
  of resistance falls from about 260 to 11 Ohm. The six fast-mode samples at ss_cold calibrate to
  0.09 to 0.54 mV (scratch run of the sign-off bench on the extracted core, this change), against
  0.94 to 9.54 mV. The same gates four times wider at L = 0.15 um gave 0.14 to 1.24 mV with more
  input capacitance. The input capacitance at INP rises from 53 to 154 fF at tt (input_cap bench),
  which the datasheet states. One fast-mode sample with eight-fold gates ran out of the 6 us that
  the offset deck allowed for a calibration, because a step ran to its attempt cap; the decks now
  allow the controller's worst time to READY from the pin table.

## Calibration shift from the input network
- Failed: `make rateshift` on commit 00b3dc2 (extracted core, nominal devices, code 48 with HALF on
  BP) shifts the offset from calibration to operation by -0.81 mV in fast mode and -0.33 mV in
  low-noise mode at ss_cold, against the architecture's 0.2 mV. At tt the shift is -0.18 and
  -0.05 mV.
- Cause: the input network, not the clock rate. A scratch copy with the operation's input network at
  the calibration's rate (one enabled edge in 16) trips at -30.25 mV against -30.30 mV at every
  edge, so the rate accounts for 0.05 mV; the rest comes from calibration's shorting gates meeting
  at one VCM node behind one 1 kOhm source while in operation each pin has its own 1 kOhm source.
  The gates' charge and Miller current at each evaluation then see a different source impedance.
  With code 0 and no HALF the shift is +0.10 mV, so it grows with the trim imbalance that the bodies
  carry.
- Split further (scratch copies of the ss_cold fast-mode deck, commit bd6ebd8): the VCM source at
  500 Ohm, which gives the gates the operation's common-mode source, calibrates at -29.40 mV (shift
  -0.90 mV), and at 1 Ohm at -29.28 mV (-1.03 mV). So it is the differential impedance; the likely
  mechanism, not measured directly, is that the trimmed pair draws different gate charge on its two
  sides, which two separate sources turn into a differential voltage and the shorted gates do not.
  At ff_hot the shift is -0.08 mV (fast) and +0.05 mV (low-noise).
- Fix: not made yet. Leads: shorting each gate to VCM through its own resistance matched to the
  converter's source, or halving the pair's gate-charge difference under trim. An exact match
  depends on the converter's driver (a SAR drives the gates from its capacitor array's top
  plates), which the macro cannot know, so the datasheet states the bench's source network.

## Power of the extracted core
- Failed: the power bench gave 132.4 uW at tt on the extracted core against 100 uW, and 91.3 uW on
  the schematic, whose comparator has no wiring.
- Cause: the extracted wiring. Removing it net by net from a copy of the extracted comparator
  gave 19 uW on DIP and DIN, 14 uW on CLKC, 6 uW on OP and ON, 5 uW on TAIL and 1 uW on LT. Beyond
  the CV2f of the wiring, a slower DIP and DIN keep the release devices on longer against the
  latch tail, which is now on early, and a slower CLKC edge lets the reset devices and the tail
  conduct together.
- Attempts (power bench at tt and the fast-mode delay at ss_cold, both on the extracted core):
  1. The reset devices XMRP and XMRN moved into the tail row beside the other CLKC gates, so CLKC
     needs one track and no riser across the pair row (9.15 to 4.4 fF): 127.2 uW, 1.76 ns. That
     layout loaded DIP 0.1 fF more than DIN and moved the nominal trip from 0.3 to 0.7 mV.
  2. The same with the latch tail retimed (clock driver XMPX L = 1.0 um instead of 0.7 um, CLKCB
     falls 0.42 ns after CLK at tt): 121.4 uW, 1.84 ns.
  3. The tail row made mirror-symmetric (XMLI outside the reset devices, the deep n-well's VDD tap
     on the axis), with the retiming: 120.8 uW, 1.84 ns (core_delay 1.86 ns), DIP and DIN 8.26 and
     8.23 fF, trip 0.4 mV, comparator 1167.6 um2 instead of 1266.3. This is the present layout.
- Out of reach with layout and timing alone: the schematic without the comparator's wiring already
  draws 91.4 uW; halving every wire of the extracted comparator (scratch copy) gives 109.5 uW, and a
  later latch tail costs ss_cold delay one for one (XMPX L = 1.3 um: 119.6 uW at tt, 2.09 ns at
  ss_cold).
- Lead, not built: a latch tail that turns on as DIP and DIN fall, two PMOS with their gates on DIP
  and DIN in place of the clocked one, removes the crowbar and the CLKCB stage. A scratch copy of
  the extracted power run with that change and the CLKCB stage removed read 102.8 uW (105.4 uW with
  the CLKCB stage kept). It changes the comparator's architecture and every figure, so it needs
  its own layout and a whole sign-off run.

## READY shown for a calibration that a request has overtaken
- Failed: in the cocotb bench around the model (`make logic` on commit 42c658e), a CAL edge or a
  MODE change 0 to 2 cycles before a calibration ended let READY rise 0 to 2 cycles after it, with
  the TRIM of the ending calibration, and fall 1 to 3 cycles later when the restart came (13 cases,
  both modes). MODE pulses of 0.2 to 8 ns at the same moments did the same in 10 of 96 cases. A
  converter that waits for READY after its CAL edge takes this pulse for the new calibration, and
  the inputs are shorted under its next conversion.
- Cause: the request reaches the sequence through two synchronising flip-flops, and the last step
  sets DONE in the meantime, so READY follows DONE on the next falling edge before the restart
  clears it. A MODE pulse shorter than a cycle can also fall between two samples of the MODE
  synchroniser and never restart anything.
- Fix: READY rises only while no request flip-flop is set (`ready <= done && (ready || !requested)`),
  and its fall is as before. Each edge of MODE now sets a request flip-flop of its own, as the CAL
  edge does, and both feed the request synchroniser, so every MODE edge restarts the calibration,
  a sub-cycle pulse included. A request stays set until its restart has cleared DONE and keeps the
  clock gate open until then, so READY is never left low with the clock stopped. The first
  scratch fix, on the RTL before the restructure, held READY back on the whole wake-up term and
  kept the gate open with `!ready` in CLK_ON instead. On the restructured RTL that term would run
  from the falling-edge READY flip-flop to CLK_ON in half a cycle. In the routed layout READY
  leaves its flip-flop 1.93 ns after the falling edge at the slow corner, and CLK_ON must settle
  0.4 ns before CLK rises, which leaves 0.17 ns for a gate and an output buffer that alone takes
  0.25 ns.
- A MODE change can reach the MODE synchroniser one cycle before the request synchroniser, so a
  request edge that lands on a restart adds no second one, and the time to READY stays within
  the pin table.
- Result: `make logic` on commit 1aa717b gave failures = 0 (3509 checks) and unknown_outputs = 0,
  tb_cal_ctrl passed its 36 cases, and the whole macro at tt in fast mode gave 0 errors, TRIM
  code 32 on BN and READY at 2.3528 us as before (`signoff sim signoff/piatrim.toml macro --corner
  tt --at lownoise=0`, schematic core).

## RST_N cuts an evaluation short
- Failed: in the same bench, RST_N falling while CLK and EN were high (after READY, or at the
  enabled edge of a vote) counted a model error each time (15 cases, both modes).
- Cause: EN is reset asynchronously with the rest of the controller, and clock_driver gates CLK
  with EN (a NAND into the CLKC inverter), so CLKC falls inside its high phase and the decision in
  flight is cut off.
- Fix: EN has no reset of its own and follows en_request, which the reset clears, at the next
  falling edge. After power-up EN is unknown until the first falling edge with RST_N low, one CLK
  period at most when CLK starts low as in d_cosim, and the reset test still finds no unknown
  output. tb_cal_ctrl counted the enabled edge of that half cycle as one more vote in its first
  case, so it now counts only edges with EN at 1, and its check that EN moves only while CLK is
  low now holds during reset too. The 15 cases pass (`make logic` on commit 1aa717b).

## Fast-mode delay bends at ss_cold
- Failed: the model's first-cut law, delay = DELAY_FAST_NS - TAU_FAST_NS ln(|v| / 1 mV), fitted by
  least squares to the transistors' delays at 0.3, 3 and 10 mV beyond the trip (model bench,
  extracted core), gave 1.859 ns at 1 mV at ss_cold against 1.782 ns, 4.3 % high. The slope fell
  from 0.258 ns per e-fold of overdrive between 0.3 and 3 mV to 0.139 ns between 3 and 10 mV. At tt
  and ff_hot the two slopes agree within 11 % (0.054 and 0.057 ns, 0.028 and 0.030 ns), and the
  same law is 0.2 % and 0.07 % off at 1 mV.
- Cause: the latch regenerates from the imbalance that the first stage hands it, and at ss_cold
  that imbalance stops growing with the input above a few millivolts. The fit puts the knee at
  4.0 mV.
- Fix: the fast-mode law takes the imbalance u(v) = v / (1 + v / KNEE_FAST_MV) in place of v, and
  the three points fix DELAY_FAST_NS, TAU_FAST_NS and KNEE_FAST_MV. It gives 1.803 ns at 1 mV at
  ss_cold (1.16 %), and at tt and ff_hot the knee stays at the top of its range, 10 V, which is the
  first-cut logarithm (0.18 % and 0.07 %). The low-noise law keeps the first-cut form, whose two
  parameters meet the delays at 1, 3 and 10 mV within 0.5 % at every corner.

## Vote read half a cycle after the flag copy
- Failed: the first run of cal_ctrl through the stock OpenROAD flow (sky130hd, clk at 5 ns,
  ss_n40C_1v60, 5 % derate) gave -2.30 ns of setup slack, from flag_copy through the vote logic
  into SELN.
- Cause: flag_copy was taken on the falling edge before the enabled edge, so the timer gave the
  vote half a period, and the lead was incremented and compared with its limit in the cycle of the
  vote itself.
- Fix: flag_copy is taken on the rising edge at count 14, while EN is still low, and the step end
  and the sign of the lead after each outcome of the vote are registered in the cycles between
  votes (LEAD FLAGS in rtl/cal_ctrl.sv).

## Vote logic too deep behind VALID
- Failed: with those changes the worst path ran from valid_flag through five stages into
  bit_index, -0.59 ns against the 3.0 ns that a decision at 2.0 ns leaves of the cycle.
- Cause: at ss_n40C_1v60 a sky130hd stage takes 0.3 to 0.8 ns, and the decision flag and OUTP
  entered the next-state logic near its start.
- Fix: the next state is worked out for each outcome (OUTP high, OUTP low, no counted decision)
  from registers only, and the decision picks one of the three at the flip-flops.

## Synthesis rebuilt the pick as flip-flop enables
- Failed: with the three outcomes on kept wires, the path from valid_flag still passed an XOR, a
  NOR2 and a NOR4 into the enable multiplexer of bit_index, -1.44 ns before placement.
- Cause: yosys finds that a flip-flop keeps its value in most branches and turns the selection into
  an enable, whose logic then starts from the decision. A keep attribute on the wires does not
  stop this.
- Fix: the pick is a module of its own (cal_ctrl_pick) marked keep_hierarchy, which the flow's
  slang front end keeps, so each flip-flop takes the multiplexer's output directly. The path
  from valid_flag is now an XOR, its buffers and the multiplexer.

## Restart decoded in the cycle of the vote
- Failed: the routed layout then gave -0.38 ns from LP into the next state of HALF. With the
  counted vote registered, the path from LP through the comparison with MODE and the restart
  still missed by 0.80 ns before placement.
- Cause: the restart was decoded from the synchronisers, LP and the state in the same cycle and
  then overrode every next-state bit, so it sat at the start of the deepest logic with the largest
  fanout.
- Fix: whether a decision counts (a long low phase, or fast mode) is registered at the enabled
  edge (vote_counts), and the restart is registered one edge ahead from the next state. Both take
  the same value as before at every edge: in Icarus, the outputs of this RTL and of commit d75d4e6
  side by side matched through the cases of tb_cal_ctrl and 1.6 million cycles of random CAL,
  MODE, reset and comparator activity, except for the reset change below.

## Outputs of the falling edge late at the slow corner
- Failed: READY missed a 0.5 ns output budget by 0.12 ns at ss_n40C_1v60 with maximum RC, and
  GNDP and GNDN a 2.0 ns budget by 0.07 ns.
- Cause: READY and EN leave the falling edge through about 1.0 ns of clock gate and tree, 0.9 ns
  of flip-flop and 0.25 ns of output buffer, so they arrive 2.1 ns after it. GNDP and GNDN come out of set flip-flops,
  which are slower than the reset ones. The first budgets were placeholders.
- Fix: budgets from the receivers. READY and TRIM are read by a converter flip-flop (0.3 ns setup
  at the slow corner), EN must be high 0.3 ns before CLK rises in the clock driver, and the trim
  path, which has 15 cycles to settle, is held to the cycle in which it changes. The routed layout
  has 0.107 ns of setup slack (EN) and 0.172 ns of hold slack at the fast corner.

## MODE read as fast mode after reset
- Failed: with MODE high at the release of RST_N, the controller started in fast mode and
  restarted three clock edges later, when the MODE synchroniser caught up.
- Cause: mode_sync was reset to 0 with the other flip-flops.
- Fix: mode_sync has no reset and samples MODE through the reset, while RST_N keeps the clock
  gate open. LP now rises at the first edge after the reset synchroniser lets go, and LP, every EN
  pulse and READY come three cycles earlier in that case. With MODE low nothing changes. The whole-macro bench at tt
  gave 0 errors and the same trim as the sign-off run of commit 16f2891 in both modes, with READY
  at 2.353 us in fast mode as before and at 9.860 us instead of 9.98 us in low-noise mode.

## Vote logic after the wake-up fix
- Failed: with the MODE request flip-flops, the routed controller missed setup by 0.30 ns at the
  slow corner, from the state flip-flops through a 4-input OR of the state decode into every step
  flip-flop (`bash flow/run.sh`). With the MODE clock defined at the port, the clock tree builder
  had also buffered the MODE synchroniser's and the gate's logic as clock nets, and READY's input,
  which then read MODE itself as well, missed by 0.60 ns.
- Cause: the next-state logic maps differently after any change of the module. Timed after
  synthesis at ss_n40C_1v60 with wire loads, the slack into the step flip-flops was 0.64 ns on
  commit 80dfe16 and -0.78 to +0.01 ns over twelve equivalent forms of the wake-up fix, with a
  4-input OR of the state decode taking 1.5 ns on the worst path.
- Fix: the vote is taken on vote_pending alone, outside the case of the state. Only POLARITY and
  SEARCH set vote_pending, and every vote and restart clears it, so nothing changes at the pins:
  in Icarus the outputs of the two forms matched through 4 million cycles of random CAL, MODE,
  reset and comparator activity, with 292 READY rises and 2441 restarts. The MODE clock starts at
  the two request flip-flops. The routed layout has 0.022 ns of setup slack (READY) and 0.111 ns
  of hold slack (`signoff sim signoff/piatrim.toml flow` on commit 1aa717b), less margin than the
  0.107 ns before, and the next change of the module can move it by a few tenths of a
  nanosecond either way.

## Datasheet silent on trim drift and on what the power figure counts
- Failed: the datasheet said only that the trimmed body stays on the DAC until the next
  calibration, so a converter that calibrates once at power-up and lets the supply sag would expect
  the residual to hold. The power row, the README's summary and the pending row read as the power
  of the whole macro.
- Cause: the trim DAC is a divider of VDD and the pair's trim gain moves with temperature, so a
  held code moves the offset when either moves; every bench of the project calibrates and measures
  at one condition. The power bench replaces cal_ctrl by fixed levels and one buf_1 on each of its
  input pins, while OUTP selects cal_ctrl's next-state multiplexer at every decision, after READY
  too.
- Fix: the CAL row of the pin table and the calibration sequence say that the trim holds at the
  supply and temperature at which it was found and that CAL must run again after either has moved.
  The power row, the README and the pending row say that the controller's logic is not counted.
  No bound on the drift is given until a run of the project's own measures one; power_fast stays
  pending.
