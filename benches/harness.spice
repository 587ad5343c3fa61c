* Bench surroundings of the stage: supplies, references, bias, clock and the residue load.
* Each deck adds the stage as xdut, its clock source and its input.
* Supplies and references ramp together from zero, so that no junction is forward biased at start-up.

.include ../spice/stage.spice

.param tramp=100n period=200n tclock=200n

* Integration options of every stage bench. The largest step is 1 ns, because a step of up to 10 ns landing on a
* clock edge moved the sampled residues by up to 0.7 mV ("Simulation speed of the whole-stage benches", section
* Accuracy of the first cut's options). Trapezoidal integration with KLU is faster than gear and more accurate.
* xmu 0.45 damps the trapezoidal rule slightly: with the scaled arrays the convert bench stopped at typical with
* 'timestep too small' at ibias 7 ns after a clock edge, and with it the residues moved by at most 0.11 mV at the
* output up to that point (design notes, step-size collapse after the array's scaling).
.param tstep_max=1n
.option method=trap klu reltol=1e-4 abstol=1e-11 vntol=1e-5 itl4=40 xmu=0.45
.param vrefp_level=0.7875 vrefn_level=0.4125 vcm_level=0.6
* supply_start 0 ramps the supplies from zero. ngspice's transient operating point method (optran) holds every
* time-dependent source at its value at t = 0, so the loop and noise benches set 1 for their operating point.
.param supply_start=0

* Supplies, references and vcm come from stiff bench sources at the pins. A reference behind a few ohms and
* only device charges is so stiff that ngspice's step control fails on it ('timestep too small').
vdd vdd 0 dc {vdd} pwl(0 {supply_start*vdd} {tramp} {vdd})
vrefp vrefp 0 dc {vrefp_level} pwl(0 {supply_start*vrefp_level} {tramp} {vrefp_level})
vrefn vrefn 0 dc {vrefn_level} pwl(0 {supply_start*vrefn_level} {tramp} {vrefn_level})
vcm vcm 0 dc {vcm_level} pwl(0 {supply_start*vcm_level} {tramp} {vcm_level})
* 10 uA bias sink with its pin capacitance. It turns on after the supply ramp, because an ideal sink would pull
* the pin far negative while the supply rises. A behavioural sink with a soft compliance stopped the transients
* with 'timestep too small' at this pin (design notes, step-size collapse), so only the operating-point benches
* (supply_start 1) keep it: the transient operating point method ramps every source from zero at once. Four stage
* runs still stop at this pin, and the cause is not found (design notes, bias pin decoupling).
ibias ibias 0 pwl(0 0 {tramp} 0 {2*tramp} {(1-supply_start)*10u})
bibias ibias 0 i={supply_start*10u}*tanh(v(ibias)/0.05)
cibias ibias 0 1p

* each deck drives clock_source: 5 MHz, 100 ps edges, high is f1
rclock clock_source clk 50

* logic inputs on the decision and tag lines
cd5 d5 0 5f
cd4 d4 0 5f
cd3 d3 0 5f
cd2 d2 0 5f
cd1 d1 0 5f
cd0 d0 0 5f
cphase phase 0 5f
ccapture capture 0 5f

* Residue load: the next stage's input network with its own clock generator, on supplies of its own so that its
* power is not counted. As in a pipeline, it runs on the inverted clock: it samples channel a's residue while a
* amplifies. Its summing and feedback nodes rest at its own VCMI, because no OTA follows it. Each of them is tied
* there through 1 kohm, standing in for the next OTA's closed-loop impedance. Tied straight to VCMI, the copy's
* summing-node short had drain and source on one node and each feedback capacitor was shorted through two switches,
* and after a supply ramp with the clock running Newton took 25 iterations a time point (design notes, start-up
* bench stalled by the load copy).
vddl vddl 0 dc {vdd} pwl(0 {supply_start*vdd} {tramp} {vdd})
vrefpl vrefpl 0 dc {vrefp_level} pwl(0 {supply_start*vrefp_level} {tramp} {vrefp_level})
vrefnl vrefnl 0 dc {vrefn_level} pwl(0 {supply_start*vrefn_level} {tramp} {vrefn_level})
ibiasl ibiasl 0 pwl(0 0 {tramp} 0 {2*tramp} {(1-supply_start)*10u})
bibiasl ibiasl 0 i={supply_start*10u}*tanh(v(ibiasl)/0.05)
cibiasl ibiasl 0 1p
eclockl load_clock_source 0 vddl clock_source 1
rclockl load_clock_source load_clk 50
* Its reset outputs carry no OTA, so they get the gate load of the stage's two boosted reset switches, to keep the
* copy's phases as loaded as the stage's.
xloadclock vddl 0 load_clk load_f1 load_f1b load_f2 load_f2b load_f1e load_f2e load_strobe load_eq load_phase
+ load_capture load_reset load_resetb clock_gen
cloadreset load_reset 0 10f
cloadresetb load_resetb 0 25f
rloadsump load_sum_p load_vcmi 1k
rloadsumn load_sum_n load_vcmi 1k
rloadresp load_res_p load_vcmi 1k
rloadresn load_res_n load_vcmi 1k
* the copy's bias cell sinks its OTA current (iota) from the copy's own supply
xload vddl 0 outp outn vrefpl vrefnl ibiasl vddl load_vcmi load_sum_p load_sum_n load_res_p load_res_n
+ load_f1 load_f1b load_f2 load_f2b load_f1e load_f2e load_strobe load_eq
+ load_d5 load_d4 load_d3 load_d2 load_d1 load_d0 residue_load
