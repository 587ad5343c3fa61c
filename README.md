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

From `spec/table.md` of the sign-off run in `.ci/run` on a clean clone of commit 8f5d8e1 (21 December 2026), which
ended SIGNOFF FAIL: four runs stopped with 'timestep too small' at the bias pin and gave no figure (settle at fast,
convert at slow, gain_match at slow and typical), and their rows stand in `signoff/pending` (design notes, bias pin
decoupling). The run has not been repeated on the later commits, which change only documents, comments and the
pending list. Every figure is from the schematic, as the last column says. The core is drawn and matches its
schematic (`signoff/core.toml`), but on its extracted netlist the settle bench still misses `overload_recovery`, so
the stage's benches simulate the core's schematic, and the rows that must hold on the extracted core are not yet met
there (pending item `layout-core`, with the extracted figures). The sndr, model_agreement and logic rows have no
bench yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Reconstructed input error (code weight plus residue/4) over a ramp, mean offset removed | at most 1.5 | 0.52424 | mV | slow | 0.29991 | 0.52424 | met on the schematic |
| Residue change with the amplify phase doubled, worst step between channels | at most 0.5 |  | mV |  |  |  | not measured |
| Input-referred noise at 85 C, .noise and kT/C estimate | at most 180 | 156.14 | uV | fast temp=85 | 137.11 | 156.14 | met on the schematic |
| Threshold error, comparator offset plus ladder, untrimmed, 20 seeds | at most 45 | 12.656 | mV | typical sample 16 | 5.1562 | 12.656 | met on the schematic |
| Amplify-loop phase margin | at least 55 | 68.381 | deg | fast | 68.381 | 70.558 | met on the schematic |
| Power at 1.2 V, 27 C and 10 MS/s | at most 1.5 | 0.69537 | mW | typical | 0.69537 | 0.69537 | met on the schematic |
| SNDR with an ideal 8-bit back end, -1 dBFS near Nyquist (model) | at least 57 |  | dB |  |  |  | not measured |
| Model residue against the transistors, rms | at most 1 |  | mV |  |  |  | not measured |
| SFDR with an ideal 8-bit back end, -1 dBFS near Nyquist (model) | at least 70 |  | dB |  |  |  | not measured (stretch) |
| Gain mismatch between channels A and B, extracted core | at most 0.06 |  | % |  |  |  | not measured (stretch) |
| Whole stage, -1 dBFS sine near Nyquist through both channels: largest deviation of the reconstructed samples from a sine fit | at most 1.5 | 0.14103 | mV | typical | 0.14103 | 0.14103 | met on the schematic |
| Whole stage, -1 dBFS sine near Nyquist through both channels, every corner | at most 1.5 |  | mV |  |  |  | not measured |
| Common-mode feedback loop phase margin in the amplify configuration | at least 45 | 82.139 | deg | slow_cold | 82.139 | 89.837 | met on the schematic |
| Output common-mode error 12 clock cycles after the supply ramp | at most 20 | 5.2371 | mV | fast | 1.5476 | 5.2371 | met on the schematic |
| Failed checks of the self-checking logic bench around the stage model | at most 0 |  |  |  |  |  | not measured |
| Unknown logic outputs after reset, Icarus | at most 0 |  |  |  |  |  | not measured |
| Routing violations of the logic after the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack of the logic at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the logic at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Time between the two channels' sampling instants less the clock's half period | at least -20, at most 20 |  | ps |  |  |  | not measured |
| Samples whose decision or channel tag differs at the capture edge from the read | at most 0 |  |  |  |  |  | not measured |
| Reconstructed input error of the in-range samples of a seeded sequence with overloads, mean offset removed | at most 1.5 | 0.39602 | mV | slow | 0.26081 | 0.39602 | met on the schematic |
| Input-referred change of one channel's sample after a full-scale against a small step in the other | at most 0.1 |  | mV |  |  |  | not measured |
| Input-referred error of an in-range sample after a +2 dBFS sample in the other channel | at most 0.1 |  | mV |  |  |  | not measured |
| Output common-mode error at the read after a +2 dBFS sample in the other channel | at most 10 |  | mV |  |  |  | not measured |
| OTA DC gain in the stage with each output 0.25 V from the common mode, the lower of the two signs | at least 66 | 69.196 | dB | slow | 69.196 | 76.859 | met on the schematic |
| OTA DC gain in the stage at mid-swing | at least 72 | 75.911 | dB | typical | 75.911 | 75.911 | met on the schematic |
| Common-mode phase margin implied by the overshoot after a common-mode current step in a stage transient | at least 45 | 73.541 | deg | typical | 73.541 | 73.541 | met on the schematic |
| Voltage across the OTA's tail current source in the amplify configuration | at least 0.15 | 0.25969 | V | slow_cold | 0.25969 | 0.64611 | met on the schematic |
| Phase margin of the OTA alone in the amplify network, design target | at least 60 | 65.294 | deg | fast | 65.294 | 66.546 | met on the schematic |
| Largest voltage between two terminals of a bootstrapped device other than its bulk, edges included | at most 1.65 | 1.4552 | V | fast | 1.2207 | 1.4552 | met on the schematic |
| Worst input-referred error of a DAC segment's step in either channel's array, kit mismatch | at most 0.3 | 0.1617 | mV | typical sample 16 | 0.061551 | 0.1617 | met on the schematic |
| Residue gain difference between the two channels' arrays, kit mismatch | at most 0.24 | 0.1245 | % | typical sample 12 | 0.0017511 | 0.1245 | met on the schematic |

The input-noise row integrates the `.noise` output of channel a's held amplify configuration from 10 kHz to
10 GHz, refers it to the input by the gain of 4, and adds the sampled kT/C of this stage and that of the next
stage, taken equal to this stage's, over 16. Below 10 kHz the held circuit shows leakage noise that the stage's
reset removes in operation.

The four stopped runs again with 10 pF on the bias pins, a change that was not kept (scratch runs of commit f16a12a):

| Run | Figures |
|---|---|
| settle, fast | residue change 0.0022 mV, memory 0.016 mV, overload error 0.012 mV, common-mode error after the overload 0.65 mV |
| gain_match, slow | 0.0023 % |
| gain_match, typical | 0.0027 % |
| convert, slow | stopped again at 3.210 us with 'timestep too small' |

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

Wall time of one run of each bench in the CI run named under Results, from its log's creation to its last write,
with ngspice's own 'Total analysis time' beside it. Each run had one thread and shared the 8 cores with up to seven
others. The slow corner is shown; the thresholds and mismatch_array benches run at typical only, once for each of
their 20 seeds, and the cm_step bench at typical only. The loop and noise benches reset the circuit after their
level-finding transient, and ngspice's count starts again there, so their wall time is the one to read.

| Bench | Run | Wall time (s) | Analysis time (s) |
|---|---|---|---|
| `ramp` | slow | 1624 | 1620 |
| `convert` | slow, stopped at 3.21 us | 701 | 697 |
| `sequence` | slow | 985 | 980 |
| `settle` | slow | 714 | 709 |
| `startup` | slow | 549 | 542 |
| `gain_match` | slow, stopped | 262 | 257 |
| `loop` | slow | 817 | 370 |
| `noise` | slow_temp_85 | 513 | 107 |
| `cm_step` | typical | 520 | 513 |
| `thresholds` | typical_sample_1 | 87 | 87 |
| `mismatch_array` | typical_sample_1 | 48 | 47 |
| `bootstrap_track` | slow | 22 | |
| `ota_loop` | slow | 11 | 2 |

No bench runs on the extracted core in sign-off yet. In scratch runs on the extraction of the drawing of commit
d8ada34 the settle bench took 890 s of analysis time at slow (1054 s at typical), and the loop bench, with its
holds renamed to the flat netlist's names, 554 s at typical.

`.ci/run` took 71 minutes (4290 s) of wall time on the 8 cores, including the drawn core's configuration, against
the 30 minutes that CI should take, so that target is missed. In its last 15 minutes up to four scratch runs shared
the cores with it. The whole-stage benches cost about 210 CPU seconds a microsecond of stage time, and meeting the
target needs that halved (design notes, run time of the second cut). The run on 2 cores (`taskset -c 0,1`, budget
100 minutes) has not been made: at this rate it would take more than three hours.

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
