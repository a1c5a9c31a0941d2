# piatrim datasheet

piatrim is a self-calibrating dynamic comparator for 10-bit SAR converters in SKY130. Its input
offset is trimmed through the bodies of the input pair, which sit in two isolated p-wells over one
deep n-well. All figures here come from schematic simulations with junction areas and estimated
wire loads; no layout is drawn yet. Each figure names the run that made it. The tables of the last
whole sign-off run are in the generated file datasheet_figures.md beside this one, and its plots
are in plots/.

## Main sizes

| Block | Device | Size | Reason |
|---|---|---|---|
| comparator | input pair | nfet_01v8_lvt, 2 fingers of 3/0.5 um a side, each side in its own 36 um2 p-well | overdrive at VCM = 0.81 V cold, trim gain, kickback into the hold node |
| comparator | first-stage tails | 0.5/0.5 um (both modes) and 0.42/0.5 um (fast only) | long tails set the current and the integration window |
| comparator | low-noise capacitors | nfet gate, 2/2 um a side, switched onto DIP and DIN by 0.5 um gates | longer integration in low-noise mode |
| clock_driver | CLKCB delay | one 0.42/1 um pull-up | the latch tail turns on after DIP and DIN have dropped |
| trim_dac | string | 64 units of res_high_po 2.85/1.9 um (about 360 Ohm), half unit shorted by a 40 um switch until HALF | 11 uA at tt, settling at code 48 |
| trim_dac | upper divider | 8 segments of 0.35/16.8 um | tap at 0.135 to 0.144 VDD |
| side_select | hold capacitors | cap_mim_m3_1, 15 x 15 um (0.45 pF) | a quarter step in 75 ns at ss_cold |
| input_short | gates | nfet_01v8_lvt 4/0.15 um with pfet_01v8_lvt 8/0.35 um | 2.82 kOhm at ss_cold |

## Trim gain and DAC tap

The trim gain is the shift of the input offset per volt on one body, from an input search with
that body at 0, 0.15 and 0.3 V and the other at 0 (benches/trim_gain.sp, run by
`signoff sim <scratch configuration> trim_gain --corner C --at lownoise=N` with the crossings as
extra corners).

| Crossing | Mode | Trim gain |
|---|---|---|
| ff, 125 C, 1.62 V | low-noise | 0.157 |
| ss, -40 C, 1.98 V | fast | 0.162 |
| tt | fast | 0.159 (0.158 after the power cuts) |
| tt | low-noise | 0.161 |

With a tap of 0.135 to 0.144 VDD the range is about 34 mV at the weakest crossing and one step is
0.72 mV at the strongest, so the ladder reaches 30 mV with margin and the half-step raise leaves
about 0.36 mV of quantisation error either way.

## Settling of the trim node

benches/settle.sp steps the trim DAC through the codes of two searches at ss_cold, with 75 ns
(15 cycles at 200 MHz) from each code change to the vote, and prints the error of the body at each
vote against a copy of the DAC that has settled (`signoff sim signoff/piatrim.toml settle --corner
ss_cold`). The worst step is bit 4 landing on code 48.

| Step | 1 (MSB) | 2 (bit 4 to 48) | 3 | 4 | 5 | 6 | 7 (HALF) |
|---|---|---|---|---|---|---|---|
| error, search to 47 (LSB) | -0.046 | -0.099 | +0.035 | -0.024 | -0.010 | -0.008 | -0.005 |
| error, search to 63 (LSB) | -0.046 | -0.099 | -0.073 | -0.057 | -0.029 | -0.017 | -0.010 |

## Calibration against operation

The calibration votes with the inputs shorted and the comparator clocked once in 16 cycles, and the
converter uses it with the pins driven and every cycle clocked. benches/rateshift.sp measures the
offset of one trim code (BN at code 32 with HALF) both ways (`make rateshift CORNER=tt`, which runs
`signoff sim sweeps/sweeps.toml rateshift --corner tt --samples 4`). These runs were made while the
decision path was being resized for power, on an earlier version of the deck that split the test
input across INP and INN; they are to be run again on the present circuits.

| Corner | Run | Calibration (mV) | Operation (mV) | Shift (mV) |
|---|---|---|---|---|
| tt | nominal | 18.25 | 19.83 | +1.58 |
| tt | sample 1 | 26.68 | 28.15 | +1.48 |
| tt | sample 2 | 20.18 | 20.58 | +0.40 |
| tt | sample 3 | 12.08 | 11.13 | -0.95 |
| tt | sample 4 | 17.28 | 17.85 | +0.58 |
| ss_cold | nominal (wider windows) | 18.25 | 24.88 | +6.63 |
| ss_cold | sample 3 | 30.95 | 36.99 | +6.04 |

At ss_cold two of the sample runs gave no figure (decisions alternating over a band wider than the
fine ramp), and one stopped because the two trips were more than 6 mV apart. The budget for the
whole shift is 0.2 mV, so this is the largest open item of the design.

A separate run with two slices side by side, one clocked once in 16 cycles and one every cycle,
both with shorted inputs and BN at code 32 with HALF (build-only scratch deck), shows the trimmed
body 5.2 mV higher at the start of each evaluation at full rate at tt, 4.9 mV at ss_cold and
5.8 mV at ff_hot. The difference stays when the p-well diodes are replaced by capacitors, and the
grounded body does not move. It is the junction charge of the input pair, which the string's
resistance and the 0.45 pF hold capacitor do not absorb within a 5 ns cycle. Through the trim gain
it is about 0.8 mV at the input, which accounts for the tt shift but not the 6 mV at ss_cold.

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
