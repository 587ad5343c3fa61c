# opamp-shared-mdac

The first stage of a 10-bit, 10 MS/s pipeline ADC for a radio's IF receive chain, in IHP SG13G2 at 1.2 V. It is a
2.5-bit stage with a residue gain of 4. Two interleaved switched-capacitor channels share one fully differential
OTA: channel A samples while channel B amplifies, and the roles swap every half period of the 5 MHz clock. The OTA
never idles, so its power buys about 1 pF of sampling capacitance per side, which keeps the input-referred noise low.

```
            +--------------------- clock_gen (f1, f2, f1e, f2e, strobe, eq, reset, phase, capture) ------------+
            |                                                                                                  |
 inp ---+---+-- bootstrap_switch A --+           +---- core ----------------------------------------------+    |
 inn ---|------ bootstrap_switch B --+-----------+ mdac_array: 2 x (12 Cs in 6 segments + 3 Cf) a side    +----+-- outp
        |                                        | ota (shared, SC CMFB)                                  |       outn
        |                      mdac_control -----+--------------------------------------------------------+
        |                      (decision latch per channel, switch drivers)
        +-- sub_adc: ladder + 6 comparators -- q[5:0]                                        d[5:0], phase, capture
 bias: mirrors ibias to the OTA, makes VCMI (about 0.2 V)
```

## Results

From the bench folders of the sign-off run in `.ci/run` on a clean clone of commit 021ae8d (21 December 2026),
read while the run was still going: every bench had finished except `startup`, so the run's own table and verdict
are not given here. Every figure is from the schematic. The core is drawn and matches its schematic
(`signoff/core.toml`), but on its extracted netlist the settle bench still misses `overload_recovery`, so the
stage's benches still simulate the core's schematic, and the rows that must hold on the extracted core are not yet
met there (pending item `layout-core`).

| Row | Limit | Worst (corner) | Range over the corners |
|---|---|---|---|
| reconstruction_error (ramp) | 1.5 mV | 0.477 mV (slow) | 0.265 to 0.477 mV |
| residue_settling (settle) | 0.5 mV | 0.0080 mV (fast) | 0.0008 to 0.0080 mV |
| input_noise (noise, 85 C) | 180 uV | 155.9 uV (fast) | from the bench's three terms |
| phase_margin (loop) | 55 deg | 69.0 deg (fast) | 69.0 to 70.6 deg |
| cm_phase_margin (loop) | 45 deg | 94.4 deg (slow_cold) | 94.4 to 98.0 deg |
| power (convert, typical) | 1.5 mW | 0.715 mW | |
| function (convert) | 1.5 mV | 0.172 mV (slow) | 0.108 to 0.172 mV |
| sampling_skew (convert) | +-20 ps | -12.5 ps (slow) | -12.5 to -4.4 ps |
| capture_tags (convert) | 0 | 0 | |
| channel_memory (settle) | 0.1 mV | 0.016 mV (fast) | 0.010 to 0.016 mV |
| overload_recovery (settle) | 0.1 mV | 0.012 mV (fast) | 0.006 to 0.012 mV |
| overload_common_mode (settle) | 10 mV | 13.9 mV (slow), missed | 3.1 to 13.9 mV |
| sequence_error (sequence) | 1.5 mV | 0.345 mV (slow) | 0.206 to 0.345 mV |
| channel_gain_mismatch, stretch (gain_match) | 0.06 % | 0.0033 % (fast) | 0.0004 to 0.0033 % |
| segment_weight (mismatch_array, 20 seeds) | 0.3 mV | 0.162 mV | |
| cm_step_margin (cm_step, typical) | 45 deg | no figure: the one-pole loop has not settled at the end of the phase | |
| boost_terminal_voltage (bootstrap_track) | 1.65 V | 1.455 V (fast) | |

The threshold, gain and headroom rows were met as in the previous run. The sndr, model_agreement and logic rows
have no bench yet.

## Clock duty cycle

Channel a samples on the clock's falling edge and channel b on its rising edge, so any duty-cycle error of the clock
source is a timing skew between the two channels, one to one. The clock source must hold its duty cycle to 50
+- 0.01 % at 5 MHz, which is 20 ps on a 100 ns half period, the same as the stage's own skew budget (row
`sampling_skew`). A skew of 100 ps alone makes about 1.3 mV of error at -1 dBFS and 4.5 MHz. For scale, `make duty-cycle` runs the convert bench at typical
with the clock's high half 0.1 ns long. In a run of commit 35d5282 the largest deviation from the sine fit went
from 0.240 mV to 0.791 mV, and the stage's own skew stayed at -8.0 ps.

## Running it

Set up the machine and run everything that CI runs (tools, netlists, tests, the whole sign-off):

    .ci/run

Once set up, the main job and the tests are:

    make ramp CORNER=slow      # slow differential ramp through both channels, prints the reconstruction error
    make ci                    # netlists, pytest, the whole signoff run, and the pending list

Other targets are `make noise TEMP=85`, `make sim BENCH=settle CORNER=fast`, `make duty-cycle`, `make test` and
`make signoff`. `make layout` draws the core into `build/layout/core.gds`, and `make lvs` extracts it and runs
signoff's DRC and LVS through `signoff/core.toml` (`make drc-core` runs the DRC alone). LVS compares the whole
core, the OTA with its two reset switches and both capacitor arrays, with the netlists of their schematics,
less the estimated wire loads. The stage benches in `signoff/mdac.toml` still simulate the core's schematic,
because on the extracted core the settle bench still misses `overload_recovery` (pending item `layout-core`). `make crossings` runs each cell's own bench at the crossing corners of `signoff/crossings.toml`
(slow_cold, fast transistors hot at 1.08 V, and slow or fast transistors with the other side's passives) and
writes [doc/crossings.md](doc/crossings.md). `make model-check` and `make logic` stop with a message, because those
parts are not built yet. `make symbols` makes a symbol only for a cell that has none, because xschem's make_symbol
keeps an existing file. The sense and reset pins of `ota.sym` and the reset pins of `clock_gen.sym` were
added by hand.

The project needs the machine's `signoff` command, which holds the benches' figures to the specification's limits
at every corner. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`.

## Run time

Time of one run of each bench on one thread, as ngspice reports it at the end of the run (`rusage time`, its
'Total analysis time'), in the CI run of commit 2311264 (the first cut), where each run shared the 8 cores with up to seven
others. The slow corner is shown. The thresholds bench runs at typical only, once for each of its 20 seeds, and
the cm_step bench at typical only. The loop and noise benches reset the circuit after their first transient, and
ngspice's count may start again there. No figure is from an extracted netlist yet.

| Bench | Run | Analysis time (s) |
|---|---|---|
| `ramp` | slow | 1306 |
| `convert` | slow | 755 |
| `sequence` | slow | 641 |
| `settle` | slow | 583 |
| `startup` | slow | 410 |
| `gain_match` | slow | 462 |
| `loop` | slow | 318 |
| `noise` | slow_temp_85 | 126 |
| `cm_step` | typical | 313 |
| `thresholds` | typical_sample_1 | 73 |
| `ota_loop` | slow | 2 |

The table above is from the CI run of commit 2311264, on the first cut. `.ci/run` took 58 minutes (3454 s) of wall
time there on the 8 cores. The CI run of commit 021ae8d, on the second cut, had been going for 78 minutes when
this was written, with its four `startup` runs each past 35 minutes, so the 30 minute target is missed by far. The
run on 2 cores (`taskset -c 0,1`, budget 100 minutes) has not been made.

## Contents

| Path | What it holds |
|---|---|
| `xschem/` | the leaf cells and their symbols, and `core` (ota and mdac_array in one cell, drawn as one) |
| `spice/` | `sub_adc.spice`, `front_end.spice` (with the residue load's copy) and `stage.spice`, the levels above the cells |
| `benches/` | ngspice decks: the stage's benches, the shared bench surroundings (`harness.spice`, with the integration options of every stage bench) and each cell's own benches; `make_sequence.py` writes `sequence_input.spice` |
| `measure/` | the benches' post scripts in Python with numpy |
| `tests/` | pytest tests of `measure/`, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations of the stage, of the drawn core and of the crossings, the locked limits and the pending list |
| `layout/` | `core.tcl`, the Magic script that draws the core, and the writer of its LVS netlist |
| `doc/` | the design review table, design notes, the datasheet, the crossings table and the core's layout plot (`core_layout.py`) |
