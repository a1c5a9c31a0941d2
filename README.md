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

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | analog in | comparator inputs, common mode at VCM |
| VCM | analog in | common-mode level used during calibration, nominally VDD/2 |
| CLK | in | 200 MHz (fast) or 25 MHz (low-noise), 50 % duty; the comparator evaluates while CLK is high |
| MODE | in | 0 fast, 1 low-noise, asynchronous; CLK must run at the low-noise rate before MODE rises, and votes without a decision are repeated until it does |
| RST_N | in | asynchronous reset, held low for at least three CLK periods; calibration starts when it is released |
| CAL | in | a rising edge restarts calibration, also after READY |
| OUTP, OUTN | out | latched decision, held until the next decision |
| VALID | out | high from the settled decision until the comparator resets; it rises after OUTP and OUTN show the new decision |
| READY | out | high once calibration has finished |
| TRIM[6:0] | out | side (TRIM[6] = 1 when BP is trimmed) and code found by the last calibration |

RESULTS_TABLE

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

CPU_TABLE

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE: comparator, clock_driver, sr_latch, trim_dac, side_select, input_short, the levels piatrim_core, piatrim_slice and piatrim, and the controller's co-simulation wrapper |
| rtl/ | cal_ctrl.sv, the calibration controller |
| benches/ | ngspice decks, one a bench, and the harness shared by the whole-macro benches |
| measure/ | Python measurements: raw files, decisions, delay, offset by input search, energy, noise |
| tests/ | pytest tests with their inputs in tests/cases/, the controller's Icarus benches in tests/logic/, planted faults in tests/faults/ and tests/logic/ |
| signoff/ | the sign-off configuration, the locked rows and the pending list |
| doc/ | design review table, design notes and the datasheet |

The Python packages (numpy, matplotlib, pytest) come from PyPI into `.venv`; scipy and cocotb join them with the model and its bench.
