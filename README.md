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

The datasheet (doc/datasheet.md, section Results) holds every row at each corner with the view
that made it: the extracted core for the transistor rows, the real-number model fitted at the same
corner for the residual with decision noise, RTL and the model for the logic bench, and the routed
layout for the controller's timing. The figures there come from `.ci/run` of commit bd1c2bd
on a clean clone with an empty HOME on this 8-thread machine. It ended SIGNOFF OPEN for piatrim,
with only rows of `signoff/pending` failing, and SIGNOFF PASS for piatrim_core.

In short, the residual offset after trim is at most 0.61 mV on the transistors over six
mismatch samples a corner and 1.31 mV at the 99.9th percentile of 1000 calibrations on the model
with decision noise, against 1.5 mV. The fast-mode delay at 1 mV is at most 1.78 ns (ss_cold)
against 2.0 ns, and the model's delay lies within M1.78 % of it. The low-noise noise estimate is
at most 0.29 mV rms against 0.4 mV. The power in fast mode at tt is 120.6 uW against 100 uW, which
stays open after three recorded attempts; the controller's logic is not counted in that figure.
Rows and items not met stand in `signoff/pending`.

`make datasheet` writes the per-run figures of a sign-off run, its row table and its plots into
doc/datasheet_figures.md and doc/plots/. The datasheet also records the layout, trim gain,
settling, body kick, calibration shift and tolerance runs with their commands.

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

One sign-off run holds 120 ngspice runs and three command benches (model, flow, logic).
`.ci/run` of commit bd1c2bd on a clean clone took 97.2 minutes of the wall clock on this
8-thread machine. During its first hour a scratch run outside CI kept one to two threads busy, so
its ngspice runs got 75 to 80 % of a thread and the times from each deck to its last output
(doc/datasheet_figures.md, 611 minutes in all) overstate their CPU by about a quarter; the model
bench measures its own CPU, 4.9 to 5.3 minutes a corner, and the flow script takes about 6
CPU-minutes on two threads. The earlier `.ci/run` of commit 16f2891, with nothing else on the
machine, took 73.7 minutes and 479 CPU-minutes of ngspice, and the same run of commit 90ea664
83.9 minutes, so the run time on this machine varies by 5 to 15 %. The table below is that quiet
run of commit 16f2891, with the new benches added from the run of commit bd1c2bd. This is far over
the 30-minute aim and stands in `signoff/pending`.

| Bench | Runs | CPU total (min) | Longest run (min) |
|---|---|---|---|
| offset | 36 | 274 | 17.0 |
| trim | 12 | 88 | 8.4 |
| macro | 6 | 44 | 8.1 |
| pretrim | 40 | 34 | 1.3 |
| modeswitch | 1 | 19 | 19.3 |
| valid, delay, settle, noise, dac, power, rate, switch_res | 3 each (power 1) | 20 together | 2.5 |
| model (measured by the bench, commit bd1c2bd) | 3 | 15.2 | 5.3 |
| flow (commit bd1c2bd, about 4 minutes of wall clock) | 1 | about 6 | |
| all | 121 | about 500 | |

The planted faults rerun the valid bench and the model bench at the three corners and the
controller's Icarus bench once, which took 9.5 minutes of the wall clock in the run of commit
bd1c2bd.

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
