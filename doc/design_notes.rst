Design notes
============

Short notes on what failed on the way to the first cut, why, and what changed. The newest note comes last.

Clock generator phases never toggled
------------------------------------
The first ``clock_gen`` had three inverters in each RC delay line, so the "delayed" copy of each phase came back
inverted and the non-overlap pair sat in a stable state with f1 and f2 both low. Each delay line now has two
inversions around its RC. The cell then gave, at typical, f1e falling 0.27 ns after the clock edge, f1 falling at
1.2 ns and f2 rising at 3.8 ns, with 8 ps between the two channels' sampling instants (scratch deck of the cell
with lumped loads, not a project bench).

Bench time step set the simulator's largest step
------------------------------------------------
A transient written as ``.tran 5p 650n`` made ngspice keep every step under 5 ps, and the clock generator alone
took 26 s for 650 ns. The stage's benches give a 10 ns step, which leaves the step size to the error control.

Transient ran twice
-------------------
ngspice in batch mode runs the deck's analyses again after a ``.control`` block whenever the deck also holds
``.meas`` lines. Every bench's control block now ends with ``quit``.

Isolated p-well of the bootstrapped switch
------------------------------------------
The first bootstrapped switch put its boosted NMOS devices in an isolated p-well tied to the boost capacitor's
bottom plate, which removed body effect. The well's junction model (``isolbox``) stopped a stage transient with
"timestep too small" at typical. The boosted devices now have their bulk at vss. Body effect then raised the
segment switches' worst on-resistance to 172 ohm at slow, so each device went from 1.8 to 2.2 um, which gives
140 ohm at slow and slow_cold (cell bench ``bootstrap_switch_ron``). The gate-to-bulk voltage now reaches vin plus
vdd while the switch conducts; the oxide still sees only vdd, because the channel sits at vin.

1 Tohm hold resistors in the ac and noise benches
-------------------------------------------------
The kit's MOS models carry gate tunnelling, up to 0.4 nA out of each OTA input at fast. Through the planned 1 Tohm
that moves a summing node by volts, so the operating point described another circuit. The loop and noise benches
hold each node through a resistor in series with a source at its level in operation, and the resistors are
noiseless; their value and the anchors of the OTA inputs are in the next note.

Operating point of the whole stage
----------------------------------
Newton's method with gmin and source stepping does not converge on the whole stage with its clock held, so the loop
and noise benches use ngspice's transient fallback (``optran``): it powers the stage up with the clock held low, so
that channel a amplifies, and takes the state 3 us later as the operating point. Each bench prints the operating
point's output common mode, differential output and input common mode, and prints no figure when one is more than 5
mV off.

In the first full sign-off run that check held back the figures at three corners of four: the operating point had
the OTA outputs near 0.05 V and the tail above vdd. Printing every node showed vdd itself at 0 V. Two causes were
found. The benches set ``optran`` before ``reset``, which restores ngspice's defaults, so gmin and source stepping
ran first. And the transient method holds each time-dependent source at its value at t = 0, which for the supplies'
start-up ramps is 0 V (a three-line deck shows the same). An earlier note here had taken this state for a second
state of the held circuit with the clock held from the start.

The harness now has a parameter that starts the supplies at their full value, which the loop and noise benches set
before ``reset``, and they set ``optran`` after it. With the bench mirror of the note on the step-size collapse and
optran's own source ramp, the mirror's current source stayed far below 10 uA (its diode at 0.18 V against 0.39 V in
the transient), the OTA ran short of current and its output common mode sat 0.13 V high; without the ramp, the
abrupt power-up stopped at fast. The benches now use the behavioural sink, whose current follows the pin voltage,
and ramp the other sources over 100 ns, in steps of at most 5 ns in the noise bench. The operating point then had
the right output common mode, but 1 Mohm anchors let about 30 nA of leakage into each summing node lift the input
common mode by 28 mV, and 10 Mohm across Cf left 5 mV of differential output at slow. All holds are now 1 Mohm, and
the input common mode is anchored by a common-mode-only transconductance, which leaves the differential loop and its
noise alone.

The common-mode loop was measured by forcing the control node or the outputs through 1 F. With the forcing
capacitors switched in, the transient operating point method stopped with 'timestep too small' at the forcing
source, and no crossing was found. The bench now injects ac currents with no DC part, into the control node and into
both outputs, and takes each path as a ratio of node voltages with the loop closed. Letting the later analyses try
Newton and gmin stepping first was tried on the way and gave another state of the held circuit, with the OTA's dc
gain near -70 dB; every analysis uses the transient method. The edge gains were never printed, because ngspice does
not take an index inside ``$&``; the bench now copies the value first. The common-mode loop gain found this way has
a negative real part at 10 Hz (-5.1e5 at typical), although every transient shows the common mode settling, so the
forward path's sign as measured contradicts the circuit; the bench prints no common-mode margin until that is
understood, and the row stands in the pending list.

Four-input StrongARM kickback
-----------------------------
A plain four-input StrongARM drew channel charge from all four gates at each strobe. With taps decoupled by 0.5 pF
behind 2 kohm this shifted the +-312.5 mV thresholds by 23.5 mV at typical, and dummy devices that cancel the
charge left +8.3 mV at fast and -4.9 mV at slow_cold. A first cut therefore put a static four-input preamplifier in
front of a small latch, which met every target but added about 1.4 ns of delay and 10 uA a comparator.

The comparator is now a four-input StrongARM again, with a weak tail and no static current. Its kickback is
cancelled rather than removed: the ladder's tap capacitors are sized per tap (1.2, 1.7 and 2.0 pF from the ends
inward) so that the dip on the taps matches the dip on the inputs through their 50 ohm sources. The systematic
threshold error is then at most 2.5 mV at every corner (cell bench ``comparator_offset``), but it depends on that
source: with 0 ohm or 100 ohm inputs the +312.5 mV threshold moves by about 15 mV. The tap capacitors must be
sized again if the stage's input impedance changes.

Step-size collapse in the whole-stage transients
------------------------------------------------
With ngspice's default tolerances (reltol 1e-3), whole-stage transients stopped with "timestep too small" at clock
edges or during the supply ramp, at a different node each time (vrefp, vcm, ibias, d5) and at three corners of
four. Neither more Newton iterations per step (itl4), a larger gmin, an rshunt, pad capacitance at the reference
pins nor ideal ladder resistors removed it, and reltol 3e-4 or a looser truncation tolerance (trtol 20) still
failed at some corner. Gear integration with reltol 1e-4, as the kit's notes advise, completed the convert bench at
all four corners, at about three times the iterations of the default, but the ramp still stopped at 2.2 us at
typical. Looser absolute tolerances (abstol 10 pA or vntol 10 uV) or reltol 5e-5 took the ramp past that point,
while a larger gmin did not: once the step is tiny, the capacitors' C/dt terms swamp the default 1 pA current
tolerance. Every stage bench now uses gear, reltol 1e-4, abstol 10 pA and vntol 10 uV, which are far inside the
sub-millivolt accuracy that the residue needs.

Behavioural sources made this worse. The settle and gain_match benches first built the negative input as
2 vcm minus the positive one with a B-source, and stopped at 600 ns; with a second PWL source they run through.
A clock built from tanh edges, tried to avoid the pulse source's breakpoints, stopped at the very first edge.

Two bench-side causes were removed on the way. The references and vcm come straight from bench sources, since a
pin behind a few ohms and only device charge is a very stiff node. An ideal 10 uA bias sink drove the ibias pin far
negative while the supply ramped; the sink therefore has a compliance (10 uA times tanh of the pin voltage over
50 mV).

In the first full sign-off run the ramp bench, the longest transient, still stopped at a clock edge at slow
(5.6 us) and fast (6.4 us), with ngspice naming the ibias node. Several changes were tried on scratch copies of
the deck: a 1 pF capacitor from vdd to the stage's bias gates moved the stop at slow to 2.2 us; a plain current
source switched on after the supply ramp stopped at 4.8 us; an NMOS mirror on the bench (a bias generator's
output) stopped at 2.2 us, naming the mirror's own diode node, and abstol 100 pA moved that to about 5 us. With
1 pF on the mirror's gate line, reltol 5e-5 or a 1 ns largest step, the ramp ran through at slow. But the mirror,
fed from 10 V through 960 kohm, then stopped the ramp and gain_match benches at fast and the ramp at typical at
0.6 us, again naming its diode node. The step-size collapse was never traced to one cause: each change moved the
stops. Since ngspice gives the same result for the same deck, the benches went back to the circuit and bias sink
with which convert, settle, startup, gain_match and thresholds had run at every corner, and only the ramp bench
got a 1 ns largest step.

Residue load driven by the stage's phases
-----------------------------------------
The load copy first had its own clock generator, fed by a behavioural inverse of the bench clock. For a while it
took the stage's phases in antiphase instead, which removed 119 transistors from every stage bench but made the
stage's clock drivers charge the copy's switch gates as well, so the stage's power figure and its edges carried
the copy's load. With the bias pin mended (next note) the copy has its own clock generator again, on the copy's
supply, driven through 50 ohm by a linear controlled source that gives the supply less the bench clock. The copy's
bias cell also sank its 10 uA OTA current from the stage's vdd, which added about 12 uW to the stage's power; it
now sinks it from the copy's supply.

Step-size collapse traced to the bias sink
------------------------------------------
A seeded sequence of 24 samples with full-scale steps between the channels and overloads 20 % beyond full scale
(the ``sequence`` bench) stopped at typical at 2.2 us, on a clock edge, with 'timestep too small' at ``ibias``
and a step of 1.25e-20 s. It stopped at the same point with gear and with trapezoidal integration, both with a
10 ns largest step. Two scratch copies of the deck, cut at 2.6 us and otherwise unchanged (gear, 10 ns), ran past
that point: one with the behavioural sink replaced by a plain current source, one with 1 pF added at the pin.

The sink was 10 uA times tanh of the pin voltage over 50 mV. Its conductance is nearly zero at the pin's 0.5 V
but reaches 0.2 mS whenever a Newton iterate pulls the pin toward 0 V, and the pin carries only the gate
capacitance of three mirror devices (about 0.2 pF). The sink is now a plain current source that ramps to 10 uA
over the 100 ns after the supply ramp, with 1 pF of pin capacitance for the pad and the bench wiring, and the
load copy's sink is the same.

With that, every stage bench uses trapezoidal integration, KLU and a 1 ns largest step, set once in the harness.
On the sequence bench at typical the sampled residues stayed within 11 uV of a tight-tolerance run (trapezoidal,
reltol 1e-5, abstol 1 pA, vntol 1 uV) on every sample inside full scale, against 50 uV allowed, and the run took
795 s of CPU against 1561 s (scratch runs of the sequence deck before the sink was mended).

Holds that are open in the ac and noise benches
-----------------------------------------------
The 1 Mohm holds of the first cut lowered the noise gain below 1 MHz (6 times at 10 kHz), and with the common-mode
anchor they formed a second common-mode loop through the input pair. We first put a 1 MH inductor in series with
each hold, which is a short at DC and open from 10 kHz up. It did not hold anything: ngspice's transient operating
point method keeps the state at the end of its 3 us run, and in 3 us a 1 MH inductor carries no current. A scratch
deck with a capacitor held to 1 V through 1 Mohm and 1 MH gave 4.5 uV at the operating point. Each hold is now a
resistor with an AC value (``ac=1e15`` on the resistor line), which acts as a resistor in the operating point and
in transients and is open in ``.ac`` and ``.noise`` at every frequency. The common-mode anchor first became a pair
of such resistors from the OTA inputs to the input common mode of the transient.

Because the holds no longer reach the small-signal analyses, their DC value can be low. With 10 kohm across Cf and
1 kohm anchors, the held CMFB put the output common mode at 0.601 V against 0.6075 V in the transient at typical,
and the outputs at the swing edges ended 3.3 mV (typical) and 4.2 mV (slow) beyond their targets (loop bench of
commit 34d3b2f). Stiffer holds made the slow edges worse, 5.6 mV with 1 kohm and 100 ohm (commit cd42adb), and the
edge gain fell from 66.4 to 61.7 dB. Two causes were found. A resistor from each input to the anchor level also
closes the differential loop at DC, through a divider of 1/11 with the hold across Cf, so the input common mode is
now held by a current that only the operating point sees: the current through an AC-open resistor from the sensed
common mode to its level is fed back in halves into both inputs. With that alone the slow edges ended 7.3 mV off at
60.0 dB (commit e52fa6b). The larger cause was the CMFB hold: both sense caps were held at the same voltage, but
their bottom plates meet at cm_control, so at the swing edges the hold drove the 0.5 V between the outputs through
the sense and control switches and loaded the outputs. In operation the two caps share their refresh charge, and
each holds vcm less the control reference plus or minus half the differential output, which the hold now does. With
both changes the outputs at the swing edges end 1.2 mV (slow) and 1.6 mV (typical) from their targets, at 69.4 and
76.1 dB (loop bench of commit b81c8e3).

With every hold open in ``.ac``, the differential loop gain falls below about 1 kHz and has 85 degrees of phase at
10 Hz (34 dB at 10 Hz, 55 dB from 1 to 10 kHz, in a scratch copy of the loop bench at typical). Leakage conductance
at the summing nodes, the same leakage that the holds carry at DC, is in parallel with the capacitive divider
there. The loop bench therefore refers each loop's phase to the frequency where its gain peaks below the crossing
(3 kHz at typical, where the phase is within 0.01 degrees of zero, loop bench of commit b81c8e3) and not to the
lowest frequency.

Common-mode loop break at the OTA output pins
---------------------------------------------
The loop bench breaks the common-mode loop at the ota's output pins by Tian's double injection in common mode. At
typical (loop bench of commit 34d3b2f) this gave a loop gain of -0.038 at its largest (10 MHz, 140 degrees) and 164
degrees at 10 Hz, so the bench prints no common-mode margin. The ota cell senses its output common mode on its own
output pins, through the CMFB sense switches, so a break outside the cell leaves the CMFB loop closed inside the
cell. What the bench measures is only the loop through Cf, the summing nodes and the input pair's common mode, with
the CMFB closed.

Side by side with the first cut's method (ac current injections into cm_control and into both outputs, in a scratch
copy of the loop bench with the new holds), that method still gave a negative loop gain at 10 Hz (-523, at -168
degrees) and 66 dB at 1 kHz at 178 degrees, so the holds were not what made it negative. The loop through the input
pair is positive feedback, and with the CMFB open its gain appears to exceed one, which flips the sign of a return
ratio taken at cm_control. In a scratch netlist with the sense switches moved to separate pins (not committed), the
double injection at the output pins saw both loops: 96 dB at 500 Hz with 25 degrees of phase, and a crossing at 8.4
MHz with 240 degrees of unwrapped phase, which is 60 degrees of margin if read modulo one turn. The phase rises
through 180 degrees near 400 kHz with 38 dB of gain, and the Nyquist plot encircles -1 twice counterclockwise. The
circuit with the break open therefore has two poles in the right half-plane or at DC (the first stage's common mode
has no DC path of its own with the CMFB open), and the margin read at the crossing does not decide stability alone.

To break every common-mode path outside the cell, the ota needs separate sense pins that stage.spice joins to the
outputs, in the same way as the summing nodes are already joined to the OTA inputs.

Common-mode step response
-------------------------
A 5 uA current step into both outputs moved the output common mode by only 3.1 mV at its peak, 5 ns after the step
(first cm_step deck at typical), and the common mode came back to its old level within about 50 ns, because the
CMFB integrates. Overshoot over a final value means nothing for such a pulse, so the post takes the swing past the
old level over the peak, which for a damped second-order response is the same function of the damping. The step is
now 20 uA, which gives a peak of 12 mV. At slow (cm_step bench of commit 06db62d) the pulse was still 1.9 mV high
at the end of the amplify phase (14 mV peak), and the post prints no figure for a response that is still moving.

Level-finding transient without a largest step
----------------------------------------------
The loop and noise benches find the stage's levels in operation by a 1 us transient before their operating point.
It was written without a largest step, and with the harness's trapezoidal integration the noise bench of commit
cd42adb stopped at slow and 85 C with "timestep too small" at ibias, 600 ns in. That transient now takes the
harness's 1 ns largest step, as every other stage bench does.

Logic edges set the run time of the stage benches
-------------------------------------------------
A whole-stage transient took 290 to 300 time points after each clock edge, most of them while the logic switched:
the strobe chain, the capture gates and the six RC lines of ``clock_gen``, which all ramped on every edge, and the
decision latches of both ``mdac`` copies. We redrew that logic for fewer devices and fewer separate switching times.

``clock_gen`` now takes f1 and f2 from two taps of one RC line that carries both clock edges: f1 is high while both
taps are high, and f2 while both are low. A third tap hands ``capture`` from f1 to f2 through transmission gates.
The ck and ckb paths, f1e, f2e and the strobe are as before. In ``mdac`` each channel keeps its decision in a
transmission gate, which holds because q does not move from the decision until the next strobe, and one NAND, one
NOR and two inverters a bit drive the reference switch gates. ``d[5:0]`` is the NAND of the two channels' VREFP
gates on the p side, since the idle channel holds its own high. ``capture`` now rises 2.8 to 5.3 ns into the amplify
phase (cell bench ``clock_gen_timing``). The two non-overlaps are no longer equal: the one before channel a
amplifies is 2.35 ns at typical and 3.41 ns at slow_cold, against 2.60 ns and 3.73 ns in the old generator, while
the one before channel b is 2.64 ns and 3.70 ns, because the inverter after the second RC turns at different levels
on a rising and a falling ramp. Sizing that inverter for a mid-rail threshold is the next step.

The stage went from 1,257 to 1,069 transistors with its load copy (``clock_gen`` 92 to 72, ``mdac`` 345 to 261). On
a scratch copy of the convert deck cut to 1.5 us, run at typical on one thread of a shared machine side by side with
the old circuit, the CPU time fell from 284 s to 203 s, the Newton iterations from 19,958 to 17,158 and the time
points from 4,164 to 3,868. The full convert bench took 676 s at typical and 724 s at slow_cold for commit a8dcf4c,
against 953 s and 1,036 s for commit 43214e8 (not run side by side), with the same codes, residues within 0.48 mV
and 0.54 mV and the sampling skew within 2.2 ps.

Two tries failed on the way. A strobe made from a NAND of ``f1e_b`` and ``f2e_b`` and one inverter, to save a stage,
rose 20 ps before ``f1e`` fell at typical, because its extra load also slowed ``f1e``. The comparators would then
draw their kickback charge while the top plates still conducted. The second try ended the strobe with the late tap,
0.35 ns before the new channel's connect switches close, so that the comparators would reset while the phases turn.
That saved about 20 time points an edge, but the residue load's comparators then reset while the OTA was between
channels and out of its loop, and their kickback on the OTA outputs carried into the next channel. In the sequence
bench the in-range sample after a -600 mV overload moved from -1.39 mV to -1.80 mV, and the bench's error from 1.47
mV to 1.78 mV against 1.5 mV. A longer non-overlap did not help (-1.86 mV with 14 kohm, -1.80 mV with 15 kohm),
while the same circuit with the strobe ending at f1e or f2e rising gave -1.35 mV. The strobe therefore still ends
after the connect switches have closed. With it, the sequence bench gives 1.52 mV against 1.47 mV for the first cut,
both set by the samples that follow the overloads, whose recovery is an open item. Note that the next stage's
comparators load the residue in the same way, so any change of the strobe's end must be checked with the overload
cases.

Common-mode margin of a loop with two integrators
--------------------------------------------------
With the CMFB's sense switches on pins of their own (``sensep``, ``sensen``), which the stage joins to the outputs
and the loop bench leaves on the arrays' side of the break, the double injection at the OTA output pins sees every
common-mode path. At typical the loop gain peaks at 500 Hz (96 dB, 25 degrees), passes the negative real axis near
400 kHz with about 39 dB of gain, because the CMFB's integrator and the first stage's common mode are two
integrators, and crosses 0 dB at 8.1 MHz, 59 degrees from -1 once whole turns are removed (loop bench, scratch run
of commit 26f1358 at typical). The bench therefore prints the margin modulo one turn and, as
``cm_low_gain_margin_db``, the gain at that lower passing of the negative real axis: the first cut's CMFB is
conditionally stable and becomes unstable if its loop gain drops by that much, as in an overload. The common-mode
current step cross-checks the figure: 3.8 % of overshoot, which a second-order loop has at 66 degrees (cm_step bench
with the step after seven cycles, scratch run of commit 26f1358 at typical). The first step came after four cycles,
when the common mode still drifted 4.9 mV a period from start-up, and the post refused it.

At fast, the loop bench's transient operating point stopped with 'timestep too small' at ``ibias`` after the
load copy got its own clock generator. Steps of at most 5 ns, as in the noise bench, took it through in a scratch
copy of the deck.

Operating points at fast taken before the common mode had settled
------------------------------------------------------------------
In the sign-off run in CI of commit 35d5282 the noise bench printed no figure at fast and 85 C, and the loop bench
printed no common-mode margin at fast. The level-finding transient of both benches ended after 1 us, in channel a's
fourth amplify phase, when the output common mode at fast was still 34 mV (loop, -20 C) and 93 mV (noise, 85 C)
above its final level, because the bias now turns on after the supply ramp and the first cut's CMFB settles slowly.
The noise bench's operating-point check then refused the held circuit. The transient now runs 2 us and takes the
levels in the ninth amplify phase. In the same loop run at fast the common-mode loop gain had 63 degrees of phase at
its peak (631 Hz), where the gate leakage is largest, against a check that asked for 45 degrees at most. Since the
loop has two integrators, only the sign of its gain at the peak is checked now. In the sign-off run in CI of commit
2311264 the common-mode margin was 51.9 degrees at fast, 58.8 at typical, 60.1 at slow_cold and 64.3 at slow, with
38 to 42 dB of gain margin below the crossing, and the noise at fast and 85 C was 183.2 uV.

Drawing the core in Magic
-------------------------
``layout/core.tcl`` draws the core with the kit's generators and straight wires. The 60 capacitor units sit in four
rows of fifteen inside a ring of 42 dummies, and each row holds one side of one channel, from the top: channel a's
p side, channel b's p side, channel b's n side and channel a's n side. In every row the six segments and the three
feedback units are placed symmetrically about the middle column, so a gradient along the rows leaves each side's
ratios alone, and a gradient across them scales a side's sampling and feedback units alike. Every unit reaches the
TopMetal1 bus above its row, and a vss line runs above each bus. Channel a's buses run to trunks on the left and
channel b's to trunks on the right. The bottom plates drop through a short Metal5 tab and a Metal3 jog to a Metal4
line of their own, which runs down a column gap to a Metal3 line for each net under the array. Metal5 at vss covers
every column gap and every channel between rows, so no top plate sees another row's bottom-plate lines. The segment
switches hang from the supply rails under the array. Channel a's top-plate and feedback switches sit at the left
end and channel b's at the right, in the same order outwards.

Under the switches are the OTA's devices at the second-cut sizes. First come the switched-capacitor CMFB's
transmission gates, laid out like the segment switches, with the twelve CMFB capacitor units sitting over the
Metal4 rails of their plates. Then the input pair, the load cascodes and the load mirrors, each device split in two
halves and placed p n n p, so that both sides share one centroid. Below them, the tail, the output current sources
and their CMFB control devices hang from vdd, and the output cascodes and drivers from vss, the p side on the left
and the n side on the right, with each half's zero resistor and Miller capacitor beside it. The bias network and
the CMFB reference replica follow, and at the bottom the cascode bias resistor and the common-mode sense resistors
as chains of straight segments, with the sense capacitors. Nets that two blocks share meet on Metal2 lanes beside
the rows. The two reset switches (``xresetfirst``, ``xresetout``) are not drawn yet. Until they are, ``make lvs``
compares the layout with ``mdac_array`` plus the drawn OTA devices listed in ``tests/cases/ota_drawn.spice``.

The extraction of commit bfcfa5c (``signoff extract signoff/core.toml core``) gives these wiring capacitances,
each the sum of the net's extracted coupling and ground capacitance. The top-plate figure is about three times the
45 fF that the schematic estimates for the top-plate wiring, and the first-stage outputs carry three to four times
the 30 fF estimated, with 16 fF more on the p side, whose lane runs to more blocks.

========================= ========= ========= ========= =========
Net                       ap        an        bp        bn
========================= ========= ========= ========= =========
top plate (fF)            144.7     148.2     148.0     149.6
feedback plate (fF)       126.9     135.1     126.3     128.9
========================= ========= ========= ========= =========

========================= ========= =========
Net                       p         n
========================= ========= =========
summing node (fF)         47.6      41.9
array output (fF)         63.4      62.5
OTA input (fF)            27.3      24.7
first-stage output (fF)   120.2     103.9
OTA output (fF)           99.7      96.6
========================= ========= =========

Each channel's top plate still couples to the other channel's on the same side, 23.7 fF between ``top_ap`` and
``top_bp`` and 23.2 fF between ``top_an`` and ``top_bn``, mostly where a bus passes the other channel's units in its
own row, and not at all across sides. A channel's top plate floats from its sampling instant to the end of its
amplify phase, while the other channel's top plate moves from its summing-node level to VCMI. The
residue-dependent part of that move is about the residue over the OTA's gain (0.12 mV), a few microvolts through
24 fF into about 1.9 pF. The common-mode step of about 50 mV between the two levels couples 0.5 fF apart on the two
sides, 0.07 mV at the residue. These are hand estimates from the extracted capacitances, not a simulation.

The failures met on the way follow.

Devices were placed 0.18 um (NMOS) and 0.46 um (PMOS) off, and every drain riser missed its strip, which left the
switches' terminals open in the extraction. Magic's ``getcell`` puts the lower-left corner of a generated cell's
boundary layer at the box, not that of the cell's outline, and the boundary lies inside the guard ring's implant and
the PMOS n-well. The script now adds that inset when it places a device.

Gate contacts on the lower side only (``topc 0``) left the guard ring's implant too close to the gate ends. The
kit's deck gave pSD.i and pSD.j on every finger, so the generator keeps both gate contacts. The drain risers hop
over the upper contacts in Metal3. Each upper contact is then a Metal2 island of 0.058 um², under the 0.144 um²
minimum (M2.d), so the script grows each one upwards.

At 0.13 um length the generator's gate contacts of neighbouring fingers are 0.08 um apart in Metal1 (M1.b). Its
``conn_gates`` option joins them but leaves the joined bar 0.185 um from the guard ring, under the 0.22 um that a
long parallel run needs (M1.e). The connect switches (``MC*``, 16 um at 0.13 um) are therefore drawn as four single
fingers in parallel, which LVS merges.

Vias drawn 0.28 um square left 0.045 um of metal around the 0.19 um cut, under the 0.05 um end enclosure (V2.c1,
V3.c1, M2.c1, M3.c1). Every via is now 0.3 um square. The stacked via that ties the switch rows' vss rail to the
dummy ring had too little Metal4 (M4.d) and got a larger landing.

With the terminals still open, the extraction that ``signoff run`` makes of the flattened GDS ran over 12 minutes
before it was stopped, while a short on the feedback PMOS (drain, gate and source on one net) had merged large
nets. A hierarchical extraction in Magic of the same GDS took seconds and showed the shorts. Once the wiring was
right, ``signoff run signoff/core.toml --only drc,lvs`` took about 16 s.

In the OTA rows, risers from one row and descents from the next land on the same Metal4 rail, and where they met
within 0.2 um their cuts broke the via spacing (V3.b). Risers now land on the lower half of a 1.2 um rail and
descents on the upper half. The rails were first ordered so that the n side's descents crossed the p side's rail
where the p side's risers land; the rail of the side whose devices sit outside now lies above the other. At 0.5 um
length and longer, the generator brings the drain and source strips down beside the lower gate contacts, 0.105 um
above them, so the strap that joins those contacts runs along their lower edge, and the gate stub of a device with
several fingers starts at the strap (M2.b). The Metal2 drops that tie the rows' rails together were first placed from
the span of the rails, which ends at the device centres, and one ran through the first input device and shorted
``ota_inp`` to vss. They are now placed from the rows' outer edges.

At 3 um length the generator's gate contacts run 0.185 um from the guard ring over more than 1 um, under the
0.22 um that M1.e asks for there, and no option of the generator moves them. The output sources are therefore
drawn without a ring, with an n-well tap of their own along the top. The kit's Magic type ``ntap`` is the isolated
tap over a buried layer, and the first try with it gave nBuLay (NBL.b) and contacts without enough Activ around
them (Cnt.c). The tap is now the plain n-well contact (``nsd``, ``nsc``).

The zero resistors came out of LVS as no device, because Magic writes rppd without EXTBlock (111/0).
``layout/extblock.py`` adds EXTBlock over each rppd body after Magic has written the GDS, as part of ``make
layout``. The TopMetal1 bar from a zero resistor to its Miller capacitor first ended at the centre of the TopVia1
landing and left a notch under the 1.64 um width (TM1.a). It now covers the landing.

The first array had the two channels' buses side by side in each channel between rows, and its extraction (commit
683841c) showed 22.0 fF between ``top_an`` and ``top_bp`` against 11.0 fF between ``top_ap`` and ``top_bn``. With
the common-mode step above, that left about 0.6 fC of differential charge on each channel with opposite signs, an
offset difference between the channels of about 0.8 mV input-referred, which the ramp and convert benches would not
remove. A vss line down the middle of every channel, tied to the dummy ring's Metal5 at both ends, removed the cross
terms at 3.5 um more row pitch.

An rhigh resistor needs nSD as well as EXTBlock, and nSD drawn only over the body left the poly heads without
the 0.18 um enclosure (Rhi.c); ``layout/extblock.py`` now puts nSD over the whole poly of each rhigh segment. Once,
the script stopped on an error, Magic still exited 0, and ``make layout`` went on with the previous GDS, so the
target now removes the GDS before Magic runs. The Metal2 drop that ties the OTA's vss rails to the switch rows'
passed 0.1 um from a segment switch once the CMFB had moved it left (M2.b); it now takes the corridor between two
segment slots.

Arrays apart from their logic
-----------------------------
The first cut's ``mdac`` is now two cells. ``mdac_array`` holds both channels' capacitors (per side 12 sampling and
3 feedback units of ``cap_cmim``) and every switch that touches them: the reference switches of each segment, the
top-plate, feedback-reset, connect and feedback switches, the summing-node short (``eq``) and the wire loads of
the summing nodes, plates and outputs. ``mdac_control`` holds the two 6-bit decision latches and the drivers of
the reference switch gates. The other switch gates take the clock generator's phases directly, as before. The
``core`` cell places ``ota`` and ``mdac_array`` side by side without joining them, since the drawn core must leave
the loop benches a place to break both loops:

.. list-table::
   :header-rows: 1

   * - Core pin
     - Inside the core
     - Joined in ``stage.spice`` to
   * - ``ota_inp``, ``ota_inn``
     - OTA inputs
     - ``sum_n``, ``sum_p`` (the p side's summing node feeds the inverting input)
   * - ``ota_outp``, ``ota_outn``
     - OTA outputs
     - ``outp``, ``outn``
   * - ``sensep``, ``sensen``
     - the CMFB's sense switches
     - ``outp``, ``outn``
   * - ``sum_p``, ``sum_n``
     - the arrays' summing nodes
     - their own nets
   * - ``res_p``, ``res_n``
     - the arrays' feedback switches
     - ``outp``, ``outn``

The OTA instance uses the pins ``vdd``, ``vss``, ``inp``, ``inn``, ``outp``, ``outn``, ``sensep``, ``sensen``,
``vcm``, ``ibias`` (the core's ``iota``), ``f1``, ``f1b``, ``f2`` and ``f2b``. A pin that the OTA gains (the reset
phases, for example) needs a label at the instance in ``core.sch``, a core pin and a net in ``stage.spice`` and
``amplify.spice``. The residue load is ``front_end`` with its own ``mdac_array`` and no OTA (``residue_load`` in
``front_end.spice``).

The six NAND gates of a channel that drive its VREFP gates all take the same phase on their series NMOS, and the
six NOR gates that drive its VREFN gates the same complement on their series PMOS. Each channel now has one 6 um
NMOS and one 6 um PMOS for these, shared by its six bits, in place of twelve 1 um devices. All six bits switch on
the same phase edge, so each path still sees 1 um of drive when all six switch, and no edge moves to another
time. ``mdac_control`` has 172 transistors and ``mdac_array`` 69, 241 a copy against 261, and the stage has 1,029
with its load copy against 1,069.

The array is scaled for the noise budget. Channel lengths are kept, so every switch keeps the headroom it had:

.. list-table::
   :header-rows: 1

   * - Device
     - First cut
     - Now
   * - unit capacitor
     - 7.5 x 7.5 um
     - 9.2 x 9.2 um (1.5 times the area)
   * - reference switches (PMOS to VREFP, NMOS to VREFN, L 0.3 um)
     - 3 um, 2 um
     - 4.5 um, 3 um
   * - top-plate and feedback-reset switches
     - 2 um, 1 um
     - 3 um, 1.5 um
   * - connect switches (to the OTA inputs)
     - 4 um
     - 16 um
   * - feedback transmission gates (L 0.3 um)
     - 16 um
     - 24 um
   * - summing-node short
     - 2 um
     - 3 um
   * - wire loads (top plate, feedback plate, bottom plate, summing node, output)
     - 30, 10, 5, 10, 30 fF
     - 45, 15, 7.5, 15, 45 fF

The wire loads grow with the array's area rather than its side, which is the pessimistic choice for the noise and
the feedback factor until the core is extracted.

With 1 mV across each scaled switch at its node's level, the on-resistances are (scratch operating-point deck of
the devices alone):

.. list-table::
   :header-rows: 1

   * - Switch
     - Node
     - Typical
     - slow_cold (1.08 V)
   * - connect, 16 um NMOS
     - 0.25 V
     - 56 ohm
     - 89 ohm
   * - feedback transmission gate, 24 um each
     - 0.35, 0.6, 0.85 V
     - 66, 142, 461 ohm
     - 87, 536, 585 ohm
   * - reference, 4.5 um PMOS
     - VREFP
     - 2.4 kohm
     - 2.5 kohm
   * - reference, 3 um NMOS
     - VREFN
     - 0.74 kohm
     - 1.3 kohm
   * - top plate, 3 um NMOS
     - 0.2 V
     - 0.31 kohm
     - 0.49 kohm

The reference switches charge their 258 fF segment with a time constant under 0.7 ns at slow_cold, against 95 ns
of amplify phase.

Core netlist carried its children
---------------------------------
xschem writes the subcircuit of every symbol that a schematic places, so the first ``core`` netlist also defined
``ota`` and ``mdac_array``, which are listed cells of their own. A symbol that xschem cannot find is netlisted as a
comment ("IS MISSING") and the run still exits 0, which is what happened before the project's own symbols were on
xschem's path. The Makefile now puts ``xschem/`` on that path, keeps only each cell's own subcircuit, and fails on
a missing symbol.

Capacitor array mismatch bench
------------------------------
The bench ``mismatch_array`` runs ``mdac_array`` alone with the kit's mismatch, around an ideal amplifier on each
side and ideal phases, and takes each channel's gain from two inputs 200 mV apart in one code and each segment's
step from the residues at the centres of neighbouring codes. The first version held the summing nodes at vcmi,
which puts the outputs near 0.2 V, and started from an operating point with every switch off. Channel b's first
amplify phase then drove an output to -0.8 V, where the NMOS of a feedback transmission gate conducts with its gate
at 0 V, and the reset of channel a's feedback plate was spoiled: the first sample of each channel came out 0.36 to
0.41 V off. The summing nodes are now held at 0.275 V, which puts the outputs near vcm after Cf was reset at vcmi,
the plates start at their reset level, and each channel's first sample only warms the loop up.

Step-size collapse after the array's scaling
--------------------------------------------
With the scaled arrays and the shared driver devices, the convert bench stopped at typical with 'timestep too
small' at ``ibias``, 1.607 us in, 7 ns after a rising clock edge, while the ramp bench at slow_cold ran through. A
copy of the deck that saved the bias, summing and output nodes stopped at the same point and showed nothing moving
at ``ibias`` (0.6078 V) or anywhere near an edge. With ``xmu=0.45``, which damps the trapezoidal rule slightly, the
same deck ran through, and the residues up to 1.6 us moved by at most 0.11 mV at the output (25 uV at the input)
once the start-up had settled (scratch copies of the convert deck at typical). Every stage bench now takes this
option from the harness.

The wider connect and feedback switches add about 130 fF to f1 and f2 and 75 fF to f1b and f2b. In the clock
generator's cell bench with these loads, f1 and f2 rise 0.1 to 0.24 ns later, the summing-node short now opens 0.33
ns before the connect switches close at fast (0.23 ns with the first cut's loads, 0.3 ns planned), 0.50 ns at
typical and 0.79 ns at slow_cold, the sampling instants move by 7 to 15 ps, and the skew between the channels stays
within 1.5 ps of its old value (scratch runs of ``clock_gen_timing`` with both sets of loads).

The OTA's reset started too late at slow_cold
---------------------------------------------
The second cut shorts the OTA's first-stage outputs and its outputs in the non-overlap, each through a
``bootstrap_switch`` cell whose six boosted devices in parallel give about 140 ohm at slow_cold. We first took the
reset phase as the NOR of f1 and f2, so that it ran from f1 falling to f2 rising. The settle bench then gave 0.137 mV
of memory at fast (1.35 mV in the first cut), but 0.257 mV at slow_cold, where the first cut had 0.26 mV, and
0.206 mV of overload error there (settle bench, scratch runs on the first-cut arrays).

A probe of the non-overlap at slow_cold (scratch copy of the settle deck) showed the cause. The reset rose 0.24 ns
after f1, and the boosted gates were fully up another 0.8 ns later. When eq opened, 0.9 ns before f2 rose, the
outputs still differed by +-2 mV, the first-stage outputs by +-1.4 mV and the OTA inputs by +-0.19 mV, each with the
sign of the old residue. The three nodes decayed together with a time constant near 0.6 ns, which is the OTA inputs
equalising through eq, now that the input pair is 1.5 times wider. The charge left on the floating OTA inputs and
the input pair's gate-drain overlap then carried the old residue into the new channel.

The reset now runs from the sampling instant (f1e or f2e falling) until f1e or f2e rises again. That gives it about
2 ns more at slow_cold, and it still ends after the new channel's connect switches have closed: 0.29 ns (fast) to
0.80 ns (slow_cold) after f1 or f2 has risen, with both half periods within 35 ps of each other (``clock_gen_timing``,
scratch runs). The memory at slow_cold fell to 0.020 mV and the overload error to 0.009 mV (settle bench, scratch
run). Note that the reset rises 0.08 ns (fast) to 0.24 ns (slow_cold) after the sampling instant, which is also the
next stage's, and the boosted gates need a further 0.2 ns or more before the switches conduct. Any change of the
early phases has to keep the reset behind the next stage's sampling instant.

The same change fixed the summing-node short at fast. eq opened only 0.23 ns before the connect switches closed
there, against 0.3 ns planned. Its pull-down is now 1.5 um wide and the pull-downs that start f1 and f2 are 1.5 um
instead of 2 um, so eq opens 0.37 ns (fast) to 0.91 ns (slow_cold) before f1 or f2 rises (``clock_gen_timing``,
scratch runs). The skew between the channels' sampling instants moved by at most 1.3 ps.

Common-mode offset of a CMFB without an integrator
--------------------------------------------------
The second cut's CMFB drives the gates of part of each output source (``Mcontrol``), and the first stage's common
mode is set by its own loads (``Mloadcm``, whose gates sit at the midpoint of two 400 kohm resistors across the
first-stage outputs). Such a loop has no integrator: the sense caps hold vcm less ``cm_reference``, so the output
common mode ends exactly as far from vcm as the control gate must sit from ``cm_reference`` to balance the drive
current. ``cm_reference`` therefore comes from a 1/16 replica of one output branch, whose drive device sits at the
first stage's common mode.

The replica's fixed source sees vdd less ``cm_reference`` across it, while the real ones see vdd less vcm, which
differ by up to 0.27 V at fast. With the fixed sources at L = 1.5 um carrying two thirds of the current, a 5 %
change of the replica's width moved the output common mode by 12 mV, and the corners spread from -15.5 to -0.7 mV
(operating points of the OTA alone in the amplify network, scratch runs). The fixed sources are now L = 3 um, whose
output resistance depends less on Vds, and the replica is sized for the middle of the corners: the offsets are
+0.9 mV at typical, -3.9 mV at slow, -4.4 mV at slow_cold and +4.6 mV at fast (same deck).

The loop bench refused its held circuit at fast, 5.5 mV from vcm, although the transient of the same circuit sat
at 6.5 mV (loop bench at fast, scratch run). It now checks the held output common mode against that transient, as
it already did for the input common mode, and ``ota_loop`` holds its swing edges to the common mode of its own
mid-swing point.

Slow common-mode recovery after an overload
-------------------------------------------
The first sizing of the control devices (L = 1 um, 100 uA, about 1.9 pF of gate on ``cm_control``) against two-unit
sense caps gave the common-mode loop a gain of only 3 (loop bench at typical, scratch run), and each swap of the
capacitor sets kept 82 % of the control gate's charge from the phase before. After the overload sample the output
common mode was still 21.9 mV (fast) and 34.6 mV (slow_cold) from vcm at the next read (settle bench, scratch runs).
The control devices are now 32 um by 0.6 um for about 65 uA, with three-unit sense caps, so that the sense caps
hold most of the charge on ``cm_control``. The error at that read fell to 9.1 mV at fast and 0.9 mV at slow_cold with
the first reset timing (scratch runs).

With the reset moved to the sampling instant the error at fast rose again to 31 mV, and the common mode at every
read sat 14 to 16 mV high, although the held operating point was only 5.5 mV off (settle and loop benches at fast,
scratch runs). The error grew with the residue: 9.6 mV after a zero residue, 15.6 mV after a full-scale one. The
sense switches carried it. While the outputs swing, the channel charge of each 2 um transmission gate moves with
its output, and because the plate between switch and sense cap floats, part of that charge stays on the cap. The
sense switches are now 1 um (24 kohm at slow_cold, against 0.26 pF), and a larger coupling cap on the first
stage's common-mode divider (0.15 pF instead of 37 fF) makes ``first_cm`` follow its common mode without the
200 kohm RC. The error at the read after the overload is 2.2 mV at fast, and the other reads sit 5.6 to 10.8 mV
high there (settle bench at fast, scratch run).

The OTA cell holds two bootstrap_switch cells
---------------------------------------------
xschem found no symbol for the ``bootstrap_switch`` instances in ``ota.sch``, because the kit's xschemrc searches
only the kit's libraries. The Makefile now sets ``XSCHEM_USER_LIBRARY_PATH`` to ``xschem/``. xschem then writes the
``bootstrap_switch`` subcircuit into ``ota.spice`` as well, and ngspice keeps the first of the two identical
definitions with a warning ("redefinition of .subckt, ignored").

The cell bench ``ota_startup`` took the largest common-mode error in a 200 ns window. With the reset, that window
holds the kick of the boosted switches' bottom plates as they connect to the outputs (42 mV at typical), which the
CMFB removes within the phase. The bench now reads the error at the end of an amplify phase, as the next stage does.

Mismatch of the arrays
----------------------
The kit draws each ``cap_cmim`` with a relative sigma of 1 % over the square root of its area in um^2, 0.11 % for
the 9.2 um unit. Over 20 seeds at typical the worst input-referred segment-step error was 0.162 mV against the
0.3 mV that the reconstruction budget gives capacitor ratio and segment error, and the two channels' gains differed
by up to 0.125 % (``mismatch_array`` bench, 20 samples, scratch run of this commit's netlists). Each channel's gain
spread by 0.049 % (one sigma), close to the 0.05 % that the units' sigma gives for 12 sampling over 3 feedback
units on two sides. A gain difference moves the two channels' reconstructions apart by the difference times the
distance from the code centre, 125 mV at most, so the row ``array_gain_mismatch`` allows 0.24 %, at which that
alone would take the whole 0.3 mV share. Note that the specification's stretch row for gain matching (0.06 % on
the extracted core) lies below what this unit size gives: about 0.07 % sigma for the difference, so more than a
third of all parts would miss it without trimming or larger units.

Whole stage after the split
---------------------------
The split and the scaling leave the stage's function as it was. Figures of the first cut are from the sign-off run
in CI of commit 2311264 (the README's table), the others from scratch runs of commit bea8cd9, one bench at a time:

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Figure
     - First cut
     - Split and scaled
   * - convert, typical
     - fit error, power, capture mismatches, sampling skew
     - 0.240 mV, 0.551 mW, 0, -8.07 ps
     - 0.184 mV, 0.556 mW, 0, -7.88 ps
   * - ramp, slow_cold
     - reconstruction error
     - 0.339 mV
     - 0.337 mV (0.337 mV without xmu)
   * - settle, fast
     - residue change with the amplify phase doubled
     - 0.0052 mV
     - 0.0156 mV
   * - settle, fast
     - memory, overload error
     - 1.350 mV, 3.452 mV
     - 0.837 mV, 1.883 mV

The residue settles a little less completely, since the OTA is not scaled yet and now drives 1.5 times the
feedback and load capacitance. The run times stayed where they were (convert 823 s at typical, ramp 1519 s and
1572 s at slow_cold, settle 633 s at fast, on a shared machine): 40 transistors fewer in 1,069 is not a lever of its
own.

Noise bench past its time limit
-------------------------------
The noise bench at fast and 85 C did not finish within its 60 minutes after the split (scratch run of commit
bea8cd9), where the first cut's took about 6 minutes in CI. The run printed nothing past its first operating point,
so it is not known whether the level-finding transient, the transient operating point or the small-signal analyses
took the time. A copy without ``xmu`` had not finished its 2 us level-finding transient after 9 CPU minutes, on a
machine that ran about ten simulations at once. This is open; the loop bench shares the amplify configuration and
its operating-point method, so it must be timed as well.

Figures of the second cut's OTA in its cell benches
---------------------------------------------------
The OTA's currents and Miller caps are 1.5 times the first cut's (tail 150 uA, about 160 uA in each output branch,
0.75 pF Miller caps), and its cell benches now carry the scaled arrays: 9.2 um units (Cs about 1.55 pF, Cf about
0.39 pF) and 1.5 times the next-stage load. A 1.0 V differential step settles to 0.5 mV in 23 to 28 ns at every
corner (``ota_settle``), and the common mode ends 6.0 to 12.6 mV from vcm at the end of an amplify phase after a
supply ramp (``ota_startup``). The table comes from ``ota_loop`` (scratch runs of this netlist).

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Slow_cold
     - Fast
   * - phase margin (deg)
     - 66.3
     - 66.4
     - 66.9
     - 65.9
   * - loop crossing (MHz)
     - 39.9
     - 32.0
     - 41.4
     - 49.2
   * - DC gain at mid-swing (dB)
     - 76.5
     - 73.5
     - 77.4
     - 78.7
   * - DC gain, outputs 0.25 V from the common mode (dB)
     - 75.0
     - 69.0
     - 74.3
     - 77.7
   * - common-mode crossing (MHz)
     - 6.3
     - 5.2
     - 5.2
     - 7.6
   * - OTA power with its bias (mW)
     - 0.56
     - 0.50
     - 0.47
     - 0.63
   * - voltage across the tail source (V)
     - 0.55
     - 0.42
     - 0.35
     - 0.68

The reset adds two ``bootstrap_switch`` cells, so the OTA holds 107 transistors against 59, and clock_gen 78 against
72. The stage with its load copy has about 1,130 transistors. The whole stage draws 0.709 mW at typical, against
0.551 mW for the first cut (convert bench at typical, scratch run). The settle bench took 650 to 730 s of analysis
time at fast and slow_cold on a shared machine (scratch runs), against 583 s at slow for the first cut in CI.

Common-mode error at slow, and a step-size collapse
---------------------------------------------------
At slow the output common mode sits 5.6 to 9.5 mV below vcm at every read of the settle bench, and 12.8 mV below it
at the read after the overload sample, against 10 mV (settle bench at slow, scratch run). The OTA alone is 3.9 mV
low there, and the switched stage adds the rest. Shifting the replica by a 1.4 % narrower fixed source (17.35 um
against 17.6 um) would have moved every corner up by about 3 mV, but the settle bench at fast then stopped with
'timestep too small' at ``ibias`` at 2.9 us (scratch run), the step-size collapse of the earlier note on the bias
sink. The width stays at 17.6 um, and the error at slow is open. A larger share of current in the control devices
or an integrating path in the CMFB would reduce every such offset.

Reset switches in the core
--------------------------
Each reset switch is a ``bootstrap_switch`` drawn whole under the resistor chains. Its NMOS row holds the buffer,
the reset, start, hold, clamp and track devices and the six pass devices (one finger of 2.2 um each, which LVS
merges into the one device that the six parallel schematic devices make). The PMOS row hangs over the track and
pass devices, whose drains and sources all go down, so the PMOS drains that drop to the shared Metal4 lines never
meet a riser of the NMOS row. The three boosted PMOS sit in their own n-well, tied to ``boost_top`` by the rail
that their guard rings hang from, 2 um from the buffer PMOS's well at vdd. The 20 um boost capacitor and the 4 um
kick capacitor are placed to the right of the rows, over lines only, with their plates reaching the lines in Metal2.
``first_outp`` and ``outp`` reach the switches on lanes left of the OTA, and ``first_outn`` and ``outn`` on lanes
right of it.

The first try with the kit's generator gave DRC errors on the two smallest devices (``Mhold``, 0.3 um wide, and
``Mrelease``, 0.5 um). Below about 0.6 um width the generator puts the gate contacts 0.16 um from the drain and
source metal (M1.b, and M2.b between the Metal2 islands), and the drain and source metal of the 0.3 um device is an
island of 0.063 um², under the 0.09 um² of M1.d. The generator takes ``gate_to_polycont`` as a parameter, so
these two devices get 0.45 um in place of 0.22 um, which moves their gate contacts 0.23 um outwards, and the
script grows their drain and source islands in Metal1 and Metal2 away from the gate contacts.

The reset switches' lines add wiring to the nets that they reset. In the extraction of commit aa5df3f, the
first-stage outputs carry 168.4 fF (p) and 149.1 fF (n), against 120.2 fF and 103.9 fF before the switches, and the
OTA outputs 150.9 fF and 143.8 fF, against 99.7 fF and 96.6 fF. Most of it is the long Metal2 lanes and Metal4
lines from the OTA's rows down to the switches, which a later floorplan could shorten by placing each switch beside
the lines it resets. The array's nets are unchanged.

Taking the OTA's later sizes (1 um sense switches) gave an LVS failure with the sense switches' gates and drains
shorted to vss. The kit's generator names each MOS cell by a short hash of its parameters, the 1 x 0.3 um NMOS and
the 2 x 5 x 0.3 um common-mode load got the same name, and the second cell replaced the first, so the sense
switches were drawn as two-finger devices. The script now renames every generated MOS cell after its size.

Finger widths of the replica-matched devices
--------------------------------------------
The first settle run on the extracted core failed badly at typical: the residue change 3.61 mV against 0.5 mV,
channel memory 4.96 mV, overload recovery 1.29 mV and the output common mode 121 mV off after the overload,
where the schematic gave 0.017, 0.014, 0.006 and 15.3 mV (settle bench, scratch runs of commit 84e45d6 and of its
base with the schematic core). The core's OTA loop bench showed the cause at its operating point: the output common
mode sat at 0.515 V in place of 0.601 V. LVS compares each device's total width only, and several OTA devices were
drawn with wider fingers than the schematic's ``ng`` gives, while the CMFB's reference replica has the schematic's
finger widths. The model's narrow-width effects then break the replica's current ratios. Setting ``ng`` in the
schematic netlist to the drawn finger counts reproduced 0.515 V exactly. One kind at a time, the drivers (8 um
fingers against 4 um) moved the output common mode by -63 mV, the output sources (17.5 um against 5 um) by -12 mV,
the output cascodes (10 um against 5 um) by -6 mV and the control devices (4 um against 2 um) by -3 mV. The
drivers, output cascodes and control devices are now drawn with the schematic's finger widths. The output sources
would need 56 fingers of 3.38 um pitch, which doubles the core's width, so they keep 17.5 um fingers for now and
carry about 12 mV of the common-mode error at typical. Matching the replica's finger width to the drawn sources (or
drawing the sources in two rows) is left open. A check that compares finger widths as well as total widths would
have caught this before any simulation.

The stage on the extracted core
-------------------------------
With the core listed with its layout in ``signoff/mdac.toml``, every bench that instantiates the stage simulates
the core as Magic extracts it (capacitance only), without the schematics' estimated wire loads. ``mdac_array`` stays a
schematic cell for the residue load copy, and ``ota`` for the benches of the OTA alone. The settle bench at typical
gives these figures, against the same circuit with the schematic core (scratch runs of commit aa5df3f and of its
base with the same OTA schematic):

=============================== ============ ============ =========
Figure                          schematic    extracted    limit
=============================== ============ ============ =========
residue_delta_mv                0.0052       3.58         0.5
memory_mv                       0.0136       5.02         0.1
overload_error_mv               0.0087       0.955        0.1
cm_error_after_overload_mv      8.35         28.4
analysis time (s)               688          937
=============================== ============ ============ =========

With the common-mode error of the previous section removed, the residues still differ. At zero input channel a
reads -3.6 and -2.7 mV and channel b -11.0 mV, where the schematic reads 0.0, and the full-scale residues are about
10 mV larger and depend on the other channel's previous sample (-479.2 mV after a +490 mV residue of channel b,
-489.5 mV after a -489 mV one). The extraction holds several couplings that the schematic has no estimate for, among
them 12.0 fF from ``sum_p`` to ``res_n``, 14.1 fF between the summing nodes, 39.0 fF between ``fb_ap`` and ``fb_bn``
and 19.9 fF between ``fb_ap`` and ``fb_bp``, 23.7 fF between the channels' top plates and 31.8 fF from
``first_outp`` to the tail.

The coupling from ``res_n`` into ``sum_p`` was the first suspect. The two were neighbouring Metal4 rails under the
whole switch row, and between two channels the summing nodes float with the OTA inputs while the outputs are
reset, so a hand estimate gave about 8 mV at each output for a 0.49 V residue. The residue rails now sit two rails
away from the summing nodes, with vrefn and vcmi between them, which leaves 0.6 fF between ``sum_p`` and ``res_p``
(commit 46c3176). The settle bench then gave 3.42 mV, 4.96 mV, 0.839 mV and 27.5 mV (scratch run of commit
46c3176 at typical, 883 s), so that coupling was not the main cause, and the memory is still open. The channel
offsets at zero input stay at -3.4 mV (a) and -10.6 mV (b).

The convert bench on the same extraction meets its rows at typical: fit error 0.497 mV, power 0.685 mW and
sampling skew -8.4 ps, with no bubbles and no capture mismatches (scratch run of commit 46c3176, 1171 s). It was not
run with the schematic core for comparison.

The stage's sign-off configuration lists the core's schematic again, so its benches run on the schematic with
its estimated wire loads. The drawn core is judged on its own by DRC, LVS and the planted layout fault in
``signoff/core.toml``. Most of the cause was found since, in the couplings into the held channel (next section),
but the overload error on the extracted core still misses its row.

Couplings into the held channel
-------------------------------
A channel's top plates float from its sampling instant until its residue has been read, and during that time the
other channel does everything a channel does. Its bottom plates leave their DAC levels for the input and follow
it, its feedback plates are reset to vcmi, and its top plates jump from the old summing-node level to vcmi just
after the held channel has been connected. Any coupling from those nets into a floating top plate or into the
summing node moves charge that ends up on Cf (about 0.38 pF). So 1 fF of difference between the p and the n side,
with 0.5 V of swing, is 1.3 mV at the output. The schematic has no such couplings, and its estimated wire loads all
go to vss.

The first drawn array held units of both channels in every row, so each top-plate bus ran 1.7 um beside the
other channel's units of the same side and crossed the Metal4 lines of the rows above it. In the extraction of
commit 10ffb20, ``top_ap`` coupled 4.2 fF into channel b's p-side bottom plates against 0.9 fF into its n side,
and over both sides the difference came to 5.4 fF for channel a and 7.3 fF for channel b. We found this by moving
groups of extracted couplings to vss and rerunning settle at typical (scratch runs of that extraction):

=========================================== ============== ========== ============ ==============
Couplings moved to vss                      residue_delta  memory     overload     analysis (s)
=========================================== ============== ========== ============ ==============
none (commit 46c3176, from above)           3.42           4.96       0.839        883
between the two channels                    0.021          0.033      0.199        927
between the channels, except top to top     0.020          0.039      0.205        970
every coupling between two signal nets      0.0096         0.0100     0.0104       883
=========================================== ============== ========== ============ ==============

Figures are in mV, input-referred except the residue change. The couplings between the channels made the memory,
the change with the doubled amplify phase and most of the channel offsets (channel b read -1.4 mV at zero input
once they were gone, from 2.8 fF between ``fb_bn`` and ``top_bp``, where the lowest crossbar line ran beside the
top-plate line). The top plates' 23.7 fF to each other did little, because both channels' top plates move alike
on the two sides. Moving the OTA's own couplings to vss, or those of the summing nodes to anything but their own
top plates, left the overload error at 0.2 mV.

The array is now drawn as in the section on drawing the core: one side of one channel per row, so a bus passes
its own units only, and Metal5 at vss over every column gap and every channel between rows. Metal5 over the gaps
alone was not enough (0.209 mV, 0.235 mV and 0.206 mV at typical, scratch run of commit 85ab8da). Where a bus crossed a bottom-plate line, the extraction still found up to 0.05 fF through a
cover as wide as the gap, and only a cover across the whole channel removed it. The extraction of commit f9cf596
leaves at most 0.02 fF between a top plate and any net of the other channel, and none between the channels' top
plates. A vss line now runs between the crossbar and the top-plate lines (``top_bp`` to ``fb_bn`` 0.39 fF), and
vrefn lies between vcmi and ``sum_p``, because vcmi coupled 12.0 fF into ``sum_p`` against 1.4 fF into ``sum_n`` and
is kicked by every top-plate reset. The top plates carry 120 to 124 fF of wiring, against 145 to 150 fF in the
first array.

The overload error comes from the connect switches. Each of them couples its top plate into its own summing node
through its drain and source metal, 4.8 fF for the four 4 um fingers (1.13 fF for one finger of the kit's
generator, extracted on its own). After a +2 dBFS sample the old channel's summing nodes are about 85 mV apart.
The equaliser then moves the summing nodes while the new channel's top plates already float, and the old top plates
jump to vcmi when f1e or f2e rises, just after the new channel has been connected. Both moves reach the new channel
through that coupling. With it moved to vss, settle gave 0.017 mV memory and 0.025 mV overload error (scratch run
of the extraction of commit f9cf596, against 0.086 mV and 0.239 mV with it).

We tried to cancel it with a Metal4 rail for each top plate beside the other side's summing-node rail, tuned on
the extraction to 4.84 fF into either summing node for ``top_ap`` and 5.37 and 5.41 fF for ``top_an`` (commit
697f8fc). Settle then gave 0.035 mV, 0.229 mV and 0.187 mV at typical and 0.027 mV, 0.185 mV and 0.203 mV at slow
(scratch runs), worse than without the rails. The rails of the n side, between vrefn and ``sum_p``, also coupled
0.49 fF into ``res_n`` and another 1.0 fF into vcmi, and ``res_n`` moves by half the old residue while the new
channel's top plates float. The rails were taken out again, and the coupling through the connect switches is
open. A cancelling coupling has to be drawn with nothing else near it, or the old top plates have to reach vcmi
while the equaliser is still closed, which is a change of clock_gen's f1e and f2e.

The settle bench on the extraction of the current script, which equals that of commit f9cf596 (scratch runs):

=============================== ============ ============ ============ ============ =========
Figure                          typical      slow         fast         schematic    limit
=============================== ============ ============ ============ ============ =========
residue_delta_mv                0.015        0.010        0.022        0.0008-0.008 0.5
memory_mv                       0.086        0.166        0.080        0.010-0.016  0.1
overload_error_mv               0.239        0.240        0.257        0.006-0.012  0.1
cm_error_after_overload_mv      28.1         40.3         26.7         3.1-13.9     10
analysis time (s)               1054         890          893
=============================== ============ ============ ============ ============ =========

The schematic's ranges are from the sign-off run in CI of commit 021ae8d (README). At slow the memory misses its
row as well. Slow was not run with the connect switches' coupling moved to vss, so whether that coupling explains
it there is not known. Both channels now read +1.8 to
+2.2 mV at zero input, the same offset in both, where the first drawn array gave -3.4 mV and -10.6 mV. The common
mode after the overload is off by the output sources' finger width (section on finger widths) and by the slow
common-mode loop.

The loop bench does not run on the extracted core as it stands. Its amplify configuration holds the feedback and
CMFB capacitors through the schematic's hierarchical names (``xdut.xcore.xarray.top_ap``,
``xdut.xcore.xota.cm1_bottom_p`` and the like), which the flat extraction spells ``xdut.xcore.xarray_top_ap`` and
``xdut.xcore.xota_cm1_bottom_p``. The holds then sit on new, unconnected nodes, and the operating point failed
with a singular matrix at those nodes (scratch run at typical). The noise bench shares the configuration.

Loop and noise benches slowed by the common-mode anchor
-------------------------------------------------------
After the arrays were scaled, the loop and noise benches ran into their 60 minute limit at fast without a figure.
The level-finding transient, which holds every bench element open through 1e13 to 1e15 ohm, took 89 s for the first
500 ns with the input common-mode anchor removed (1,248 accepted points, 5,921 iterations) and had not reached
500 ns after three times that with it (scratch runs of the noise deck at fast and 85 C). The two current-controlled
sources that fed the anchor's current back into the OTA inputs were the cause: without them, or with the anchor's
B source replaced by linear VCVSs but the CCCSs kept, the run was fast or slow respectively, and a gain of zero on
the CCCSs did not help. The anchor now senses its current across a 1 ohm resistor and feeds it back through two
VCCSs, which gave exactly the run without the anchor (74 s, 5,921 iterations), and the noise bench at fast and 85 C
finished with 156.0 uV, the loop bench at fast with 69.0 degrees (scratch runs of commit 021ae8d's benches).

Integration options checked against a tight-tolerance run
---------------------------------------------------------
The harness options gained ``xmu=0.45`` with the scaled arrays. The sequence bench at typical (24 samples with
full-scale steps and overloads) was run once with the harness options and once with trapezoidal integration at
reltol 1e-5 and vntol 1e-6 and the default xmu. Every sampled residue agreed within 2.8 uV at the output, the
codes were the same, and the error figure was 0.2633 mV in both, at 1279 against 2313 s of analysis time (scratch
runs of the merged second cut, before the anchor change, which does not touch the stage benches).

Common-mode step bench and the one-pole loop
--------------------------------------------
The ``cm_step`` bench takes a margin from the overshoot of the output common mode after a current step 20 ns into
an amplify phase, and refuses to when the common mode still moves at the end of the phase. With the second cut's
loop (one dominant pole, crossing at 3.7 to 7.4 MHz) it still moved 2.09 mV in the last 10 ns after a 62.4 mV peak
(scratch run at typical), so the row gives no figure and stands in the pending list. The same slow loop leaves the
output common mode 13.9 mV from VCM at the read after an overload at slow (row ``overload_common_mode``).


Start-up bench stalled by the load copy
---------------------------------------
In the CI run of commit 021ae8d the four ``startup`` runs were still going after 37 minutes each, and CI did not
finish within its time limit. A scratch copy of the typical run reached only 700 ns in 2775 s of analysis time, at
25 Newton iterations a time point, while the convert bench needs 3.7. Cut to its first 250 ns, the deck took 907 s
and 56,830 iterations. Without the residue load copy it took 56 s, and without the copy's capacitor array 68 s.
Neither gear integration, a larger gmin, reltol 1e-3, looser abstol and vntol, nor holding the copy's VCMI with an
ideal source removed the stall (the last cut it by 30 %). The copy's summing nodes and feedback outputs were all one
node with its VCMI, so its summing-node short had drain and source on the same node and each feedback capacitor was
shorted through two switches. With each of those four nodes tied to VCMI through 1 kohm, standing in for the next
OTA's closed-loop impedance, the 250 ns cut took 59 s and 4,283 iterations, and the whole ``startup`` run at typical
took 540 s with an output common-mode error of 0.22 mV (scratch runs). The change moved the residues of the convert
bench at typical by at most 17 uV after start-up and left its cost as it was (21,757 against 21,898 iterations
for the first 1.5 us).

Run time of the second cut
--------------------------
The second cut runs about 210 CPU seconds a microsecond of stage time (convert at typical: 4.31 us in 877 s, ramp at
slow: 7.51 us in 1563 s, CI run of commit 021ae8d), against 116 for the best first-cut case. A 1.5 us copy of the
convert deck at typical took 4,586 accepted and 1,400 rejected time points and 21,898 iterations, 91 % of its time in
device evaluation for 4,319 equations. About 230 steps under 0.2 ns follow each clock edge, in two groups, 0 to 1.75
ns and 3 to 5 ns after it. The node that set each small step (the largest third difference) was in the two clock
generators in 32 % of them, in the front ends (comparators, decision latches and switch drivers) of the stage and
the load copy in 28 %, and in the core in 9 %. The rest of each half period runs at the 1 ns largest step and costs
little.

The integration options were tried on the same deck and then on the whole convert bench at typical against the
harness's own run (which lies within 3 uV of a tight-tolerance run):

A faster common-mode loop
-------------------------
The common-mode loop of commit 021ae8d was slow because the Miller caps load it. For the common mode, each Miller cap ends on a
first-stage output whose common mode is held only by its own loads, about 1/gm of ``Mloadcm`` (2.3 kohm at
typical). A common-mode step at the outputs couples through the Miller cap into ``first_outp`` and ``first_outn``,
and ``Mdrive`` turns it into a current against the step, so the outputs see the Miller cap about
1 + gm(Mdrive)/gm(Mloadcm) times. With the loop gain written as

    T(f) = a gm(Mcontrol) / (2 pi f C)

where a is the divider of the sense caps against the control gates (about 0.65) and C the capacitance that each
output's common mode sees, the operating point of commit 021ae8d at typical (``Mcontrol`` 41 uA and 0.52 mS,
``Mdrive`` 2.65 mS, ``Mloadcm`` 0.43 mS) gives C = 1.45 pF + 7.2 x 0.75 pF, about 6.8 pF a side, and a crossing
near 8 MHz, against the 6.3 MHz that ``ota_loop`` reads. Note that the control devices carried 41 uA, not the
65 uA of their note in the schematic.

So there are three levers, all of them sizes: more gm in ``Mcontrol`` (a larger share of each output branch's
current), a smaller control gate (a higher a), and more gm in ``Mloadcm`` (a larger share of the first stage's
load current), which shrinks the Miller factor. Every one keeps the loop's single inversion and its dominant pole
at the outputs. We tried them in ``ota_loop`` first, since it runs in about 12 s (scratch runs of this netlist with
the sizes changed, the replica scaled with its devices):

.. list-table::
   :header-rows: 1

   * - Change from the harness options
     - Iterations, 1.5 us
     - Largest residue difference
   * - none
     - 21,898
     -
   * - trtol 14
     - 18,157
     - 46.7 uV
   * - trtol 28
     - 15,219
     - 57.9 uV
   * - reltol 2e-4
     - 17,963
     - not run
   * - 2.5 ns largest step
     - about the same
     - 66.2 uV
   * - 5 ns largest step, xmu 0.5, xmu 0.3, abstol 1e-10, vntol 5e-5
     - within 1 %
     - not run

Only the truncation tolerance moves the cost, and not by more than 1.2 times while the residues stay within the 50
uV allowed, so the harness options stay as they are. A 30 minute CI on 8 cores needs the whole-stage benches to cost
about half as much, which has to come from fewer transistors and fewer staggered events in the clock generator,
mdac_control and the comparators, as the architecture's CPU paragraph plans. That is not done in the second cut.

   * - Sizes changed
     - CM crossing, typical and slow (MHz)
     - Edge gain at slow (dB)
     - Phase margin at typical (deg)
   * - none (commit 021ae8d)
     - 6.32, 5.24
     - 68.96
     - 66.3
   * - ``Mloadcm`` 20 um, ``Mloadfix`` 30 um (loads shifted)
     - 7.34, 6.18
     - 69.37
     - 65.5
   * - ``Mloadcm`` 15 um, ``Mloadfix`` 40 um
     - 6.92, 5.79
     - 69.26
     - 65.8
   * - ``Msource`` 200 um, ``Mcontrol`` 64 um at L = 0.6 um
     - 8.84, 7.47
     - 68.27
     - 66.5
   * - ``Msource`` 200 um, ``Mcontrol`` 54 um at L = 0.5 um
     - 10.13, 8.53
     - 67.89
     - 66.6
   * - ``Msource`` 200 um, ``Mcontrol`` 43 um at L = 0.4 um
     - 11.45, 9.61
     - 67.29
     - 66.6
   * - ``Msource`` 160 um, ``Mcontrol`` 64 um at L = 0.5 um
     - 11.24, 9.51
     - 67.45
     - 66.7
   * - ``Msource`` 160 um, ``Mcontrol`` 54 um at L = 0.4 um
     - 12.90, 10.87
     - 66.84
     - 66.8
   * - loads shifted, ``Msource`` 200 um, ``Mcontrol`` 64 um at L = 0.6 um
     - 10.28, 8.74
     - 68.61
     - 65.7
   * - loads shifted, ``Msource`` 200 um, ``Mcontrol`` 54 um at L = 0.5 um
     - 11.62, 9.85
     - 68.24
     - 65.7
   * - loads shifted, ``Msource`` 200 um, ``Mcontrol`` 48 um at L = 0.45 um
     - 12.46, 10.53
     - 67.91
     - 65.8
   * - loads shifted, ``Msource`` 200 um, ``Mcontrol`` 43 um at L = 0.4 um
     - 13.05, 11.03
     - 67.67
     - 65.8
   * - loads shifted, ``Msource`` 140 um, ``Mcontrol`` 80 um at L = 0.6 um
     - 11.88, 10.13
     - 68.04
     - 65.9
   * - loads shifted, ``Msource`` 140 um, ``Mcontrol`` 64 um at L = 0.5 um
     - 13.63, 11.58
     - 67.49
     - 65.9
   * - ``Mloadcm`` 25 um, ``Mloadfix`` 20 um, ``Msource`` 200 um, ``Mcontrol`` 54 um at L = 0.5 um
     - 12.08, 10.27
     - 68.27
     - 65.6
   * - loads shifted, ``Msource`` 200 um, ``Mcontrol`` 48 um at L = 0.5 um (kept)
     - 11.67, 9.88
     - 68.09
     - 65.7

The DC gain at the swing edge falls as the control devices get shorter or carry more current, because at the high
edge they keep only 0.35 V or less across them. The loop bench's row asks for 66 dB there at every corner, so we kept
L = 0.5 um and a control share of about 45 %. Shifting load current from ``Mloadfix`` to ``Mloadcm`` costs no
gain (it even adds 0.4 dB) and lowers the stage's supply current by about 18 uA, because ``first_cm`` settles a
little lower and the drivers carry 135 uA instead of 143 uA.

One try failed on the way. Widening ``Mloadcm`` to 20 um without narrowing ``Mloadfix`` put the held outputs of
``ota_loop`` at 1.16 V common mode at typical and 1.03 V at slow (scratch runs). ``Mdrive`` sits at the same gate
voltage and length as ``Mloadcm``, so it carries its width ratio times the common-mode load current. With the
loads at 20 um and still 24 uA, that is 3.2 x 24 uA, about 77 uA, less than the 102 uA of the fixed source alone,
and the control devices can only add current, not take it away. Moving 20 uA from ``Mloadfix`` into ``Mloadcm``
with it keeps the current density of ``Mloadcm``, so ``first_cm`` stays where it was. With the new shares the
control devices supply 62 uA of the 135 uA, which leaves the loop more range than the old 41 uA of 143 uA.

The kept sizes, per side:

=================== ================================ ================================
Device              Before                           Now
=================== ================================ ================================
``Mloadfix``        50 um / 1 um, 10 fingers         30 um / 1 um, 6 fingers
``Mloadcm``         10 um / 0.3 um, 2 fingers        20 um / 0.3 um, 4 fingers
``Msource``         280 um / 3 um, 56 fingers        200 um / 3 um, 40 fingers
``Mcontrol``        32 um / 0.6 um, 16 fingers       48 um / 0.5 um, 16 fingers
``Mreplicafixed``   17.6 um / 3 um, 4 fingers        12.57 um / 3 um, 3 fingers
``Mreplicacontrol`` 2 um / 0.6 um, 1 finger          3 um / 0.5 um, 1 finger
=================== ================================ ================================

The replica keeps its 1/16 ratios and its finger widths match the control devices' (3 um). The OTA alone now
holds its output common mode at +1.4 mV (typical), -1.9 mV (slow), -2.3 mV (slow_cold) and +4.0 mV (fast) from
vcm, against +1.3, -3.4, -3.9 and +4.8 mV before, because the stiffer loop leaves less of the replica's error at
the outputs (``ota_loop``, scratch runs).

In the stage the common-mode loop now crosses at 9.4 to 13.7 MHz, against 3.7 to 7.4 MHz before, and the figures
that it sets all improved except the error after the overload at slow_cold, which rose a little. The table gives
typical, slow, slow_cold and fast in that order (scratch runs of commit 28d806a, against the sign-off run in CI of
commit 021ae8d):

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Commit 021ae8d
     - Commit 28d806a
   * - common-mode error after the overload (``settle``)
     - 8.4, 13.9, 3.6, 3.1 mV
     - 6.57, 2.99, 4.36, 0.67 mV
   * - common-mode step margin (``cm_step``, typical only)
     - no figure
     - 73.6 deg
   * - common-mode crossing (``loop``)
     - 3.7 to 7.4 MHz
     - 11.4, 9.4, 9.7, 13.7 MHz
   * - common-mode phase margin (``loop``)
     - 94.4 to 98.0 deg
     - 89.8, 87.9, 82.1, 88.8 deg
   * - phase margin (``loop``)
     - 69.0 to 70.6 deg
     - 69.0, 69.6, 70.6, 68.4 deg
   * - DC gain at the swing edge (``loop``)
     - met (66 dB), figures not kept
     - 74.5, 69.2, 74.8, 76.9 dB
   * - input noise (``noise``, fast only, 85 C)
     - 155.9 uV
     - 156.1 uV

The other rows of ``settle`` held at every corner (residue change at most 0.0020 mV, memory at most 0.016 mV,
overload error at most 0.012 mV), and the mid-swing gain at typical is 75.9 dB (``loop``). The OTA alone keeps
65.3 to 66.5 degrees of phase margin in ``ota_loop``. The settle runs took 650 to 713 s of analysis time, ``cm_step`` 360 s and
``loop`` 338 to 431 s at slow and fast.

After the current step in ``cm_step`` the output common mode no longer returns to its old level. The loop has no
integrator, so 20 uA into each output leaves it 43.7 mV higher, about 2.2 kohm. It reaches 90 % of that in 30 ns
and moves less than 0.15 mV over the last 15 ns of the phase, so the post takes the overshoot over the final value:
0.14 %, which gives the 73.6 degrees (``cm_step`` at typical, scratch run of commit 28d806a).

The ``startup`` bench has no figure with these sizes yet: runs at slow_cold and fast were stopped unfinished after
61 minutes each on a loaded machine.

The drawing follows the faster common-mode loop's sizes (load mirrors 30 um in 3 fingers a half, common-mode loads
20 um in 4, output sources 200 um in 8 fingers a half, control devices 48 um by 0.5 um in 16, replica 12.57 um in 3
and 3 um by 0.5 um), with DRC at 0 errors and LVS matching (``make lvs``). The extracted settle figures above are
from the drawing before that change. With the new sizes the start-up bench gave 3.58 mV at slow_cold and 5.24 mV at
fast on the schematic (scratch runs).

Bias pin decoupling
-------------------
In the CI run of commit 8f5d8e1 four runs stopped with 'timestep too small' at ``ibias`` and gave no figure:
settle at fast (1.905 us, 5 ns after a falling clock edge), convert at slow (3.210 us, 9.7 ns after a rising
edge), and gain_match at slow and typical (2.207 us at typical), so that run ended SIGNOFF FAIL. Every other run
went through. The stopped settle run went past its stop with 10 pF on the bias pin in place of the harness's 1 pF,
with xmu 0.4, or with the load copy's summing nodes tied straight to VCMI again (scratch copies, each past the point
where it had stopped). With 10 pF on both bias pins in the harness, settle at fast, gain_match at slow and typical,
settle at slow, sequence at fast and startup at slow ran through (scratch runs of commit f16a12a), but convert at
slow stopped at exactly the same instant, so that stop is not set by the pin's own dynamics, and its cause is not
found. The 10 pF was not checked on the other twenty runs, so the harness keeps 1 pF, and the rows of the two
stopped benches at their corners stand in the pending list with the figures of the scratch runs. With 10 pF and
xmu 0.4 (or 0.35) the convert run at slow went through, with a fit error of 0.192 mV (0.182 mV) and a skew of
-12.5 ps (scratch copies of the stopped run). That pair is the next candidate for the harness, once a
tight-tolerance comparison and a whole CI run can check it.
