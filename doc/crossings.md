<!-- Written by make crossings from the table of signoff run signoff/crossings.toml. -->

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest on-resistance of a bootstrapped segment device over 0.35 to 0.85 V | at most 150 | 149.35 | ohm | slow_bcs | 61.437 | 149.35 | met on the schematic |
| Slowest comparator decision for 1 mV of overdrive | at most 2.5 | 2.1064 | ns | slow_bcs | 0.88258 | 2.1064 | met on the schematic |
| Worst threshold error of the ladder and the six comparators, no mismatch | at most 45 | 5.1562 | mV | fast_wcs | 0.46875 | 5.1562 | met on the schematic |
| Time between the two channels' sampling instants less the clock's half period | at least -20, at most 20 | -14.5 | ps | slow_cold | -14.5 | -5.3 | met on the schematic |
| Time from the summing-node short opening to the connect switches closing, the shorter channel | at least 0.3 | 0.4949 | ns | fast_wcs | 0.4949 | 1.2054 | met on the schematic |
| Phase margin of the OTA alone in the amplify network | at least 55 | 64.415 | deg | slow_bcs | 64.415 | 68.002 | met on the schematic |
| OTA DC gain with the outputs 0.5 V apart, negative | at least 66 | 67.052 | dB | slow_bcs | 67.052 | 78.735 | met on the schematic |
| OTA DC gain with the outputs 0.5 V apart, positive | at least 66 | 67.052 | dB | slow_bcs | 67.052 | 78.735 | met on the schematic |
| Error of a 1.0 V differential step at the end of the amplify window | at most 0.5 | 0.0033 | mV | slow_cold | 0.0003 | 0.0033 | met on the schematic |
