Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked concrete cases
through it and reported only faults that they could show. A second reading of the plan later added four more
cases (R1 to R4 below). This table keeps each finding, the fix that the design carries, and the test or run that
covers it. Where that test belongs to a part that is not built yet, the row says so, and the part stands in the
pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The comparators' shared SR latches flip about 0.2 ns after the strobe, while the outgoing channel still
       amplifies until 0.8 ns. One flipped segment moves the summing node by 44 mV, and the OTA input
       capacitance carries the charge to the next channel.
     - Serious
     - Each channel has its own 6-bit decision latch in ``mdac``, open only while that channel does not amplify and
       closed as its amplify phase starts. ``d[5:0]`` comes from the amplifying channel's latch.
     - The ramp and convert rows at every corner, and the settle bench's own ``memory_mv`` (row
       ``channel_memory``).
   * - S2
     - The model check compares residues whose codes the model and the transistors choose independently, so one
       sample with a different code gives an rms of 88 mV.
     - Serious
     - The model-check stimulus keeps every sample 20 mV from every threshold, the model runs with noise off and a
       per-channel offset, and any code disagreement fails the bench.
     - The model and its ``model_check`` bench are not built yet; both stand in the pending list.
   * - S3
     - With the CMFB control node and the summing nodes tied to fixed voltages, the ac and noise benches run at an
       operating point that the circuit never has.
     - Serious
     - The loop and noise benches hold each feedback capacitor, each sensing CMFB capacitor and the OTA inputs at
       the levels that a transient of the same circuit measures, and print no margin or noise figure when the
       output common mode, the differential output or the input common mode is more than 5 mV off.
     - ``loop`` and ``noise`` at every corner, which print ``output_cm_v``, ``output_diff_mv`` and
       ``input_cm_v``.
   * - S4
     - 64-sample ramps of about 600 PSP devices and threshold stepping do not fit in a 30-minute CI run.
     - Serious
     - Convert takes 32 samples and the ramp 64, each after 4 start-up cycles; thresholds are found by bisection;
       the fault aims at a bench of the OTA alone. Each bench was timed at slow.
     - The table of bench times in the README and the CI wall time, which misses the 30 minutes.
   * - S5
     - The finite-gain share of the reconstruction budget was taken 18 mV too close to the code centre and at
       mid-swing gain; at the swing edge the error reaches 0.74 mV and the total 1.57 mV.
     - Serious
     - The OTA keeps 66 dB with each output 0.25 V from the common mode at every corner, and the budget counts
       0.37 mV at 125 mV from the code centre.
     - The ramp row over full scale; the loop bench's ``dc_gain_db`` and ``dc_gain_edge_db`` (rows
       ``ota_gain_mid`` and ``ota_gain_edge``).
   * - M1
     - One bootstrapped switch per channel and side cannot feed six separately switched bottom plates.
     - Minor
     - One boosted gate drives six segment devices of a sixth of the width each.
     - ``convert`` at every corner; the cell's own ``bootstrap_switch_ron`` bench at slow_cold.
   * - M2
     - After a +2 dBFS input the output stops 0.5 V short and leaves 85 mV on the summing nodes, which spoils the
       other channel's next sample by 2.5 mV.
     - Minor
     - The OTA inputs are shorted together during the non-overlap (``eq`` from ``clock_gen``).
     - The settle bench's ``overload_error_mv`` (row ``overload_recovery``).
   * - M3
     - At 0.35 V input common mode the OTA tail has 0.10 V left at slow_cold.
     - Minor
     - VCMI is about 0.2 V (0.28 V at slow_cold), the amplify-phase input common mode is measured in the stage,
       and the tail keeps at least 0.15 V.
     - ``loop`` at every corner prints ``tail_headroom_v`` (row ``tail_headroom``).
   * - M4
     - At +-312.5 mV one input device and one reference device decide, so pairs sized for 8 mV at zero give
       11.3 mV there.
     - Minor
     - The comparator is sized for 8 mV at the outer references, and one cell serves all six.
     - The ``threshold_error`` row over 20 seeds, which prints each comparator's error.
   * - M5
     - Reading the residue before the clock edge, while the next stage samples it 0.3 ns later, misses a CMFB swap
       that lands on the edge.
     - Minor
     - The CMFB sets swap with f1 and f2, inside the non-overlap, and every bench reads the residue at the load
       copy's own sampling instant.
     - ``ramp``, ``convert`` and ``settle``, which read at that instant.
   * - R1
     - A plain high-value resistor across Cf brings the OTA inputs to the output level, 0.6 V, where the PMOS pair is
       starved at slow_cold. The margin then describes an OTA far from its bias.
     - Serious
     - Each hold resistor across Cf has a source in series at the level that Cf holds in the stage, and the OTA
       inputs are anchored at the input common mode, both taken from a transient of the same circuit; the input
       common mode of the operating point is checked against that transient.
     - ``loop`` and ``noise``, which print ``input_cm_v`` and ``input_cm_tran_v`` and print no margin when they
       differ by more than 5 mV.
   * - R2
     - No edge is defined at which the logic takes the decision and the channel tag, so codes can be taken with
       the wrong tag.
     - Serious
     - ``clock_gen`` drives a ``capture`` port that rises about 3.5 ns into each amplify phase, while ``d[5:0]`` and
       ``phase`` are steady from the start of the phase to its end.
     - ``convert`` counts the samples whose code or tag at the capture edge differs from the read (row
       ``capture_tags``). The logic and its timing against this edge are not built yet.
   * - R3
     - Channel skew is never measured, so a model given zero skew can report 57 dB for a stage that reaches 54.9 dB.
     - Serious
     - ``convert`` measures the time between the two channels' sampling instants on the transistors at each
       corner.
     - Row ``sampling_skew`` (+-20 ps). Writing the skew into the model's parameter file comes with the model,
       which is not built yet.
   * - R4
     - The reconstruction, settling and phase-margin rows are required on the extracted core, but a configuration
       of kind models can meet them on the schematic.
     - Serious
     - The core's layout and a configuration of kind analog that reruns ramp, settle and loop on its extracted
       netlist.
     - Not built yet: the drawn core stands in the pending list with this rule.
