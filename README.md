# opamp-shared-mdac

The first stage of a 10-bit, 10 MS/s pipeline ADC for a radio's IF receive chain, in IHP SG13G2 at 1.2 V. It is a
2.5-bit stage with a residue gain of 4. Two interleaved switched-capacitor channels share one fully differential
OTA: channel A samples while channel B amplifies, and the roles swap every half period of the 5 MHz clock. The OTA
never idles, so its power buys about 1 pF of sampling capacitance per side, which keeps the input-referred noise low.

```
            +--------------------- clock_gen (f1, f2, f1e, f2e, strobe, eq, phase, capture) ------------------+
            |                                                                                                  |
 inp ---+---+-- bootstrap_switch A --+                                                                         |
 inn ---|------ bootstrap_switch B --+-- mdac: 2 x (12 Cs in 6 segments + 3 Cf), decision latch per channel --+-- outp
        |                                        |                         |                                     outn
        +-- sub_adc: ladder + 6 comparators -----+ q[5:0]          ota (shared, SC CMFB) -------------------------+
                                                                                                           d[5:0], phase, capture
 bias: mirrors ibias to the OTA, makes VCMI (about 0.2 V)
```

## Results

RESULTS_TABLE

## Running it

Set up the machine and run everything that CI runs (tools, netlists, tests, the whole sign-off):

    .ci/run

Once set up, the main job and the tests are:

    make ramp CORNER=slow      # slow differential ramp through both channels, prints the reconstruction error
    make ci                    # netlists, pytest, the whole signoff run, and the pending list

Other targets: `make noise TEMP=85`, `make sim BENCH=settle CORNER=fast`, `make test`, `make signoff`, `make
symbols`. `make layout`, `make lvs`, `make model-check` and `make logic` stop with a message, because those parts
are not built yet.

The project needs the machine's `signoff` command, which holds the benches' figures to the specification's limits
at every corner. Only its last line `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`.

## Run time

CPU time of one run of each bench on one thread, as ngspice reports it at the end of the run (`rusage time`, the
total analysis time), in the CI run named under Results; each run shared the 8 cores with seven others. The slow
corner is shown; the thresholds bench runs at typical only, once for each of its 20 seeds.

| Bench | Run | CPU time (s) |
|---|---|---|
BENCH_TIMES

CI_WALL_TIME

## Contents

| Path | What it holds |
|---|---|
| `xschem/` | the seven leaf cells and their symbols (the symbols are made by `make symbols`, which runs xschem's make_symbol) |
| `spice/` | `sub_adc.spice`, `front_end.spice` and `stage.spice`, the levels above the cells |
| `benches/` | ngspice decks: the stage's benches, the shared bench surroundings and each cell's own benches |
| `measure/` | the benches' post scripts in Python with numpy |
| `tests/` | pytest tests of `measure/`, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table, design notes and the datasheet |
