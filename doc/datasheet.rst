Shared-OTA MDAC stage: datasheet
================================

The stage is the 2.5-bit front end of a 10-bit, 10 MS/s pipeline ADC in IHP SG13G2 at 1.2 V. Two switched-capacitor
channels share one fully differential OTA: channel a samples while f1 is high and amplifies while f2 is high, and
channel b does the reverse, so each channel runs at 5 MS/s and the stage delivers one residue every 100 ns. The
residue is 4 (Vin - k x 125 mV), where k = n - 3 and n is the number of comparators that tripped.

Every figure below is from a transistor-level simulation of the schematic (no layout is drawn yet), named with its
bench and corner.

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
     - 0.28 ns
     - 0.44 ns
     - 0.19 ns
   * - comparators strobed
     - 0.53 ns
     - 0.86 ns
     - 0.35 ns
   * - input switches open (f1 or f2 falls)
     - 1.4 ns
     - 2.3 ns
     - 0.91 ns
   * - other channel starts to amplify (f2 or f1 rises)
     - 3.7 ns
     - 5.4 ns
     - 2.7 ns
   * - comparators reset (strobe falls)
     - 4.2 ns
     - 6.2 ns
     - 3.0 ns
   * - capture rises
     - 7.2 ns
     - 9.8 ns
     - 5.5 ns

Performance
-----------

The table is copied from ``spec/table.md`` of the sign-off run in CI of commit 42a8c6b (21 December 2026), on the
schematic. Rows that are not met stand in the project's pending list.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Reconstructed input error (code weight plus residue/4) over a ramp, mean offset removed | at most 1.5 | 0.36441 | mV | slow_cold | 0.23916 | 0.36441 | met on the schematic |
   | Residue change with the amplify phase doubled, worst step between channels | at most 0.5 | 0.02022 | mV | slow | 0.008097 | 0.02022 | met on the schematic |
   | Input-referred noise at 85 C, .noise and kT/C estimate | at most 180 | 183.8 | uV | fast temp=85 | 171.41 | 183.8 | missed on the schematic |
   | Threshold error, comparator offset plus ladder, untrimmed, 20 seeds | at most 45 | 12.656 | mV | typical sample 16 | 5.1562 | 12.656 | met on the schematic |
   | Amplify-loop phase margin | at least 55 | 73.391 | deg | fast | 73.391 | 74.37 | met on the schematic |
   | Power at 1.2 V, 27 C and 10 MS/s | at most 1.5 | 0.57473 | mW | typical | 0.57473 | 0.57473 | met on the schematic |
   | SNDR with an ideal 8-bit back end, -1 dBFS near Nyquist (model) | at least 57 |  | dB |  |  |  | not measured |
   | Model residue against the transistors, rms | at most 1 |  | mV |  |  |  | not measured |
   | SFDR with an ideal 8-bit back end, -1 dBFS near Nyquist (model) | at least 70 |  | dB |  |  |  | not measured (stretch) |
   | Gain mismatch between channels A and B, extracted core | at most 0.06 | 0.5794 | % | fast | 0.1342 | 0.5794 | missed on the schematic (stretch) |
   | Whole stage, -1 dBFS sine near Nyquist through both channels: largest deviation of the reconstructed samples from a sine fit | at most 1.5 | 0.25679 | mV | typical | 0.25679 | 0.25679 | met on the schematic |
   | Whole stage, -1 dBFS sine near Nyquist through both channels, every corner | at most 1.5 | 0.38078 | mV | fast | 0.18466 | 0.38078 | met on the schematic |
   | Common-mode feedback loop phase margin in the amplify configuration | at least 45 |  | deg |  |  |  | not measured |
   | Output common-mode error 12 clock cycles after the supply ramp | at most 20 | 8.6466 | mV | fast | 2.96 | 8.6466 | met on the schematic |
   | Failed checks of the self-checking logic bench around the stage model | at most 0 |  |  |  |  |  | not measured |
   | Unknown logic outputs after reset, Icarus | at most 0 |  |  |  |  |  | not measured |
   | Routing violations of the logic after the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
   | Worst setup slack of the logic at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
   | Worst hold slack of the logic at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
   | Time between the two channels' sampling instants less the clock's half period | at least -20, at most 20 | -13.086 | ps | slow | -13.086 | -4.4802 | met on the schematic |
   | Samples whose decision or channel tag differs at the capture edge from the read | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
   | Input-referred change of one channel's sample after a full-scale against a small step in the other | at most 0.1 | 1.1192 | mV | fast | 0.25076 | 1.1192 | missed on the schematic |
   | Input-referred error of an in-range sample after a +2 dBFS sample in the other channel | at most 0.1 | 8.8339 | mV | slow_cold | 1.9333 | 8.8339 | missed on the schematic |
   | OTA DC gain in the stage with each output 0.25 V above the common mode | at least 66 | 69.028 | dB | slow | 69.028 | 78.186 | met on the schematic |
   | OTA DC gain in the stage with each output 0.25 V below the common mode | at least 66 | 69.028 | dB | slow | 69.028 | 78.186 | met on the schematic |
   | OTA DC gain in the stage at mid-swing | at least 72 | 77.05 | dB | typical | 77.05 | 77.05 | met on the schematic |
   | Voltage across the OTA's tail current source in the amplify configuration | at least 0.15 | 0.26171 | V | slow_cold | 0.26171 | 0.6505 | met on the schematic |
   | Phase margin of the OTA alone in the amplify network, design target | at least 60 | 72.618 | deg | fast | 72.618 | 74.523 | met on the schematic |


Plots
-----

.. image:: ramp_error.png

.. image:: convert_fit.png

Both plots are generated: ``python3 doc/plots.py RUN_FOLDER`` drew them from the bench folders of the sign-off run
in CI named above (commit 42a8c6b).
