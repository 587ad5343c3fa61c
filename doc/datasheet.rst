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

The table is copied from ``spec/table.md`` of the sign-off run in CI of commit 2311264 (21 December 2026), on the
first cut's schematic. The second cut's figures, from the CI run of commit 021ae8d, are in the README until that
run's own table is copied here.

::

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


Plots
-----

.. image:: ramp_error.png

.. image:: convert_fit.png

Both plots are generated: ``python3 doc/plots.py RUN_FOLDER`` drew them from the bench folders of the sign-off run
in CI of commit 021ae8d.

.. image:: core_layout.png

The drawn core, from ``doc/core_layout.py``: the common-centroid capacitor arrays of both channels inside their
ring of dummies, their switches below, and the OTA with its input pair and load mirrors in common centroid.
