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

From `spec/table.md` of the sign-off run in `.ci/run` on a clean clone of commit 2311264 (21 December 2026). Every
figure is from the schematic, because the core was not drawn yet at that commit. The run ends SIGNOFF
OPEN, and every row that is missed or not measured stands in `signoff/pending`. The specification requires the
reconstruction error, residue settling and phase margin on the extracted core, which is not drawn yet (pending item
`layout-core`), so the schematic figures below do not yet meet those rows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Reconstructed input error (code weight plus residue/4) over a ramp, mean offset removed | at most 1.5 | 0.39383 | mV | fast | 0.23092 | 0.39383 | met on the schematic |
| Residue change with the amplify phase doubled, worst step between channels | at most 0.5 | 0.016046 | mV | slow | 0.0036424 | 0.016046 | met on the schematic |
| Input-referred noise at 85 C, .noise and kT/C estimate | at most 180 | 183.19 | uV | fast temp=85 | 168.31 | 183.19 | missed on the schematic |
| Threshold error, comparator offset plus ladder, untrimmed, 20 seeds | at most 45 | 12.656 | mV | typical sample 16 | 5.1562 | 12.656 | met on the schematic |
| Amplify-loop phase margin | at least 55 | 73.805 | deg | slow | 73.805 | 74.368 | met on the schematic |
| Power at 1.2 V, 27 C and 10 MS/s | at most 1.5 | 0.55089 | mW | typical | 0.55089 | 0.55089 | met on the schematic |
| SNDR with an ideal 8-bit back end, -1 dBFS near Nyquist (model) | at least 57 |  | dB |  |  |  | not measured |
| Model residue against the transistors, rms | at most 1 |  | mV |  |  |  | not measured |
| SFDR with an ideal 8-bit back end, -1 dBFS near Nyquist (model) | at least 70 |  | dB |  |  |  | not measured (stretch) |
| Gain mismatch between channels A and B, extracted core | at most 0.06 | 0.095155 | % | fast | 0.0010408 | 0.095155 | missed on the schematic (stretch) |
| Whole stage, -1 dBFS sine near Nyquist through both channels: largest deviation of the reconstructed samples from a sine fit | at most 1.5 | 0.24044 | mV | typical | 0.24044 | 0.24044 | met on the schematic |
| Whole stage, -1 dBFS sine near Nyquist through both channels, every corner | at most 1.5 | 0.40278 | mV | fast | 0.16006 | 0.40278 | met on the schematic |
| Common-mode feedback loop phase margin in the amplify configuration | at least 45 | 51.856 | deg | fast | 51.856 | 64.321 | met on the schematic |
| Output common-mode error 12 clock cycles after the supply ramp | at most 20 | 9.6471 | mV | fast | 4.0583 | 9.6471 | met on the schematic |
| Failed checks of the self-checking logic bench around the stage model | at most 0 |  |  |  |  |  | not measured |
| Unknown logic outputs after reset, Icarus | at most 0 |  |  |  |  |  | not measured |
| Routing violations of the logic after the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack of the logic at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the logic at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Time between the two channels' sampling instants less the clock's half period | at least -20, at most 20 | -12.635 | ps | slow | -12.635 | -4.0183 | met on the schematic |
| Samples whose decision or channel tag differs at the capture edge from the read | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| Reconstructed input error of the in-range samples of a seeded sequence with overloads, mean offset removed | at most 1.5 | 2.6721 | mV | slow_cold | 1.0831 | 2.6721 | missed on the schematic |
| Input-referred change of one channel's sample after a full-scale against a small step in the other | at most 0.1 | 1.3499 | mV | fast | 0.25516 | 1.3499 | missed on the schematic |
| Input-referred error of an in-range sample after a +2 dBFS sample in the other channel | at most 0.1 | 8.8574 | mV | slow_cold | 2.1952 | 8.8574 | missed on the schematic |
| OTA DC gain in the stage with each output 0.25 V from the common mode, the lower of the two signs | at least 66 | 69.457 | dB | slow | 69.457 | 78.711 | met on the schematic |
| OTA DC gain in the stage at mid-swing | at least 72 | 77.608 | dB | typical | 77.608 | 77.608 | met on the schematic |
| Common-mode phase margin implied by the overshoot after a common-mode current step in a stage transient | at least 45 | 66.227 | deg | typical | 66.227 | 66.227 | met on the schematic |
| Voltage across the OTA's tail current source in the amplify configuration | at least 0.15 | 0.26164 | V | slow_cold | 0.26164 | 0.65338 | met on the schematic |
| Phase margin of the OTA alone in the amplify network, design target | at least 60 | 72.169 | deg | fast | 72.169 | 74.06 | met on the schematic |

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
because on the extracted core the settle bench misses its rows and the cause is not found yet (pending item
`layout-core`). `make crossings` runs each cell's own bench at the crossing corners of `signoff/crossings.toml`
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
'Total analysis time'), in the CI run named under Results, where each run shared the 8 cores with up to seven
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

`.ci/run` took 58 minutes (3454 s) of wall time on the 8 cores, against the 30 minutes that CI should take,
so that target is missed. The run on 2 cores (`taskset -c 0,1`, budget 100 minutes) has not been made.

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
