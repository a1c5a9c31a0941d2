# piatrim

piatrim is a self-calibrating dynamic comparator macro in SKY130 (sky130A) for 10-bit SAR converters.
A double-tail latch-type comparator (Schinkel) has its NMOS input pair in two isolated p-wells over one
deep n-well. Its input offset is trimmed through the bodies of that pair: a 6-bit res_high_po
resistor-string DAC drives the body of the weaker device while the other body is grounded, and a
controller in SystemVerilog finds the code by a polarity decision and a successive-approximation
search. The comparator draws no static current, and the macro works from 1.62 to 1.98 V and -40 to
125 C. A MODE pin selects a fast mode (200 MHz clock) or a low-noise mode (25 MHz clock, weaker
first-stage tail and extra integration capacitance).

```
 INP --+-[input_short]-- GP --+                 +---------------+
 INN --+-[           ]-- GN --+---------------->| comparator    |-- OP --+
 VCM --+        ^ SHORT        |  CLK-[clock    | double tail   |-- ON --+-[sr_latch]-- OUTP, OUTN, VALID
                |                    driver]-->| LP: low-noise |
                |                   ^ EN       +--^--------^---+
                |                   |             BP       BN
                |                   |        [side_select + hold caps]<-- VTRIM --[trim_dac]
                |                   |              ^ SELP SELN GNDP GNDN             ^ CODE[5:0] HALF
                +-------------------+----------[cal_ctrl]---------------------------+
                          ^ CLK RST_N CAL MODE, OUTP VALID      v READY, TRIM[6:0]
```

## How it calibrates

After RST_N, a CAL rising edge or a change of MODE, the inputs are shorted to VCM and both bodies are
grounded. A run of votes decides which side is weaker, and that side's body is connected to the DAC.
Each of the six bits is then set and decided by votes, one comparator edge in 16 so the trim node can
settle for 15 cycles, and a step ends when one side leads by L votes (L = 4 in fast mode and 2 in
low-noise mode). After the search the ladder is raised by half a step (HALF), so the quantisation error
is about half a step either way, and READY rises after one more settling window. The trimmed body stays
on the DAC, and the other body on VSS, until the next calibration. No flip-flop of the controller is
clocked after READY: a CAL edge or a new MODE wakes its clock gate asynchronously.

A small clock-rate detector (rate_detect) on the controller's gated clock tells the controller whether
the last low phase was longer than 4.9 to 10.9 ns (over the corners and crossings). In low-noise mode no
vote is taken while it was not, so a MODE raised before CLK slows only delays the calibration. The
detector reads the low phase only, so the 50 % duty of the pin table is what keeps the high phase long
too. With the controller's clock stopped only leakage flows in it.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | analog in | comparator inputs, common mode at VCM |
| VCM | analog in | common-mode level used during calibration, nominally VDD/2 |
| CLK | in | 200 MHz (fast) or 25 MHz (low-noise), 50 % duty; the comparator evaluates while CLK is high |
| MODE | in | 0 fast, 1 low-noise, asynchronous; CLK must run at the low-noise rate (50 % duty, low phase at least 12 ns) before MODE rises, and a low-noise calibration waits until the controller's clock shows long low phases |
| RST_N | in | asynchronous reset, held low for at least three CLK periods; calibration starts when it is released |
| CAL | in | a rising edge restarts calibration, also after READY |
| OUTP, OUTN | out | latched decision, held until the next decision |
| VALID | out | high from the settled decision until the comparator resets; it rises after OUTP and OUTN show the new decision |
| READY | out | high once calibration has finished |
| TRIM[6:0] | out | side (TRIM[6] = 1 when BP is trimmed) and code found by the last calibration |

## Results

Every figure below comes from the schematic (no layout is drawn yet) with junction areas and
estimated wire loads, and noise figures are estimates from .noise. The source column names the run.
"Sign-off run" is the whole `signoff run signoff/piatrim.toml` of commit 9122d2c in a clean clone
(reltol 3e-4); the block benches were run with `signoff sim` on the circuits of the second power
pass. Rows not met stand in `signoff/pending` with their figures.

| Row | Limit | Figure | Source run | State |
|---|---|---|---|---|
| Residual offset after trim, fast, 6 samples a corner | 1.5 mV | tt 1.48, ff_hot 0.58, ss_cold up to 5.8 mV and beyond the search for two samples | sign-off run | open |
| Residual offset after trim, low-noise | 1.5 mV | tt 1.48, ss_cold up to 4.8 mV; four calibrations not finished in the window | sign-off run | open |
| Trim range, +-30 mV added | 1.5 mV | -30 mV: 0.88 ss_cold fast, 1.02 tt fast, 1.38 tt low-noise, 1.18 ff_hot low-noise; two -30 mV runs stopped at the p-well diode; the +30 mV runs had not finished | sign-off run | open |
| Fast-mode delay at 1 mV beyond the trip | 2.0 ns | 1.68 ns at ss_cold | delay bench at ss_cold | met |
| Low-noise noise (estimate) | 0.4 mV rms | 0.26 tt, 0.24 ss_cold, 0.32 ff_hot | noise bench | met |
| Fast-mode noise (estimate, stretch) | 0.9 mV rms | 0.64 tt, 0.47 ss_cold, 0.86 ff_hot | noise bench | met |
| Power, fast, 200 MHz, tt | 100 uW | 95.7 uW | power bench at tt | met |
| Whole macro, mode change at tt | 0 errors | 7 of 40 wrong | modeswitch bench at tt, reltol 1e-3, before the tolerance change | open |
| Whole macro, 20 mV added | 0 errors | 0 at tt in both modes | macro bench at tt, reltol 1e-3 | met at tt |
| Trim gain at the binding crossings | | 0.157 (ff, 125 C, 1.62 V, low-noise), 0.162 (ss, -40 C, 1.98 V, fast) | trim_gain bench | recorded |
| Input gate resistance at VCM, ss_cold | 3 kOhm | 2.82 kOhm | switch_res bench | met |
| Trim node settling, worst vote | 0.25 LSB | 0.099 LSB at ss_cold | settle bench | met |

`make datasheet` writes the per-run figures of a sign-off run, its row table and its plots into
doc/datasheet_figures.md and doc/plots/. The datasheet (doc/datasheet.md) records the trim gain,
settling and calibration-to-operation runs with their commands.

## Commands

| Command | What it does |
|---|---|
| `make sim MODE=fast` (or `MODE=lownoise`) | the whole macro at tt with 20 mV added: calibrates, then 100 alternating +-2 mV decisions; prints the trim found, the time to READY and the decision errors |
| `make corners MODE=lownoise` | the same at tt, ss_cold and ff_hot |
| `make mc SEED=7` | the residual offset over 30 mismatch samples of a fixed seed |
| `make test` | sets up the Python environment, runs pytest, builds the RTL, runs `signoff run signoff/piatrim.toml` whole, and prints `signoff/pending` |

`make test` is the project's test command, and CI (`.ci/run`) installs what it uses and calls it.

## Sign-off

The project needs the sign-off tool `signoff`, which is installed on the build machines and is not
part of this repository. `signoff run signoff/piatrim.toml` runs every bench at the corners and
mismatch samples of the specification's rows (copied unchanged into `signoff/piatrim.limits.toml`)
and ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed stands in `signoff/pending`, which lists every unmet row with its figure and reason and
every part of the specification not built yet.

## CPU time

One sign-off run holds about 160 ngspice runs. In the clean-clone run of commit 9122d2c on this
8-thread machine, eight runs at a time and one thread a run, the times below were measured from
each deck to its last output. That run had not finished when this table was written, so the
benches marked "alone" carry the time of a single run made while designing, at the tolerance named.

| Bench | Runs | Minutes a run |
|---|---|---|
| offset, fast | 18 | 10 to 13 (eight at once) |
| offset, low-noise | 18 | 8 to 12 (eight at once) |
| trim | 12 | about 20 at -30 mV, over 35 at +30 mV, where the time steps shrink for a reason not yet found (eight at once, with other runs beside) |
| macro | 6 | 5.5 fast and 3.6 low-noise (alone, reltol 1e-3) |
| modeswitch | 1 | about 17 (alone, reltol 1e-3) |
| power | 1 | 4.3 (alone, reltol 1e-3) |
| pretrim | 40 | under 2 (alone) |
| delay, noise, valid, dac, settle, switch_res | 3 each | under 1 (alone) |

The 36 offset runs took about 50 minutes of the wall clock, so the whole run is expected near 110
minutes against CI's 120, and the slow +30 mV trim runs may push it further; cutting it is open work. The tighter tolerance costs about 1.6 times the
default one.

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE: comparator, clock_driver, sr_latch, trim_dac, side_select, input_short, rate_detect, the levels piatrim_core, piatrim_slice and piatrim, and the controller's co-simulation wrapper |
| rtl/ | cal_ctrl.sv, the calibration controller |
| benches/ | ngspice decks, one a bench, and the harness shared by the whole-macro benches |
| measure/ | Python measurements: raw files, decisions, delay, offset by input search, energy, noise |
| tests/ | pytest tests with their inputs in tests/cases/, the controller's Icarus benches in tests/logic/, planted faults in tests/faults/ and tests/logic/ |
| signoff/ | the sign-off configuration, the locked rows and the pending list |
| doc/ | design review table, design notes and the datasheet |

The Python packages (numpy, matplotlib, pytest) come from PyPI into `.venv`; scipy and cocotb join them with the model and its bench.
