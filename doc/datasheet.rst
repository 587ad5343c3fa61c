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
     - rises about 5 ns (8 ns at typical) into each amplify phase; d5 to d0 and phase are steady around it

Timing
------

Times from the clock edge at typical, from the clock generator's own bench run (lumped loads); the convert bench
measures the skew between the two channels' sampling instants on the whole stage.

.. list-table::
   :header-rows: 1

   * - Event
     - Typical
     - Slow
     - Fast
   * - top plates open (sampling instant, f1e or f2e falls)
     - 0.27 ns
     - 0.43 ns
     - 0.19 ns
   * - comparators strobed
     - 0.52 ns
     - 0.87 ns
     - 0.34 ns
   * - input switches open (f1 or f2 falls)
     - 1.2 ns
     - 1.9 ns
     - 0.85 ns
   * - other channel starts to amplify (f2 or f1 rises)
     - 3.8 ns
     - 5.4 ns
     - 2.8 ns

Performance
-----------

PERFORMANCE_TABLE

Plots
-----

.. image:: ramp_error.png

.. image:: convert_fit.png

Both plots are drawn by ``doc/plots.py`` from the runs of the sign-off named above.
