Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked concrete cases
through it and reported only faults that they could show. A second reading of the plan later added four more
cases (R1 to R4 below). A second round read the revised plan for the second cut (C1 to C5), and a review of
the first cut's circuit and benches found the cases T1 and F1 to F12. This table keeps each finding, the fix that the design carries, and the test or run that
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
     - Each channel has its own 6-bit decision latch in ``mdac_control``, open only while that channel does not amplify and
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
     - The CMFB sets swap with f1 and f2, inside the non-overlap, and every bench reads the residue 0.2 ns before
       the load copy's sampling edge starts to fall (F9).
     - ``ramp``, ``convert``, ``sequence`` and ``settle``, which read there.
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
   * - C1
     - A CMFB whose sense caps drive the first stage's NMOS loads is positive feedback (two inversions) and latches
       the outputs to a rail.
     - Serious
     - The sense caps drive ``Mcontrol``, part of each output source (one inversion, one dominant pole). The first
       stage's loads set its common mode themselves, through two 400 kohm resistors across its outputs, and a 1/16
       replica of an output branch gives the control reference.
     - ``startup`` and ``loop`` at every corner: with the faster loop the common-mode margin is 82.1 to 89.8
       degrees and the start-up common-mode error 1.55 to 5.24 mV, and ``cm_step`` at typical gives 73.5 degrees
       from its overshoot (sign-off run in CI of commit 8f5d8e1).
   * - C2
     - A summing-node short held until the connect switches close discharges the new channel's sampled charge,
       2 % of the residue for each 10 ps of overlap.
     - Serious
     - ``eq`` opens before f1 and f2 rise. Its pull-down is wider and the pull-downs that start f1 and f2 narrower,
       so it opens 0.37 ns (fast) to 0.91 ns (slow_cold) before the connect switches close, against 0.23 ns at fast
       before.
     - ``clock_gen_timing`` (``equalise_margin_ns``, lumped loads) at every corner, and the crossings. The
       ``ramp`` and ``convert`` rows at every corner.
   * - C3
     - Reset switches at nodes near 0.6 V are in weak inversion at 1.08 V and slow_cold.
     - Serious
     - Each short is a ``bootstrap_switch`` cell (six boosted devices, about 140 ohm at slow_cold), driven by
       clock_gen's reset phase from the sampling instant until f1e or f2e rises again. Started at f1 falling, the
       reset left 0.26 mV of memory at slow_cold (design notes).
     - ``memory_mv`` 0.010 mV and ``overload_error_mv`` 0.006 mV at slow_cold (``settle``, sign-off run in CI of
       commit 021ae8d); the cell's ``bootstrap_switch_ron`` bench for the switches.
   * - C4
     - A flat extracted core has no point at which to break either loop.
     - Serious
     - The OTA's CMFB now senses the outputs through pins of its own (``sensep``, ``sensen``), which the stage
       joins to the outputs, and the loop bench breaks both loops outside the cell. The ``core`` schematic holds
       ``ota`` and ``mdac_array`` with the OTA's inputs, outputs and sense pins apart from the summing nodes and
       the arrays' outputs, and the stage joins each pair by net name. The core is drawn with these pins on metal
       and matches its schematic in ``signoff/core.toml``.
     - ``loop`` at every corner on the schematic. Not yet on the extracted core in sign-off, on which the settle
       bench still misses ``overload_recovery`` (pending ``layout-core``).
   * - C5
     - The CPU budget does not close: about 240 CPU minutes a signoff run.
     - Serious
     - Trapezoidal integration with KLU and a 1 ns largest step (T1), the load copy's bias and clock on its own
       supply, and cheaper logic (clock phases from one delay line, transmission-gate decision latches, 1,069
       transistors with the load copy against 1,257).
     - The run-time table and the CI wall time in the README. The target is missed. The second cut costs about
       210 CPU seconds a microsecond of stage time, and in the sign-off run in CI of commit 021ae8d the startup runs
       stalled at 25 Newton iterations a time point, which the load copy's summing nodes caused (design notes). With
       those tied to VCMI through 1 kohm each, startup takes about 600 s, and the sign-off run in CI of commit
       8f5d8e1 took 71 minutes (4290 s) on 8 cores. The run on 2 cores is not made.
   * - T1
     - A seeded sequence with full-scale steps between the channels and overloads stopped at 2.2 us with
       'timestep too small' at ``ibias``.
     - Serious
     - The bench's bias sink is a plain current source with 1 pF of pin capacitance (design notes, step-size
       collapse traced to the bias sink). Four runs of the CI run of commit 8f5d8e1 still stopped at the pin, and
       their rows stand in the pending list (design notes, bias pin decoupling). The options sit in the harness and keep the residues within 11 uV of a
       tight-tolerance run at typical.
     - The ``sequence`` bench at every corner (row ``sequence_error``).
   * - F1
     - The shared OTA carries each channel's state into the next: 1.12 mV input-referred at fast after
       opposite full-scale residues.
     - Serious
     - The first-stage outputs and the outputs are shorted from the sampling instant until after the new channel's
       connect switches have closed (C3), while ``eq`` still opens before them (C2).
     - ``settle`` at every corner: memory 0.010 to 0.016 mV, overload error 0.006 to 0.012 mV (sign-off run in CI
       of commit 021ae8d); ``sequence`` at every corner (row ``sequence_error``).
   * - F2
     - The first cut's CMFB has two integrators and one zero, so it is conditionally stable and rings after an
       overload.
     - Serious
     - The CMFB of C1, whose control devices carry a small gate against three-unit sense caps, so that little of
       an overload's charge stays on the control gates, and whose sense switches are narrow. The control devices
       carry about 45 % of each output branch's current, and the first stage's common-mode loads 60 % of its load
       current, so that the Miller caps load the common-mode loop less (design notes).
     - ``cm_phase_margin`` from ``loop``, and the output common mode at the read after the overload sample
       (own row ``overload_common_mode``, 10 mV): 13.9 mV at slow in the sign-off run in CI of commit 021ae8d,
       where the loop crossed at only 3.7 to 7.4 MHz. With more current in the control devices and in the first
       stage's common-mode loads the loop crosses at 9.4 MHz (slow) to 13.7 MHz (fast), and the error is 6.57 mV
       at typical, 2.99 mV at slow, 4.36 mV at slow_cold and 0.67 mV at fast (scratch runs of commit 28d806a).
   * - F3
     - The common-mode loop was measured through holds that formed a second, positive loop, and read negative
       at 10 Hz.
     - Serious
     - Holds that are open in ``.ac`` and ``.noise`` (an AC value of 1e15 ohm), and Tian's double injection at
       the OTA output pins, outside the CMFB's sense pins.
     - ``loop`` at every corner, cross-checked by ``cm_step``.
   * - F4
     - The noise figure read low (holds in the small-signal analysis, a planned 0.2 pF parasitic) and misses
       180 uV at fast.
     - Serious
     - The holds of F3, and the summing node's parasitic taken from the simulated netlist. The arrays are scaled
       by 1.5 (9.2 um unit, connect switches 16 um wide), and so are the OTA's currents and Miller capacitors.
     - Row ``input_noise`` at every corner: 156.0 uV at fast and 85 C (sign-off run in CI of commit 021ae8d), within
       the 160 uV design target. The summing node's parasitic there is the schematic's (59 to 68 fF); the drawn
       core's top plates carry about 150 fF, so the figure must be taken again on the extraction.
   * - F5
     - ``gain_match`` gave the two channels different histories, so memory read as mismatch.
     - Minor
     - Each level is held for four samples and only samples after the same input are fitted.
     - ``gain_match`` and its post's tests.
   * - F6
     - ``capture_tags`` could not fail.
     - Minor
     - Exactly one capture rise is required in each read's amplify window.
     - The post's tests with missing, doubled and falling capture edges.
   * - F7
     - The two edge-gain rows printed one figure.
     - Minor
     - One row, the lower of the two edges.
     - Row ``ota_gain_edge``.
   * - F8
     - Mutations of the posts left every test passing.
     - Minor
     - Known-answer tests for each post and helper. Each listed mutation, the noise gain taken as 4 instead of
       16 among them, now fails a test (each applied by hand to a scratch copy).
     - ``make test``.
   * - F9
     - The residue was read at the mid-rail crossing of the load copy's edge, and the load copy hung on the
       stage's phase drivers.
     - Minor
     - The read is 0.2 ns before the edge starts to fall, and the load copy has its own clock generator on its
       own supply.
     - The post's tests of the read instant.
   * - F10
     - The OTA had no estimated wire loads.
     - Minor
     - ``cparasitic`` on the first-stage outputs, the tail and the CMFB nodes.
     - Every stage bench.
   * - F11
     - The clock's duty-cycle error is skew between the channels one to one.
     - Minor
     - The README states the duty cycle that the clock source must hold, and ``make duty-cycle`` runs convert
       with 0.1 ns of duty-cycle error.
     - ``make duty-cycle``, outside CI, with its result in the README.
   * - F12
     - The boosted gates reach 1.96 V against the bulk at fast.
     - Minor
     - The rule that applies is the thin oxide's VGS of at most 1.65 V (the kit's SG13G2 Process Specification,
       Rev. 1.2, section 2.1), held between every pair of a device's terminals other than its bulk. A boosted gate
       is above vdd only while its channel is inverted at vin, so the oxide sees about vdd and the depletion layer
       carries the rest of the 1.96 V. The bootstrap bench now prints the boosted nodes against the substrate and
       the largest terminal-to-terminal voltage, edges included.
     - Own row ``boost_terminal_voltage`` (bench ``bootstrap_track``, every corner): 1.455 V at fast, with
       1.961 V gate to bulk and 1.355 V gate to channel (scratch run of the bench at fast).
