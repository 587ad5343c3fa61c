* Shared-OTA MDAC stage: 2.5 bits, gain 4, two interleaved channels on one OTA

.include front_end.spice

.subckt stage vdd vss inp inn clk vrefp vrefn vcm ibias outp outn d5 d4 d3 d2 d1 d0 phase capture
xclock vdd vss clk f1 f1b f2 f2b f1e f2e strobe eq phase capture reset resetb clock_gen
xfront vdd vss inp inn vrefp vrefn ibias iota vcmi sum_p sum_n outp outn
+ f1 f1b f2 f2b f1e f2e strobe eq d5 d4 d3 d2 d1 d0 front_end

* the p side's summing node feeds the inverting input; the CMFB senses the outputs through its own pins
xota vdd vss sum_n sum_p outp outn outp outn vcm iota f1 f1b f2 f2b reset resetb ota
.ends stage
