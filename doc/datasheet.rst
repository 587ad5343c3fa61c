Shared-OTA MDAC stage: datasheet
================================

The stage is the 2.5-bit front end of a 10-bit, 10 MS/s pipeline ADC in IHP SG13G2 at 1.2 V. Two switched-capacitor
channels share one fully differential OTA: channel a samples while f1 is high and amplifies while f2 is high, and
channel b does the reverse, so each channel runs at 5 MS/s and the stage delivers one residue every 100 ns. The
residue is 4 (Vin - k x 125 mV), where k = n - 3 and n is the number of comparators that tripped.

Every figure below is from a transistor-level simulation of the schematic, named with its bench and corner. The
core (the OTA and both capacitor arrays) is drawn and matches its schematic, but its extracted netlist does not yet
meet the settling and memory rows, so the stage's figures are still taken on the schematic.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - inp, inn
     - input
     - differential input, 1.0 V peak to peak full scale around 0.6 V (each side 0.35 to 0.85 V)
   * - clk
     - input
     - 5 MHz clock; high is f1 (channel a samples, channel b amplifies)
   * - vrefp, vrefn
     - input
     - 0.7875 V and 0.4125 V references (VR = 0.375 V)
   * - vcm
     - input
     - 0.6 V, the output common mode; gates and switches only
   * - ibias
     - input
     - 10 uA sunk from this pin by the bench; the only bias input
   * - outp, outn
     - output
     - residue of the channel that amplifies, 0.6 V common mode, up to +-0.5 V differential
   * - d5 to d0
     - output
     - thermometer decision of the amplifying channel, d0 trips first (at -312.5 mV)
   * - phase
     - output
     - high while channel b amplifies
   * - capture
     - output
     - rises 3.5 to 4 ns into each amplify phase at typical (2.8 ns at fast); d5 to d0 and phase are steady around it

Timing
------

Times from the falling clock edge, from the clock generator's cell bench ``clock_gen_timing`` (lumped loads); the
convert bench measures the skew between the two channels' sampling instants on the whole stage.

.. list-table::
   :header-rows: 1

   * - Event
     - Typical
     - Slow
     - Fast
   * - top plates open (sampling instant, f1e or f2e falls)
     - 0.29 ns
     - 0.45 ns
     - 0.20 ns
   * - comparators strobed
     - 0.54 ns
     - 0.87 ns
     - 0.35 ns
   * - OTA reset starts (reset rises)
     - 0.42 ns
     - 0.68 ns
     - 0.28 ns
   * - input switches open (f1 or f2 falls)
     - 1.4 ns
     - 2.3 ns
     - 0.91 ns
   * - summing-node short opens (eq falls)
     - 3.3 ns
     - 4.7 ns
     - 2.4 ns
   * - other channel starts to amplify (f2 or f1 rises)
     - 3.9 ns
     - 5.6 ns
     - 2.8 ns
   * - OTA reset ends (reset falls)
     - 4.3 ns
     - 6.4 ns
     - 3.1 ns
   * - comparators reset (strobe falls)
     - 4.3 ns
     - 6.4 ns
     - 3.1 ns
   * - capture rises
     - 7.2 ns
     - 9.8 ns
     - 5.5 ns

Performance
-----------

The table is copied from ``spec/table.md`` of the sign-off run in CI of commit 8f5d8e1 (21 December 2026), on the
schematic. Rows that are not met stand in the project's pending list.

::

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

The input-noise row integrates the ``.noise`` output of channel a's held amplify configuration from 10 kHz to
10 GHz, refers it to the input by the gain of 4, and adds the sampled kT/C of this stage and that of the next
stage, taken equal to this stage's, over 16. Below 10 kHz the held circuit shows leakage noise that the stage's
reset removes in operation.


Plots
-----

.. image:: ramp_error.png

.. image:: convert_fit.png

Both plots are generated: ``python3 doc/plots.py RUN_FOLDER`` drew them from the bench folders of the sign-off run
in CI of commit 8f5d8e1.

.. image:: core_layout.png

The drawn core, from ``doc/core_layout.py``: the common-centroid capacitor arrays of both channels inside their
ring of dummies, their switches below, and the OTA with its input pair and load mirrors in common centroid.
