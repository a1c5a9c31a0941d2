# piatrim datasheet

piatrim is a self-calibrating dynamic comparator for 10-bit SAR converters in SKY130. Its input
offset is trimmed through the bodies of the input pair, which sit in two isolated p-wells over one
deep n-well. The core (comparator, side-select switches and hold capacitors) is drawn, and every
bench of the sign-off simulates its extracted netlist; the other blocks are schematics with
junction areas and estimated wire loads. Each figure names the run that made it. The tables of the
last whole sign-off run are in the generated file datasheet_figures.md beside this one, and its
plots are in plots/.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | analog in | comparator inputs, common mode at VCM; 154 fF at INP in reset at tt (input_cap bench, extracted core), through about 0.6 kOhm of input gate at ss_cold |
| VCM | analog in | common-mode level used during calibration, nominally VDD/2 |
| CLK | in | 200 MHz (fast) or 25 MHz (low-noise), 50 % duty; the comparator evaluates while CLK is high |
| MODE | in | 0 fast, 1 low-noise, asynchronous; CLK must run at the low-noise rate (50 % duty, low phase at least 12 ns) before MODE rises, or within about 480 cycles after it |
| RST_N | in | asynchronous reset, held low for at least three CLK periods; calibration starts when it is released |
| CAL | in | a rising edge restarts calibration, also after READY. The trim holds at the supply and temperature at which it was found. CAL must be raised again after either has moved: a code found at 1.8 V and used at 1.62 V fails the residual limit. |
| OUTP, OUTN | out | latched decision, held until the next decision |
| VALID | out | high from the settled decision until the comparator resets; it rises after OUTP and OUTN show the new decision |
| READY | out | high once calibration has finished, at most 7191 CLK cycles (fast) or 3607 (low-noise) after a CAL edge, a change of MODE or the release of RST_N |
| TRIM[6:0] | out | side (TRIM[6] = 1 when BP is trimmed) and code found by the last calibration, valid while READY is high |

## Modes

| | Fast (MODE low) | Low-noise (MODE high) |
|---|---|---|
| CLK | 200 MHz | 25 MHz |
| First-stage tail | 0.5/0.5 um and 0.42/0.5 um | 0.5/0.5 um only |
| Integration capacitors on DIP and DIN | off | on |
| Lead of votes that ends a search step | 4 | 2 |
| Attempts after which a step ends anyway | 64 | 32 |
| Time to READY, whole macro with 20 mV added (sign-off run) | 2.35 us | 9.86 us |

A change of MODE restarts the calibration in the new mode. CLK must already run at the low-noise
rate when MODE rises, or follow within about 480 cycles (pin table).

## Calibration sequence

After RST_N, a CAL rising edge or a change of MODE, the inputs are shorted to VCM and both bodies are
grounded. A run of votes decides which side is weaker, and that side's body is connected to the DAC.
Each of the six bits is then set and decided by votes, one comparator edge in 16 so the trim node can
settle for 15 cycles, and a step ends when one side leads by L votes (L = 4 in fast mode and 2 in
low-noise mode) or after 64 attempts in fast mode and 32 in low-noise mode, repeated votes included.
A step that reaches its cap is decided by the sign of the lead, and a tie trims BP in the polarity
step and clears the bit in a search step. After the search the ladder is raised by half a step (HALF), so the quantisation error
is about half a step either way, and READY rises after one more settling window. The trimmed body stays
on the DAC, and the other body on the return path, until the next calibration. The trim holds at
the supply and temperature at which it was found. CAL must be raised again after either has moved:
a code found at 1.8 V and used at 1.62 V fails the residual limit. No flip-flop of the
controller is clocked after READY: a CAL edge or a new MODE wakes its clock gate asynchronously.
Every edge of MODE restarts the calibration, also a pulse shorter than a cycle, and READY does not
rise while a CAL or MODE request is waiting, so it never shows the result of a calibration that a
request has overtaken. On a restart READY and EN fall first, and the inputs are shorted and the
bodies returned one clock edge later. EN falls while CLK is low, also when RST_N falls.

The return path (trim_return) is a switched res_high_po chain with the DAC's output resistance at
the same code and about its node capacitance, at 0 V. The input pair kicks junction charge into both
p-wells at every evaluation, and with equal impedance behind them both bodies move alike, so the
offset found at one edge in 16 holds at the full rate.

A small clock-rate detector (rate_detect) on the controller's gated clock times the low phase before
each enabled edge of a calibration, and flags it when it lasts longer than 5.7 to 10.2 ns (tt, ss_cold,
ff_hot and the four crossings). In low-noise mode a decision after a shorter low phase is taken again,
as one without VALID is, and counts against the step's cap, so MODE may lead the slowing of CLK by
about 480 cycles at most. The detector
reads the low phase only, so the 50 % duty of the pin table is what keeps the high phase long too.
Between votes and after READY it does not switch.

## Results

"Sign-off run" below is `.ci/run` of commit bd1c2bd on a clean clone with an empty HOME,
which ran `signoff run` on both configurations. Transistor figures come from the extracted core
with the other blocks as schematics, model figures from the real-number model fitted at the same
corner, and noise figures are estimates from .noise. Rows not met stand in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | View |
|---|---|---|---|---|---|
| Residual offset after trim, fast, worst of 6 samples (mV) | 1.5 | 0.35 | 0.61 | 0.35 | extracted core |
| Residual offset after trim, low-noise, worst of 6 samples (mV) | 1.5 | 0.45 | 0.45 | 0.35 | extracted core |
| Residual with +-30 mV added, worst of both modes (mV) | 1.5 | 0.26 | 0.25 | 0.45 | extracted core |
| Residual with decision noise, 1000 calibrations, 99.9th percentile, fast / low-noise (mV) | 1.5 | 0.74 / 0.67 | 1.31 / 0.93 | 0.70 / 0.69 | model |
| Fast-mode delay at 1 mV beyond the trip (ns) | 2.0 | 1.09 | 1.78 | 0.88 | extracted core |
| Model's fast-mode delay against the transistors' (%) | 15 | 0.18 | 1.16 | 0.07 | model and extracted core |
| Noise, low-noise mode, estimate (mV rms) | 0.4 | 0.24 | 0.22 | 0.29 | extracted core |
| Noise, fast mode, estimate, stretch (mV rms) | 0.9 | 0.46 | 0.35 | 0.60 | extracted core |
| Power, fast mode, 200 MHz, controller's logic not counted (uW) | 100 | 120.6 | | | extracted core |
| Whole macro, 20 mV added, errors in 101 decisions, fast / low-noise | 0 | 0 / 0 | 0 / 0 | 0 / 0 | extracted core |
| Whole macro, mode change (MODE 1 us before CLK slows), errors | 0 | 0 | | | extracted core |
| VALID stale, missing or wrong, +-1 mV about the trip | 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | extracted core |
| Trim node settling, worst vote (LSB) | 0.25 | 0.046 | 0.136 | 0.013 | extracted core |
| Input gate resistance at VCM (kOhm) | 3 | 0.31 | 0.62 | 0.27 | schematic |
| Top of the trim DAC (V) | 0.3 | 0.252 | 0.234 | 0.268 | schematic |
| Clock-rate detector delay (ns) | 4 to 14 | 7.07 | 10.23 | 5.73 | schematic |
| Pre-trim offset sigma, 20 samples, fast / low-noise (mV, reported) | | 6.7 / 7.9 | | | extracted core |
| Logic bench, failing checks / reset test, unknown outputs | 0 / 0 | 0 / 0 | | | RTL and model |
| Routed controller, setup / hold slack, ss_n40C_1v60 and ff_n40C_1v95, 5 % derate (ns) | 0 | 0.022 / 0.111 | | | routed layout |
| Routed controller, routing, DRC, antenna and constraint violations | 0 | 0 | | | routed layout |
| Core area, comparator / side_select (um2, reported) | | 1167.6 / 1098.7 | | | layout |

The tables of every run are in datasheet_figures.md. The plots below come from the same run
(`make datasheet`).

![delay against overdrive](plots/delay_overdrive.png)

![residual histograms](plots/residual_histogram.png)

![trim transfer](plots/trim_transfer.png)

![noise by mode](plots/noise_by_mode.png)

## Main sizes

| Block | Device | Size | Reason |
|---|---|---|---|
| comparator | input pair | nfet_01v8_lvt, 2 fingers of 3/0.5 um a side, each side in its own 6.0 x 4.8 um p-well | overdrive at VCM = 0.81 V cold, trim gain, kickback into the hold node |
| comparator | first-stage tails | 0.5/0.5 um (both modes) and 0.42/0.5 um (fast only) | long tails set the current and the integration window |
| comparator | tail precharge | 0.42/0.15 um PMOS switch and 0.42/0.15 um NMOS follower | TAIL stops near VDD - Vt, 0.5 V above the pair's cut-off at ss_cold |
| comparator | latch tail | pfet 2/0.15 um | regenerates in time at ss_cold against the extracted latch loads |
| comparator | low-noise capacitors | nfet gate, 2/2 um a side, switched onto DIP and DIN by 0.5 um gates | longer integration in low-noise mode |
| clock_driver | CLKCB delay | one 0.42/1.0 um pull-up | CLKCB falls 0.42 ns after CLK at tt, against the extracted first stage; the ss_cold delay is 1.78 ns (sign-off run of commit 16f2891) |
| trim_dac | string | 64 units of res_high_po 2.85/1.9 um (about 360 Ohm), half unit shorted by a 40 um switch until HALF | 11 uA at tt, settling at code 48 |
| trim_dac | upper divider | 8 segments of 0.35/16.8 um | tap at 0.135 to 0.144 VDD |
| trim_return | binary segments | res_high_po, each bit's step of the DAC's output resistance, bypassed by 4 um switches | the grounded body sees the DAC's resistance at the same code, at 0 V |
| side_select | hold capacitors | cap_mim_m3_1, 15 x 15 um (0.45 pF) | a quarter step in 75 ns at ss_cold |
| input_short | gates | nfet_01v8_lvt 20/0.5 um with pfet_01v8_lvt 8/0.35 um | 0.62 kOhm at ss_cold, and about 11 Ohm sigma of resistance, so the pair's common-mode gate current leaves little offset |

## Layout

layout/core.tcl draws comparator and side_select with Magic and the kit's device generators
(`make layout drc lvs pex`). The two p-wells sit in one deep n-well, split by an n-well stripe, with
the deep n-well's ring tied to VDD. Each input device has a dummy beside each end whose terminals
are all on its body. The rows are mirrored about the symmetry axis, and the hold capacitors stand
side by side above the body switches.

![core layout](plots/core_layout.png)

| Cell | Size (um) | Area (um2) | Extracted wiring |
|---|---|---|---|
| comparator | 33.1 x 35.3 | 1168 | TAIL 8.7 fF, DIP and DIN 8.3 fF, OP and ON 5.6 fF, CLKC 4.2 fF, CLKCB 0.8 fF |
| side_select | 36.7 x 29.9 | 1099 | 60 fF in all |

The p-wells are 28.6 um2 (21.5 um of perimeter) each and the deep n-well 104.1 um2 (44.1 um), which
are the areas of the well junctions in piatrim_core. DRC is clean in Magic's full rules and in the
kit's KLayout deck, and netgen matches both cells (`signoff run signoff/piatrim_core.toml`).

## Trim gain and DAC tap

The trim gain is the shift of the input offset per volt on one body, from an input search with
that body at 0, 0.15 and 0.3 V and the other at 0 (benches/trim_gain.sp). The figures below come
from `make trimgain` on the circuits of commit 00b3dc2 with the extracted core, nominal devices, at
the two binding crossings (sweeps/sweeps.toml): ss, -40 C, 1.98 V with res and cap high, and ff,
125 C, 1.62 V with res and cap low. The tt figures are from the circuits of the first cut.

| Crossing | Mode | Trim gain, 0 to 0.3 V | Trim gain, 0 to 0.15 V |
|---|---|---|---|
| ff, 125 C, 1.62 V | fast | 0.155 | 0.151 |
| ff, 125 C, 1.62 V | low-noise | 0.157 | 0.152 |
| ss, -40 C, 1.98 V | fast | 0.163 | 0.156 |
| ss, -40 C, 1.98 V | low-noise | 0.163 | 0.155 |
| tt (first cut) | fast | 0.159 | |
| tt (first cut) | low-noise | 0.161 | |

The top of the ladder is 0.219 V at ff, 125 C, 1.62 V and 0.285 V at ss, -40 C, 1.98 V (the dac
bench of `make crossings`), 0.135 to 0.144 of VDD. The range is then about 34 mV at the weakest
crossing (0.155 times 0.219 V) and one step 0.73 mV at the strongest (0.163 times 4.46 mV), so the
ladder reaches 30 mV with margin and the half-step raise leaves about 0.36 mV of quantisation error
either way. The gain over the lower half of the ladder is 3 to 5 % below the gain over the whole.

## Settling of the trim node

benches/settle.sp runs the slice with the real core (well junctions, string, return path) at
ss_cold, steps the trim DAC through the codes of two searches with 75 ns (15 cycles at 200 MHz)
from each code change to the vote, and clocks the comparator at each vote. It prints the error of
the body at each vote against the settled value (`signoff sim signoff/piatrim.toml settle --corner
ss_cold`). The worst step is bit 4 landing on code 48: 0.136 LSB at ss_cold with the extracted core
in the sign-off run of commit 16f2891 (0.046 at tt, 0.013 at ff_hot), against the quarter step
allowed. On the schematic core a 200 MHz clock at every edge gave 0.1183 LSB against 0.1178 LSB
with the vote edges alone, at twice the CPU time.

## Body kick

The input pair kicks junction charge into both p-wells at every evaluation. benches/body_kick.sp
(sweeps/) runs two slices side by side with the inputs shorted and BP on code 48 with HALF, one
clocked once in 16 cycles as in a vote and one at every edge as in operation, and reads both bodies
before an enabled edge (`signoff sim sweeps/sweeps.toml body_kick --corner ss_cold,tt,ff_hot`).

| Corner | Trimmed body, full rate less 1 in 16 (mV) | Returned body (mV) | Difference (mV) |
|---|---|---|---|
| ss_cold | 5.03 | 4.74 | 0.29 |
| tt | 6.23 | 6.25 | -0.03 |
| ff_hot | 7.35 | 7.59 | -0.24 |

These come from the circuits of commit 00b3dc2, the present ones, with the extracted core (`signoff
sim sweeps/sweeps.toml body_kick --corner ss_cold,tt,ff_hot` on commit 5e69705). Before the return
path the grounded body did not move and the difference was the whole 5.5 mV at ss_cold, about
0.9 mV at the input. Through the trim gain of 0.16 the difference is now under 0.05 mV.

## Calibration against operation

The calibration votes with the inputs shorted to VCM and the comparator clocked once in 16 cycles,
and the converter uses it with the pins driven and every cycle clocked. benches/rateshift.sp
measures the offset of one trim code both ways (`make rateshift`).

On the nominal devices with the extracted core at ss_cold, slow ramps with the bodies on the return
path trip at 0.30 mV both at one edge in 16 with the inputs shorted and at every edge through the
pins (scratch ramps of the slice, 0.2 mV a vote). With mismatch, the shift came from the input
gates: the gates of the pair draw their channel charge and the Miller current of DIP and DIN
through them at each evaluation (GP dips 16 mV at ss_cold), calibration sees the shorting gates and
operation the series gates, and the two pairs mismatch independently. With 4/0.15 um NMOS gates
the fast-mode samples at ss_cold landed 0.9 to 9.5 mV off (sign-off run of commit 09260d8). The
gates' NMOS is now 20/0.5 um, whose resistance has about a twentieth of the sigma, and the six
samples at ss_cold land within 0.61 mV in fast mode and 0.45 mV in low-noise mode (`signoff sim
signoff/piatrim.toml offset --corner ss_cold --at lownoise=0,1 --samples 6` on the circuits of
commit 00b3dc2). The price is the input capacitance: 154 fF at INP in reset at tt instead of 53 fF
(benches/input_cap.sp).

With the code fixed, `make rateshift` (commit 00b3dc2, extracted core, nominal devices, code 48 with
HALF on BP, about 29 mV of trim) measures the offset under calibration conditions (inputs shorted
to VCM through one 1 kOhm source, one enabled edge in 16) and in operation (each pin driven through
its own 1 kOhm source, every edge enabled) and reports operation less calibration. The figures are
the trip points of the two searches, post-processed with `python -m measure.rateshift`:

| Corner | Mode | Calibration (mV) | Operation (mV) | Shift (mV) |
|---|---|---|---|---|
| tt | fast | -29.40 | -29.58 | -0.18 |
| tt | low-noise | -29.35 | -29.40 | -0.05 |
| ss_cold | fast | -29.58 | -30.39 | -0.81 |
| ss_cold | low-noise | | | -0.33 |
| ff_hot | fast | -29.00 | -29.08 | -0.08 |
| ff_hot | low-noise | -29.00 | -28.95 | +0.05 |

The ff_hot rows come from `signoff sim sweeps/sweeps.toml rateshift --corner ff_hot --at
lownoise=1,0 --samples 0` on commit bd6ebd8, whose circuits are those of commit 00b3dc2, after the
runs of `make rateshift` at ff_hot were cut off by machine restarts; the ss_cold low-noise row keeps
only its shift from the run's report. At ss_cold in fast mode the calibration search missed VALID
once and the operation search three times. The shift at ss_cold is above the 0.2 mV of the
architecture's budget (stretch row calibration_shift of sweeps/sweeps.toml), and it stays in the
pending list. Two scratch copies of the ss_cold fast-mode deck, outside the repository, split it:

| Scratch run | Calibration (mV) | Operation (mV) | Shift (mV) |
|---|---|---|---|
| code 0, no HALF | 0.35 | 0.45 | +0.10 |
| code 48 with HALF, operation's input network at one edge in 16 | | -30.25 | |
| code 48 with HALF, operation's input network at every edge (same deck) | | -30.30 | |
| code 48 with HALF, VCM source 500 Ohm instead of 1 kOhm | -29.40 | -30.30 | -0.90 |
| code 48 with HALF, VCM source 1 Ohm | -29.28 | -30.30 | -1.03 |

So the clock rate (body kick and reset time) moves the trip by 0.05 mV and the input network by
about 0.7 mV, and the part that comes from the input network grows with the trim imbalance. It is
not the common-mode impedance: with the VCM source at 500 Ohm the two gates see the 500 Ohm of
common-mode source that they see in operation, and the shift grows to -0.90 mV; with a stiff VCM it
is -1.03 mV. What is left is the differential impedance. The likely mechanism, which these runs do
not measure directly: with one body raised the two input devices draw different gate charge at each
evaluation; in operation the difference flows through the two separate 1 kOhm sources and leaves a
differential voltage on the gates, while in calibration the gates meet at VCM through the shorting
gates' resistance alone. The shift therefore depends on the converter's driver, which the macro
cannot know (a SAR drives the gates from its capacitor array's top plates), and these runs use 1
kOhm on each pin. The same operation deck gave -30.30 mV in the scratch folder and -30.39 mV in the
make rateshift run, a spread of 0.09 mV between two runs of one deck that is not explained yet. The
residual offset rows, which calibrate through the shorting gates and measure through the pins with
mismatch at every corner, include this shift and are met.

## Simulator tolerance

ngspice's XSPICE devices force trtol to 1 in every deck with the controller. The sign-off runs
fast-mode benches at reltol 3e-4 and low-noise benches at 1e-4 (benches/tolerance.spice).
The mode-change run holds 3e-4 until two fast cycles before MODE rises and 1e-4 from there on.

| Case | Sign-off setting | Tighter settings | Result |
|---|---|---|---|
| slice ramp, fast, tt, 0.05 mV a cycle | 3e-4, step up to 1.035 ns | 1e-4; 1e-4 with a 10 ps step | trip at 0.02 mV in all three |
| slice ramp, fast, ss_cold | 3e-4, 1.035 ns | 1e-4 | trip at 0.02 mV in both |
| slice ramp, low-noise, tt | 1e-4, 2.07 ns | 3e-5; 3e-4 with a 20 ps step | trip at 0.02 mV in all three; at 3e-4 and 2.07 ns decisions wander over +-0.8 mV |
| pre-trim offset, low-noise, tt, 4 samples | 1e-4 | 3e-5 | -5.1, 7.9, -11.1 and -1.1 mV at both (3e-4 gave -3.6, 6.4, -10.6 and -1.1) |

The slice ramps were scratch decks of the slice with its input gates and flip-flop loads, outside
the repository, on the schematic comparator before its tail precharge got the follower. The
pre-trim runs used the pretrim bench on the present schematics with the [spice] reltol changed. The record
of the whole macro is `make convergence`: the residual offset of the nominal devices with 7 mV added
at tt and ss_cold in both modes, at the sign-off settings and with reltol, chgtol and the maximum
step three times tighter, on the extracted core.

| Case | Sign-off settings | Three times tighter |
|---|---|---|
| tt, fast | 0.155 mV, code 11 on BN | 0.155 mV, code 11 on BN |
| ss_cold, fast | 0.108 mV, code 11 on BN | 0.108 mV, code 11 on BN |
| tt, low-noise | 0.251 mV, code 11 on BN | 0.251 mV, code 11 on BN |
| ss_cold, low-noise | 0.051 mV, code 11 on BN | 0.051 mV, code 11 on BN |

Every case lands on the same code and within 0.001 mV, which is what the residual rows need of a
few tenths of a millivolt. These runs were made by `make convergence` on the circuits of commit
00b3dc2 (input gates at L = 0.5 um, the compact core); on the circuits of commit 157b9ee the same
record gave 0.155, 0.058, 0.251 and 0.151 mV, also the same at both settings.

## Clock-rate detector

rate_detect times the low phase of the controller's gated clock before each enabled edge of a
calibration. benches/rate.sp runs it behind the kit clock gate with EN high, 40 cycles at 200 MHz
and then 25 MHz, and prints the delay from the fall of GCLK to SLOW, the time SLOW stays up after the
rising edge that reads it, and the lowest SLOWB at 200 MHz (`signoff sim signoff/piatrim.toml rate
--corner C`, with `--at vdd=` for the crossings).

| Corner | Delay (ns) | Hold (ns) | Lowest SLOWB / VDD at 200 MHz |
|---|---|---|---|
| tt | 7.07 | 0.67 | 0.997 |
| ss_cold | 10.23 | 1.08 | 0.997 |
| ff_hot | 5.73 | 0.52 | 0.996 |
| ff, 125 C, 1.62 V | 6.37 | 0.72 | 0.996 |
| ss, -40 C, 1.98 V | 8.08 | 0.64 | 0.997 |

The delay sits between the 2.5 ns low phase of the fast clock and the 20 ns of the low-noise clock
with a factor of at least 2 each way, and the pin table asks for a low phase of at least 12 ns in
low-noise mode.

## Controller layout

cal_ctrl is placed and routed by the stock OpenROAD flow on the kit's sky130hd cells (`make flow`,
flow/config.mk and flow/constraints.sdc). The flow repairs timing at both library corners below.
Once routed, each corner is timed alone in its own OpenROAD session, with parasitics that OpenRCX
extracts using the kit's rules for that corner and a 5 % derate on cells and nets, early and late.

| Corner | Liberty | Parasitics | Reason |
|---|---|---|---|
| slow | ss_n40C_1v60 | rules.openrcx.sky130A.max.calibre | 1.60 V is the nearest view at or below the 1.62 V of the range, and at that supply the cells are slower cold than hot: ss_100C_1v60 leaves 0.223 ns of setup slack on the same layout |
| fast | ff_n40C_1v95 | rules.openrcx.sky130A.min.calibre | 1.95 V is the highest view within the range (the kit has none at 1.98 V), and at that supply the cells are faster cold than hot: ff_100C_1v95 leaves 0.185 ns of hold slack |

The kit's views stop at 100 C. At 1.60 V the 100 C view is faster than the -40 C one, and at 1.95 V
it is slower, so at both ends heat moves away from the binding corner, and 125 C is taken not to
bind.

Time zero is the macro's CLK pin: the controller's clock arrives through the kit clock gate, which
the constraints give as the driver of the clk port. Every port has a budget.

| Port | Budget | Source |
|---|---|---|
| clk | 5.0 ns period | fast mode |
| outp | settles 0 to 2.0 ns after the enabled edge | delay row |
| valid | clock of the decision flag, whose paths into clk have 3.0 ns (set_max_delay, latencies kept) | delay row |
| slow_clock | changes 0.5 to 1.1 ns after the edge that reads it | rate bench, 0.52 ns hold at ff_hot and 1.08 ns at ss_cold |
| cal | clock of the wake-up request, whose paths into clk have 5.0 ns | two-stage synchroniser |
| rst_n | asynchronous, no hold check | two-stage synchroniser |
| mode | asynchronous, no hold check; each edge also clocks a wake-up request of its own, whose paths into clk have 5.0 ns | two-stage synchronisers |
| en | settled 0.3 ns before CLK rises | NAND of the clock driver |
| clk_on | settled 0.4 ns before CLK rises | setup of the clock gate's latch at the slow corner |
| ready, trim | settled 0.3 ns before CLK rises | setup of a converter flip-flop at the slow corner |
| short_in, lp, code, half, selp, seln, gndp, gndn | settled within the cycle | the trim path has 15 cycles |

The figures below are from `signoff sim signoff/piatrim.toml flow` on commit 1aa717b, which took
4.5 minutes on two cores (6.5 CPU-minutes). The layout holds 69 flip-flops and 648 cells without fill and tap cells
(5977 um2) on a 118.4 x 118.4 um die. Routing,
the KLayout rules of the flow, the antenna check, check_setup and the slew, capacitance and fanout
limits found no violation at either corner.

| Figure | slow | fast |
|---|---|---|
| Setup slack (ns) | 0.022 (READY) | 1.489 |
| Hold slack (ns) | 0.154 | 0.111 |

## Crossings

`make crossings` runs the shortest bench of each block at the four crossings of the specification's
ranges: ss, -40 C, 1.98 V with res and cap high (ss_cold_hv); ff, 125 C, 1.62 V with res and cap low
(ff_hot_lv); and the passives against the transistors, ss, -40 C, 1.62 V with res and cap low
(ss_cold_rc_low) and ff, 125 C, 1.98 V with res and cap high (ff_hot_rc_high). The figures below are
from `make crossings` on the circuits of commit 00b3dc2, with the extracted core and the other blocks
as schematics, nominal devices (sweeps/sweeps.toml; the limits are those of the rows of
signoff/piatrim.toml that read the same figure).

| Bench, figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|
| delay, fast mode at 1 mV beyond the trip (ns) | at most 2.0 | 1.020 | 1.191 | 1.785 | 0.879 |
| valid, stale / wrong / missing, fast, 16 decisions | 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 |
| valid, stale / wrong, low-noise, 16 decisions | 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| dac, top of the ladder (V) | at most 0.3 | 0.285 | 0.219 | 0.236 | 0.266 |
| dac, worst DNL (LSB) | | 0.003 | 0.015 | 0.013 | 0.007 |
| settle, worst vote error (LSB) | at most 0.25 | 0.119 | 0.017 | 0.011 | 0.156 |
| switch_res, gate on-resistance at VCM (kOhm) | at most 3 | 0.23 | 0.42 | 0.62 | 0.27 |
| rate, delay of SLOW (ns) | 4 to 14 | 8.07 | 6.36 | 7.06 | 9.20 |
| rate, hold of SLOW (ns) | at least 0.2 | 0.65 | 0.71 | 1.07 | 0.52 |
| rate, lowest SLOWB / VDD at 200 MHz | at least 0.9 | 0.997 | 0.996 | 0.995 | 0.998 |
| body_kick, trimmed less returned body (mV) | -1.2 to 1.2 (stretch) | 0.015 | -0.002 | 0.067 | 0.080 |

Every figure meets its limit. The slowest decision is at ss, -40 C and 1.62 V with the passives low,
1.785 ns, against 1.78 ns at ss_cold with typical passives (sign-off run of commit 16f2891); the
worst settling is at ff, 125 C, 1.98 V with the passives high, where the string is slowest against
the leakiest wells.

## Real-number model

model/ holds a real-number model of the macro in SystemVerilog: comparator_model.sv (input short,
trim path, body settling, decision noise, delay against overdrive, calibration shift and body kick),
rate_detect_model.sv, and piatrim_model.sv around rtl/cal_ctrl.sv. The model bench (`signoff sim
signoff/piatrim.toml model --corner C`, or `make model` for the three corners) fits the model's
parameters at each corner to block runs on the circuits of the other benches, with the extracted
core, and writes them to model_params.json in its run folder.

The block runs are benches/model_fit.sp and benches/noise.sp. The first drives the slice through
the 1 kOhm sources and the input gates with the load flip-flops on its outputs, as benches/delay.sp
does:
- the trip with both bodies grounded, from staircases of 1, 0.1 and 0.02 mV steps;
- the fast-mode delay, CLK to OUTP and OUTN at 200 MHz, at 0.3, 1, 3 and 10 mV either side of that
  trip, two decisions of each sign;
- the trip with BP on code 32 of the DAC, from staircases of 1 and 0.1 mV steps, and the DAC tap;
- the low-noise delay at 25 MHz and reltol 1e-4, at 1, 3 and 10 mV either side of the fast-mode
  trip, one decision of each sign.

Each delay is the mean of the two signs, which cancels a small error in the trip (the decisions
within about 0.04 mV of the trip at ss_cold take longer than the clock's high phase, so the
staircases find it to a few hundredths of a millivolt). The trim gain is the shift of the trip
divided by the change of BP less BN at the clock edges, so the body kick in both runs drops out.

| Parameter | Source |
|---|---|
| DELAY_FAST_NS, TAU_FAST_NS, KNEE_FAST_MV | the fast-mode law through the delays at 0.3, 3 and 10 mV; the 1 mV delay is kept for the check |
| DELAY_LOWNOISE_NS, TAU_LOWNOISE_NS | the low-noise law, least squares through the delays at 1, 3 and 10 mV |
| NOISE_FAST_MV, NOISE_LOWNOISE_MV | benches/noise.sp and measure/noise.py |
| TAP_V, TRIM_GAIN_FAST | the trip search with BP on code 32 |
| TRIM_GAIN_LOWNOISE | TRIM_GAIN_FAST, because the two modes agree within 1 % in the trim gain table above |
| TAU_TRIM_NS | 75 ns / ln(16 / e), with e the worst settling error in LSB from benches/settle.sp at the corner |
| SHIFT_FAST_MV, KICK_FAST_MV | the kick is the trim gain times the body kick of the body kick table, and the shift is the fast-mode calibration shift less that kick, because the shift was measured at every edge and holds the kick |
| SHIFT_LOWNOISE_MV, KICK_LOWNOISE_MV | the low-noise calibration shift, and no kick, because the body kick was recorded in fast mode only |
| RATE_DELAY_NS, RATE_HOLD_NS | benches/rate.sp at the corner |

The bench also runs benches/settle.sp and benches/rate.sp at its corner. Only the calibration shift
and the body kick are typed in, in model/measured.toml, which names the run that made each figure,
because `make rateshift` costs about 8 CPU-minutes a corner in fast mode and 40 in low-noise mode
(pending list, model_recorded_terms). The model itself
then runs in Icarus (model/tb/delay_tb.sv with the fitted parameters and no noise): it calibrates,
and eight fast-mode decisions alternate 1 mV either side of its trip. The row model_delay compares
that delay with the transistors' at 1 mV, which the fit never uses. Last, `python -m
model.residual` runs 1000 calibrations a mode on the fitted model with seed 7.

The fast-mode law is delay = DELAY_FAST_NS - TAU_FAST_NS ln(u(|v|) / u(1 mV)), with the latch's
starting imbalance u(v) = v / (1 + v / KNEE_FAST_MV). At tt and ff_hot the three points lie on a
logarithm and the knee stays at the top of its range (10 V), while at ss_cold the slope halves
between 3 and 10 mV (design notes, section "Fast-mode delay bends at ss_cold"). The figures below
come from `signoff sim signoff/piatrim.toml model --corner tt,ss_cold,ff_hot -j 2` on commit
4d29d73, whose circuits are those of commit 00b3dc2.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Fast-mode delay at 0.3 / 1 / 3 / 10 mV (ns) | 1.148 / 1.085 / 1.024 / 0.955 | 2.148 / 1.782 / 1.554 / 1.387 | 0.912 / 0.879 / 0.848 / 0.812 |
| Model at 1 mV (ns) | 1.083 | 1.803 | 0.878 |
| Model against transistors at 1 mV (row model_delay, at most 15 %) | 0.18 % | 1.16 % | 0.07 % |
| DELAY_FAST_NS, TAU_FAST_NS (ns), KNEE_FAST_MV | 1.083, 0.0549, 1e4 | 1.803, 0.327, 3.99 | 0.878, 0.0284, 1e4 |
| Low-noise delay at 1 / 3 / 10 mV (ns) | 1.860 / 1.785 / 1.675 | 2.441 / 2.357 / 2.229 | 1.756 / 1.674 / 1.569 |
| DELAY_LOWNOISE_NS, TAU_LOWNOISE_NS (ns) | 1.864, 0.0802 | 2.447, 0.0925 | 1.758, 0.0812 |
| Noise, fast / low-noise (mV rms) | 0.459 / 0.242 | 0.353 / 0.218 | 0.596 / 0.289 |
| Trip, bodies grounded (mV) | 0.38 | 0.35 | 0.40 |
| Trim gain | 0.155 | 0.171 | 0.144 |
| DAC tap (V) | 0.251 | 0.233 | 0.267 |
| Trim step (mV) | 0.607 | 0.622 | 0.601 |
| TAU_TRIM_NS | 12.8 | 15.7 | 10.6 |
| Residual on the model, 99.9th percentile, fast / low-noise (mV) | 0.71 / 0.61 | 1.28 / 0.90 | 0.76 / 0.65 |
| Largest residual on the model, fast / low-noise (mV) | 0.78 / 0.65 | 1.31 / 1.00 | 0.79 / 0.72 |
| CPU of the bench (minutes) | 3.0 | 3.0 | 2.9 |

The fast-mode delays at 1 mV match the delay row of the sign-off run within 2 ps (1.086, 1.783
and 0.880 ns there, the worse sign). As a check of the trim gain, benches/trim_gain.sp with ideal
sources on the bodies gave 0.153 at tt and 0.168 at ss_cold between 0 and 0.15 V (`signoff sim
sweeps/sweeps.toml trim_gain --corner tt,ss_cold --at lownoise=0`), within 2 % of the figures
above, where BP sits about 0.12 V up on the DAC.

The low-noise delay is measured at 25 MHz after a full reset. At 200 MHz in low-noise mode the
reset phase does not recharge the low-noise capacitors and decisions come faster (design notes,
section "Low-noise decisions finish at 200 MHz"), so the low-noise law holds for the low-noise
clock.

The bench measures its CPU time itself, its own process and the simulators it ran, and the table's
figures come from two corners at a time on a machine shared with other work; an earlier run of the
same decks took 3.1 to 3.8 minutes a corner. At ss_cold the low-noise runs take about 21 seconds of
it, the noise bench 50 and the rest of the block runs about 100, and the model's delay check and
the 1000 calibrations a mode about 10 seconds together.
