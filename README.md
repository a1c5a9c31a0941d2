# piatrim

piatrim is a self-calibrating dynamic comparator macro in SKY130 (sky130A) for 10-bit SAR converters.
A double-tail latch-type comparator (Schinkel) has its NMOS input pair in two isolated p-wells over one
deep n-well. Its input offset is trimmed through the bodies of that pair: a 6-bit res_high_po
resistor-string DAC drives the body of the weaker device while the other body returns to ground
through a path with the DAC's output resistance, and a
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
                |                   |              ^          ^-- VRETURN --[trim_return]
                |                   |              ^ SELP SELN GNDP GNDN             ^ CODE[5:0] HALF
                +-------------------+----------[cal_ctrl]---------------------------+
                          ^ CLK RST_N CAL MODE, OUTP VALID      v READY, TRIM[6:0]
                          ^ SLOW from [rate_detect] on the controller's gated clock
```

The pins, modes and calibration sequence are in the datasheet (doc/datasheet.md).

## Results

The core (comparator, side-select switches and hold capacitors) is drawn, and every bench of the
sign-off simulates its extracted netlist; the other blocks are schematics with junction areas and
estimated wire loads. Noise figures are estimates from .noise. "Sign-off run" is `.ci/run` of
commit 16f2891 on a clean clone with an empty HOME on this 8-thread machine, which ran `signoff run`
on both configurations (SIGNOFF OPEN for piatrim with only the rows of `signoff/pending` failing,
SIGNOFF PASS for piatrim_core). Rows not met stand in `signoff/pending` with their figures.

| Row | Limit | Figure | View | Source run | State |
|---|---|---|---|---|---|
| Residual offset after trim, fast, 6 samples a corner | 1.5 mV | at most 0.36 tt, 0.35 ff_hot, 0.61 ss_cold | extracted core | sign-off run | met |
| Residual offset after trim, low-noise, 6 samples a corner | 1.5 mV | at most 0.45 tt, 0.35 ff_hot, 0.45 ss_cold | extracted core | sign-off run | met |
| Trim range, +-30 mV added | 1.5 mV | at most 0.45 (ff_hot, fast, -30 mV) over all 12 runs | extracted core | sign-off run | met |
| Fast-mode delay at 1 mV beyond the trip | 2.0 ns | 1.78 ss_cold, 1.09 tt, 0.88 ff_hot | extracted core | sign-off run | met |
| Low-noise noise (estimate) | 0.4 mV rms | 0.24 tt, 0.22 ss_cold, 0.29 ff_hot | extracted core | sign-off run | met |
| Fast-mode noise (estimate, stretch) | 0.9 mV rms | 0.46 tt, 0.35 ss_cold, 0.60 ff_hot | extracted core | sign-off run | met |
| Power, fast, 200 MHz, tt | 100 uW | 120.6 uW (91.4 uW on the schematic, which has no wiring in the comparator) | extracted core | sign-off run; the schematic figure from the power attempts in the design notes | open after three recorded attempts |
| Whole macro, mode change at tt (MODE rises 1 us before CLK slows) | 0 errors | 0 of 382 | extracted core | sign-off run | met |
| Whole macro, 20 mV added, each mode | 0 errors | 0 of 101 at tt, ss_cold and ff_hot in both modes | extracted core | sign-off run | met |
| Pre-trim offset sigma, 20 samples at tt (reported) | | 6.7 mV fast, 7.9 mV low-noise | extracted core | sign-off run | reported |
| VALID after the decision, missing or wrong, +-1 mV about the trip | 0 | 0 at every corner | extracted core | sign-off run | met |
| Trim node settling, worst vote | 0.25 LSB | 0.136 LSB at ss_cold | extracted core | sign-off run | met |
| Input gate resistance at VCM, ss_cold | 3 kOhm | 0.62 kOhm | schematic | sign-off run | met |
| Top of the trim DAC | 0.3 V | 0.268 V at ff_hot | schematic | sign-off run | met |
| Clock-rate detector delay | 4 to 14 ns | 5.73 ff_hot to 10.23 ss_cold | schematic | sign-off run | met |
| Reset test of the logic, unknown outputs | 0 | 0 | RTL | sign-off run | met |
| Logic bench around the model, failing checks | 0 | 0 of 3509 | RTL and model | `make logic` on commit 1aa717b | met |
| Residual offset on the model with decision noise, 1000 calibrations a mode, 99.9th percentile | 1.5 mV | 0.75 fast, 0.78 low-noise at the model's default (tt) parameters | RTL and model | `make logic` on commit 1aa717b | met at tt |
| Model's fast-mode delay at 1 mV against the transistors' | 15 % | 0.18 tt, 1.16 ss_cold, 0.07 ff_hot | extracted core and model | model bench, `signoff sim signoff/piatrim.toml model` on commit 4d29d73 (datasheet) | met |
| Residual offset on the model fitted at each corner, 1000 calibrations a mode, 99.9th percentile | 1.5 mV | 0.71 fast and 0.61 low-noise at tt, 1.28 and 0.90 at ss_cold, 0.76 and 0.65 at ff_hot | extracted core and model | the same run | met |
| Routed controller, setup and hold slack at ss_n40C_1v60 and ff_n40C_1v95, 5 % derate | 0 ns | 0.022 setup, 0.111 hold, no routing, DRC, antenna or constraint violation | sky130hd layout | `signoff sim signoff/piatrim.toml flow` on commit 1aa717b (datasheet, controller layout) | met |
| Calibration shift, one code, operation less calibration (stretch) | 0.2 mV | -0.18 fast and -0.05 low-noise at tt; -0.81 fast and -0.33 low-noise at ss_cold; -0.08 fast and +0.05 low-noise at ff_hot | extracted core, nominal devices | `make rateshift` on commit 00b3dc2, ff_hot rerun on commit bd6ebd8 (datasheet)  | open |
| Input capacitance at INP in reset, tt (reported) | | 154 fF | extracted core | `signoff sim signoff/piatrim.toml input_cap --corner tt` on commit 00b3dc2 | reported |
| Extracted core delay, its own configuration | 2.0 ns | 1.80 ss_cold, 1.10 tt, 0.89 ff_hot; DRC clean, LVS match, layout fault caught; SIGNOFF PASS | extracted core | sign-off run, `signoff run signoff/piatrim_core.toml` | met |
| Core area (reported) | | comparator 1167.6 um2, side_select 1098.7 um2 | layout | sign-off run | reported |

`make datasheet` writes the per-run figures of a sign-off run, its row table and its plots into
doc/datasheet_figures.md and doc/plots/. The datasheet (doc/datasheet.md) records the layout, trim
gain, settling, body kick and tolerance runs with their commands.

## Commands

| Command | What it does |
|---|---|
| `make sim MODE=fast` (or `MODE=lownoise`) | the whole macro at tt with 20 mV added: calibrates, then 100 alternating +-2 mV decisions; prints the trim found, the time to READY and the decision errors |
| `make corners MODE=lownoise` | the same at tt, ss_cold and ff_hot |
| `make mc SEED=7` | the residual offset over 30 mismatch samples of a fixed seed |
| `make layout drc lvs pex` | draws the core (comparator and side_select) from layout/core.tcl with Magic and the kit's device generators, checks it with Magic's and KLayout's rules and netgen, and writes the extracted netlists into build/extracted/ |
| `make rateshift` | offset of one trim code under calibration and under operating conditions at tt, ss_cold and ff_hot in both modes, nominal devices (SAMPLES=N adds mismatch samples; sweeps/sweeps.toml) |
| `make flow` | cal_ctrl through the stock OpenROAD flow (sky130hd) into build/flow/, then timed alone at the slow and fast library corners with their own parasitics (about 6 CPU-minutes on two cores) |
| `make crossings` | the shortest bench of each block at the four crossings of the specification's ranges |
| `make trimgain` | trim gain of the pair at the two binding crossings in both modes |
| `make logic` | the reset test of cal_ctrl and the cocotb bench around the model (tests/logic/model_bench.py): pin sequences, ties, missing VALID and the residual record at tt; prints `unknown_outputs` and `failures` |
| `make model` | the model bench at tt, ss_cold and ff_hot: block runs of the extracted core, the model's parameters fitted to them (model_params.json in each run folder), the model's delay against the transistors' at 1 mV and its residual over 1000 calibrations a mode |
| `.venv/bin/python -m model.residual --params FILE.json` | 1000 calibrations a mode on the model with decision noise (`--calibrations`, `--seed`); prints the 99.9th percentile and the largest residual of each mode |
| `make datasheet` | the tables and plots of doc/datasheet_figures.md and doc/plots/ from the last whole sign-off run in build/signoff/piatrim, or from the model bench of `make model` where there is none |
| `make test` | sets up the Python environment, runs pytest, builds the RTL and the layout, runs `signoff run` whole on both configurations, and prints `signoff/pending` |

`make test` is the project's test command, and CI (`.ci/run`) installs what it uses and calls it.

## Sign-off

The project needs the sign-off tool `signoff`, which is installed on the build machines and is not
part of this repository. `signoff run signoff/piatrim.toml` runs every bench at the corners and
mismatch samples of the specification's rows (copied unchanged into `signoff/piatrim.limits.toml`)
with the drawn core extracted, and ends with one verdict line. `signoff run
signoff/piatrim_core.toml` checks the drawn core alone (DRC, LVS, its delay row and the layout
fault), with its rows in `signoff/piatrim_core.limits.toml`. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed stands in `signoff/pending`, which lists every unmet row with its figure and reason and
every part of the specification not built yet.

## CPU time

One sign-off run holds 117 ngspice runs. `.ci/run` of commit 16f2891 on a clean clone took 73.7
minutes of the wall clock on this 8-thread machine (486 CPU-minutes in all); the `signoff run` of
piatrim ran its decks from 0 to 69.2 minutes, and that of piatrim_core took 2 minutes more. The
times below are measured from each deck to its last output, eight runs at a time and one thread a
run, with nothing else on the machine (doc/datasheet_figures.md). The same `.ci/run` on a clean
clone of commit 90ea664, whose changes after 16f2891 are documents only, took 83.9 minutes (540
CPU-minutes of ngspice) with all 22 figures of the report the same; every bench took 5 to 15 % more
CPU there, so the run time on this machine varies by about that much. This is far over the
30-minute aim and stands in `signoff/pending`.

| Bench | Runs | CPU total (min) | Longest run (min) |
|---|---|---|---|
| offset | 36 | 274 | 17.0 |
| trim | 12 | 88 | 8.4 |
| macro | 6 | 44 | 8.1 |
| pretrim | 40 | 34 | 1.3 |
| modeswitch | 1 | 19 | 19.3 |
| valid, delay, settle, noise, dac, power, rate, switch_res | 3 each (power 1) | 20 together | 2.5 |
| all | 117 | 479 | |

The model bench came after that run and adds about 3 CPU-minutes a corner (datasheet, section
Real-number model).

Where it goes:
- Fast-mode runs with the controller take about 83 accepted time points a quiet 5 ns cycle (30 %
  more rejected), set by the clock edges and the gated-clock transitions of the slice and the load
  flip-flops; ngspice's XSPICE devices force trtol to 1, so `trtol=7` has no effect, and the
  d_cosim controller does not collapse steps between its events.
- The offset bench is 57 % of the CPU. Three of the six ss_cold fast-mode samples reach READY at
  7.15 us instead of 2.35 us (155 000 saved points instead of 63 000, 15 to 17 minutes instead of
  6): in one step the trimmed comparator sits at its trip, and in a simulation without noise it
  then misses VALID (24 VALID edges before READY against 28) or alternates (51 edges) at every
  vote until the step's cap of 64 attempts, about 4.8 us. This is the bound of the calibration at
  work, well inside the 7191 cycles (36 us) of the pin table.
- signoff starts runs in the order of the rows of the locked limits file, so the mode-change run
  (19.3 minutes alone) starts 49.9 minutes in and ends the run. A model of the schedule from the
  recorded run times of commit 09260d8 gave 87.1 minutes as recorded, 74.1 with the mode-change run
  first and 80.9 with the shorter input search after READY alone; the order is fixed by the locked
  file.
- Settings tried on scratch copies and not adopted: gear integration took 60 % more CPU;
  `.option bypass=1` saved about 20 % in fast mode but moved one low-noise decision (residual 0.151
  to 0.251 mV), so it fails the convergence record.
- Levers taken: the power bench no longer calibrates (0.5 minutes instead of 13); the mode-change
  run holds reltol 3e-4 until two fast cycles before MODE rises and 1e-4 from there on (186 239
  time points instead of 239 994, same figures); low-noise runs stay at 1e-4, which the
  convergence record in the datasheet asks for. Clocking the load flip-flops or holding their
  clocks made no difference to a fast tt macro run (365 and 373 s), so they stay clocked.

With 479 CPU-minutes, 30 minutes on 8 threads would need 60 minutes of ngspice a thread even with
perfect packing; the rows and sample counts of the locked limits file fix the runs, and the
tolerances are at the convergence record's bound, so the aim is not met with converged settings.
On a 2-core machine this run would take about 4 hours, over the 120-minute stop of CI.

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE: comparator, clock_driver, sr_latch, trim_dac, trim_return, side_select, input_short, rate_detect, the levels piatrim_core, piatrim_slice and piatrim, and the controller's co-simulation wrapper |
| models/ | the p-well to deep n-well junction, the kit's parameters without the series resistance that ngspice cannot resolve |
| layout/ | the Magic Tcl script of the core and the script of its plot |
| rtl/ | cal_ctrl.sv, the calibration controller |
| model/ | the real-number model of the macro, its fit to block runs (fit.py), the figures it takes from recorded runs (measured.toml) and its benches |
| flow/ | the controller's OpenROAD flow: its configuration, constraints and timing scripts |
| benches/ | ngspice decks, one a bench, the harness shared by the whole-macro benches and the simulator tolerance by mode |
| sweeps/ | the configuration of the runs too long for CI and of the crossings, started by make targets |
| measure/ | Python measurements: raw files, decisions, delay, offset by input search, energy, noise |
| tests/ | pytest tests with their inputs in tests/cases/, the controller's Icarus benches and the cocotb bench around the model in tests/logic/, planted faults in tests/faults/ and tests/logic/ |
| signoff/ | the two sign-off configurations, their locked rows and the pending list |
| doc/ | design review table, design notes and the datasheet |

The Python packages (numpy, matplotlib, pytest and cocotb) come from PyPI into `.venv`. The fits are numpy least squares, so scipy is not installed.
