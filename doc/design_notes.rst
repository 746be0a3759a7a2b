====================
Jaspur design notes
====================

1. Design failures
==================

Each failure met during design is kept here with its cause and fix. Figures
name the run that made them and whether they come from the model, the
schematic or an extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Failure
     - Cause
     - Fix
   * - Loop bench modulator biased vc at 2.08 V instead of 1.08 V
     - ngspice pastes a brace expression into a B-source without
       parentheses, so ``v - {a - b}`` became ``v - a - b``.
     - Whole parameters (vvall, kmod) are computed first and only their
       names appear in the B-source.
   * - Error amplifier DC gain only 70.5 dB at ff_hot (erramp bench,
       schematic)
     - The output NMOS's output conductance dominated the second stage.
     - The output NMOS was lengthened to 0.55 um (72.9 dB), and the
       compensation zero resistor raised from 2 k to 3.4 k to recover the
       second-pole phase.
   * - A 2 um mirror load in the error amplifier cut its phase margin to 54
       degrees and its GBW to 84 MHz at ff_hot (erramp bench, schematic)
     - The longer load moved the first-stage pole down.
     - Rejected. The load stays at its shorter length.
   * - Sequencer bench judged the first cycle after reset as 27 clock periods
     - The bench took the X-to-0 step of up at time zero as a cycle start.
     - Cycle starts are taken only while rst_n is high.
   * - Sequencer bench judged a cycle of the old mode against the new one
     - Mode inputs changed on the same edge that the checker samples.
     - Inputs change half a clock after the cycle edge, and two cycles after
       a mode change are not judged.
   * - Icarus 13 rejects the SystemVerilog ``inside`` operator
     - Not supported by that version.
     - The phase decode of sc is written with comparisons.
   * - Whole-converter runs stopped with "timestep too small" at sw, gp or
       driver nodes whenever a body diode of the power switches conducted
       (converter runs at tt, schematic)
     - A single PSP103 instance of 900 (high side) or 350 (low side) fingers
       stalls the time step. The same circuit with ideal gate drive failed
       too, while the same width as one finger or as a multiple of a
       ten-finger unit ran 5 us cleanly.
     - Each switch is a multiple of a ten-finger 100 um unit (m = 90 and 35).
   * - The converter stayed near 0.2 V ramp swing for the first microseconds
     - The ramp's switched-capacitor reference and its filter take several
       microseconds to charge from 0 V, and .ic on its nodes is overridden by
       the nodes that drive them.
     - Open. The ramp must settle from rest within 1 us; until then the
       decks start the controller near its settled levels.
   * - A release of the error amplifier into an output already at 1.5 V gave
       a burst of full duty, an inductor current near 1 A and a 5.7 V
       overshoot on sw
     - The run-low clamp leaves vc near 0.1 V and C1, C2 discharged, so the
       amplifier slews hard once the loop closes.
     - The converter and power decks now start from 0 V on a 2 us soft start
       with the load following it, and the start-up deck keeps the 10 us
       ramp. A restart into a charged output stays an open case (SR1).
   * - XSPICE cut trtol to 1 for the whole circuit, so a quiet stretch took
       0.1 ns steps
     - ngspice tightens the truncation error control when A devices are
       present.
     - The decks set ``.options method=gear xtrtol=7 itl4=100``.
   * - The first whole-converter run stopped with an unknown subcircuit
     - A nested .include of the analog top was missing from the harness.
     - The harness includes spice/jaspur_analog.spice and
       spice/sequencer_io.spice itself.

   * - The cycle model read 1 to 2 dB less spur suppression with a
       low-side notch that changed no volt-seconds (model, 2.7 V, Vd = 0)
     - Each comparator crossing was found from the state at the last event
       with one refinement, so its error depended on how far ahead the
       crossing lay, and a notch before the crossing changed that distance
       in A cycles only.
     - The crossing is iterated to convergence on vc at the crossing. With
       Vd = 0 the notch now leaves the figure unchanged (22.13 dB both).
   * - The model replayed other periods than the sequencer (38% matched)
     - The model drew from the sorted set less the current period, while the
       logic puts 18 in the place of the current period.
     - model/sequence.py takes the logic's order.
   * - Constant unit and lsb bits became tie cells in synthesis
     - opt_dff removed flip-flops with a constant input, and keep did not
       pass through the SystemVerilog front end.
     - The 19 code bits are kit flip-flops instanced under SYNTHESIS.
   * - Setup slack of -0.265 ns in the first flow run of the new sequencer
     - The path ran from the gated-clock period register through the turn
       comparison to the falling-edge turn register, which had been made to
       rise half a period early for even N.
     - up_fall follows up_mask, and even N takes up from the rising-edge
       register.
   * - High-side conduction 0.40 ns longer than pwm (driver bench, tt)
     - The PMOS turns on early in the gp fall and off late in the gp rise.
     - The d cell is asymmetric: a slow rise through rppd sets d, and a
       strong pull-down passes the turn-off quickly.
   * - Low side turned on while gp was still at 2.1 V (driver bench, tt)
     - td was timed from the delayed command, and the 30 pF gp rise is
       slower than that.
     - td starts from an inverter that senses gp.
   * - DAC current hardly followed the code (ramp bench, tt)
     - The DAC sum node sat near 0.3 V, so the long units left saturation.
     - A higher cascode gate and wider cascodes hold it at about 0.42 V.
   * - Ramp amplitude depended on the code of the cycle before
     - Units switched in their source kicked vbn and turned off slowly.
     - The switch moved to the drain, smaller units, 10 pF on vbn and a
       four-unit replica.
   * - vtop and the reference sagged before run
     - The held ramp drew the DAC current from the divider.
     - A series switch opens the ramp's current path while run is low, and
       the reference has its own divider.
   * - The top restore pulse reached only 0.57 V, and was still on when the
       down half began
     - A minimum NAND drove a 300 fF coupling capacitor, and the DAC started
       at once.
     - Wider NANDs, and the DAC start delayed by two inverters.
   * - The up half started 1 to 1.5 ns late, so the top ran low
     - The dump node swung rail to rail.
     - The up current is dumped only while up is low, through smaller
       devices.
   * - vcen stayed near 0 V at ss_cold
     - Body effect in the run-low preset and the sampler.
     - Bulks tied to their sources, wider devices, a larger coupling
       capacitor.
   * - Two signoff sim runs of one bench at once overwrote each other
     - Both used the default folder build/signoff/NAME.
     - Each concurrent run gets its own --out folder.
   * - Whole-circuit runs at tt 3.6 V on the differential top stop in
       timestep too small (3e-22 s), at xdut.xramp.vcm or at a kit buffer
       of the sequencer's outputs (section 9.6)
     - Not found. The stops move with the integration settings: with gear
       and a 0.25 ns step limit they are at tt 3.6 V, with the trapezoidal
       rule and 0.2 ns at tt 3.3 V, ss_cold 3.6 V and ff_hot 3.6 V, also at
       driver nodes (section 9.7). The ramp alone runs to its end.
     - None yet. The decks keep gear and 0.25 ns; the rows stand in
       signoff/pending with the stopped runs.

2. Spur model findings
======================

The cycle-by-cycle model (model/converter.py, model/figures.py) was run with
the loop of the schematic comp3 (R1 = Rbot = 200 k, R2 67.8 k, C1 18.8 pF,
C2 0.52 pF, R3 4.52 k, C3 6.45 pF), an amplifier of 70 dB gain, the specified
filter, 150 mA, 3.3 V, 2 ms records at 30 kHz resolution bandwidth. These are
model figures with nominal delays, not yet taken from block runs.

.. list-table:: Largest spur below the single-frequency fundamental (model)
   :header-rows: 1

   * - Non-ideality kept in the model
     - spur_db
     - at
   * - none (ideal switches, no delay, no dead time)
     - 20.2 dB
     - 1.93 MHz
   * - comparator and driver delay of 4 ns only
     - 20.0 dB
     - 1.93 MHz
   * - switch resistances 0.5 and 0.4 ohm only
     - 20.7 dB
     - 2.16 MHz
   * - dead time of 1 ns only
     - 7.4 dB
     - 0.19 MHz
   * - all of them
     - 7.4 dB
     - 0.13 MHz
   * - all, with the A-to-B chop edge 1.4 ns early
     - 19.4 dB
     - 1.45 MHz
   * - all, 0.3 ns dead time, A-to-B chop edge 0.4 ns early
     - 20.4 dB
     - 1.93 MHz

The ideal case reproduces the 20.6 dB of Jaspur architecture, section 2. A run of m B cycles holds m + 1
pulses, because the first and last B cycles carry half-pulses that start or
end on a chop edge. Each extra pulse loses one dead time of high-side
conduction at its rising edge and adds one diode interval at its falling edge,
about (VIN + 2 Vd) times the dead time, or 4.7 nV s against 100 nV s a cycle.
The volt-seconds then follow the random A/B transitions with a white
low-frequency spectrum, and the LC resonance lifts it into the largest spur.
This is a per-cycle duty error of about 2% rms, twenty times the 0.1%
budget for all sources together. Taking the A-to-B chop edge early by
(VIN + 2 Vd) td / VIN restores the hump-limited figure. The sequencer cannot
place that edge finely enough with its clock (a 1.95 ns lead gives 14.3 dB),
so the lead has to come from an analog delay that tracks the driver's dead
time. The spur_suppression row stays pending until that is built.

An earlier version of the spectrum rendering held the switching node at its
value at the start of each interval, which showed the switch resistances as a
second cause (11 dB). The levels are now the mean of both ends of each
interval, and the resistances alone leave the spur at 20.7 dB.

The first model bench (model/bench.py) measured the comp3 elements and the
switch resistances at each corner and gave 7.3 dB at tt, 3.3 V with the plain
driver (signoff sim, model bench, tt).

2.1 Balanced driver and notch
-----------------------------

The model now has the balanced driver of Jaspur architecture, section 2.1: the low side turns off at
the pwm rise, the high side follows pwm d later on both edges, the low side
turns on td after the high side is off, and a notch of d + td is placed 2
clock periods after the start of every A cycle and at the turn of every B
cycle that follows a B cycle. The table gives model runs with the loop of
the new comp3 (R3 1.51 k, C2 0.173 pF), 150 mA, Vd 0.94 V, switches of 0.6 and
0.4 ohm, 60 nV/sqrt(Hz) at the reference and 3 ns from a crossing to the low
side turning off (build/work study runs, model only).

.. list-table:: Balanced driver in the model, d = td = 0.5 ns unless stated
   :header-rows: 1

   * - Case
     - 2.7 V
     - 3.3 V
     - 3.6 V
   * - plain non-overlap driver, 1 ns
     - 6.5 dB
     -
     - 6.3 dB
   * - no dead time, no notch
     - 22.3 dB
     -
     -
   * - balanced, no notch
     - 22.2 dB
     -
     -
   * - balanced, notch (rule of section 2.1)
     - 21.0 dB
     - 22.4 dB
     - 22.3 dB
   * - same, notch at 1 or 3 clock periods in A cycles
     - 20.8 and 20.0 dB
     -
     -
   * - same, chop-made edges 1 ns before crossing-made ones
     - 17.8 dB
     -
     -
   * - same, +0.3 or -0.3 nV s per transition
     - 16.7 and 22.4 dB
     -
     -

Three results set the design. The notch costs about 1 dB at 2.7 V against no
notch at all in the model, because the diode interval of a notch sits at
another place in the cycle than the one it balances, and 2 clock periods is
the best of the places tried. The figure is very sensitive to the sign of a
residual error per transition, so the chop bench must report it signed, and
a mismatch of 1 ns between chop-made and crossing-made edges costs 3 dB.

The chop bench's long blocks are split into an error per A/B transition and
an offset of every B cycle against an A cycle at the same duty, because a B
run of m cycles inside A reads e_t + m e_b / 2 per transition and an A run
inside B reads e_t - m e_b / 2. At tt, 3.3 V the first driver reads
e_t = -0.06 nV s and e_b = -0.11 nV s, so most of its error is a per-cycle
A/B offset. The bench also measures the delay from a ramp crossing and from
a chop edge to the pwm edge it makes, and the model takes the difference.

The model bench now runs the chop bench at its corner through the
configuration's netlist and feeds d, td, the transition error, the B offset
and the chop-edge lead to the model, with the body diode measured at 150 mA.
Its figures are in section 5.

3. Whole-circuit simulation
===========================

The whole converter is simulated with every analog block as transistors and
the sequencer co-simulated in Icarus through d_cosim, with its 256 MHz clock
inside the digital simulation. Every deck starts from rest with no .ic, limits
its step to 0.25 ns, and waits for run 32 cycles after en (about 2.1 us). The
circuit now holds about 290 MOS devices, 89 of them in the ramp.

3.1 First cut
-------------

The runs of the first cut, with its 32 MHz switched-capacitor reference and
175 ramp devices, are kept for comparison. All are schematic runs at tt.

.. list-table:: Whole-circuit runs of the first cut at tt
   :header-rows: 1

   * - Run
     - Simulated time reached
     - CPU time
     - Result
   * - converter, first cut, trtol 1 (XSPICE default)
     - 0.65 us
     - 3 min 43 s
     - stopped, time step too small at the first turn-off
   * - converter, ramp replaced by a bench stand-in, gear, xtrtol 7
     - 1.2 us
     - 58 s
     - completed the window, 3.7 time points per ns
   * - converter, gear, xtrtol 7, itl4 100, 900-finger switches
     - 2.45 us
     - 11 min
     - stopped, time step too small at sw
   * - converter, same, switches as ten-finger units
     - 3.79 us
     - 11 min
     - stopped, time step too small at bat_in during a turn-off
   * - power, same
     - 7.03 us
     - 20 min
     - stopped, time step too small at bat_in

One complete CI run of the first cut took 61 minutes of wall time and 359 CPU
minutes, ending SIGNOFF OPEN, with every whole-circuit run stopped early.

3.2 Continuous-time ramp, balanced driver
-----------------------------------------

The table gives the runs of the present design. CPU time is the ngspice
process's user time on a machine shared with other runs, and points are the
time points written by the deck.

.. list-table:: Whole-circuit runs, schematic, tt, 3.3 V
   :header-rows: 1

   * - Run
     - Simulated time
     - CPU time
     - Points
     - Result
   * - converter, short record, ramp before its last sizes
     - 3.0 us
     - 147 s
     - 16,369
     - completed, 49 CPU s per us, no switching yet
   * - converter, full deck, ramp before its last sizes
     - 17.5 us
     - 1,514 s
     - 148,818
     - completed, 86.5 CPU s per us and 8.5 points per ns; Vout 1.411 V at
       20 mA and 1.479 V at 150 mA, ripple 53 mV, step 44 mV, A cycles 14.6%
       more duty than B cycles
   * - converter, full deck, ramp of the fourth cut, driver and
       comparator of the third attempt (the design of the CI run)
     - 17.5 us
     - 1,662 s
     - 150,543
     - completed, 95 CPU s per us; Vout 1.374 V at 20 mA (rising
       42 mV/us) and 1.482 V at 150 mA, error 8.4%, ripple 26 mV (21 mV of
       it the settling slope), step 72 mV, A cycles 7.0% more duty than B

The short record was run first to measure the cost of a point before the
full deck. No run stopped on a time-step failure or a NaN.
The whole-circuit cost fell from about 215 to 87 CPU s per simulated us with
the continuous-time reference, the leaner ramp and the 0.25 ns step.

3.3 Settling of the loop
------------------------

The complete runs read the 20 mA point 5 to 8% low because Vout still rises
through the deck: it follows the 2 us soft start about 0.8 V behind, then
closes the gap with a time constant of 3 to 5 us (1.38 V at 9 us, 1.43 V at
12 us and 1.48 V at 16 us in the second run). The cycle model shows the same
tail. Started 100 mV low at 3.3 V and 150 mA with the present comp3, its
output error is -47 mV after 2 us, -25 mV after 4 us and -13 mV after 6 us;
with C1 halved (first zero near 250 kHz) it is -39, -15 and -6 mV. This is
the pole of the integrator that sits near the two zeros (finding DR13), not a
slew limit. Moving the zeros up and starting the 20 mA window later are the
two remedies.

The lag is linear. The integrator's gain, VIN/Vpp/(R1 C1), sets a following
error of the soft-start slope times R1 C1 Vpp/VIN, 0.85 V with C1 at 18.8 pF,
and the loop gain at the zeros is only (VIN/Vpp)(R2/R1), about 1.1, so the
doublet's slow pole carries most of it. An averaged loop of comp3, the
pulse-width gain and the output filter (ideal amplifier) gives the comparison
below, with the error after the end of a 2 us soft start at 20 mA.

.. list-table:: First zero of comp3 against settling, averaged loop
   :header-rows: 1

   * - C1
     - Crossover, phase margin
     - Error 3 us and 5 us after the soft start
     - Step 20 to 150 mA
   * - 18.8 pF (first zero 125 kHz)
     - 1.13 MHz, 82 deg
     - 181 mV, 96 mV
     - 33 mV
   * - 6.3 pF
     - 1.16 MHz, 70 deg
     - 42 mV, 14 mV
     - 29 mV
   * - 4.7 pF (first zero 500 kHz)
     - 1.18 MHz, 65 deg
     - 28 mV, 8 mV
     - 28 mV

C1 was cut to 4.7 pF in one plate (integrator unity near 560 kHz). The loop
bench reads 57.1 to 65.0 deg of phase margin and 12.0 to 14.9 dB of gain
margin at the 12 points, and the planted fault with a tenth of the new C1
still drops the margin to 0.6 deg. The whole-circuit runs of the new network
(schematic, 3.3 V unless given) are in the table.

.. list-table:: Whole-circuit runs with C1 at 4.7 pF
   :header-rows: 1

   * - Run
     - Result
   * - converter, tt
     - Vout 1.473 V at 20 mA (rising 15 mV/us), 1.499 V at 150 mA (0.5 mV/us),
       error 1.78%, ripple 13.5 mV, step 24 mV, A/B duty difference 7.0%
   * - converter, ss_cold 3.6 V
     - Vout 1.444 V at 20 mA (rising 29 mV/us), 1.498 V at 150 mA, error
       3.76%, ripple 9.0 mV, step 48 mV, A/B duty difference 5.8%
   * - power, tt
     - efficiency 76.8% at 100 mA, controller 0.629 mA, Vout 1.463 V in the
       window (rising 22 mV/us)

The 150 mA window is now settled, but the 20 mA window still rises after
the chop starts, 64 cycles after run and about 2 us before that window. The
whole-circuit decks were then lengthened: the converter steps the load at
12 us and stops at 20 us, and the power deck stops at 12.5 us. The tail that
remains has a time constant of about 1.7 us, the slowest pole of the averaged
loop, so the 2.5 us more divide the error at the window by about four. At
ss_cold 3.6 V the longer deck reads an error of 1.04%, a ripple of 9.4 mV and
a step of 22.6 mV.

The table gives the converter runs of the design that went to CI, comp3 with
C1 at 4.7 pF, the held comparator output and the ramp's second delay stage
(schematic, 20 us from rest, 0.25 ns step). Each run took about 37 CPU
minutes (ngspice process time, seven runs and a start-up run sharing 8 cores)
and the tt 3.3 V run wrote 175,821 points, about 110 CPU s per simulated us.

.. list-table:: Converter runs, 20 us deck
   :header-rows: 1

   * - Point
     - Error
     - Ripple
     - Step
     - A/B duty difference
     - 20 mA slope
   * - tt 3.3 V
     - 0.45%
     - 10.3 mV
     - 32.1 mV
     - +0.15%
     - 2.4 mV/us
   * - tt 2.7 V
     - 0.36%
     - 8.4 mV
     - 33.0 mV
     - +0.07%
     - 2.1 mV/us
   * - tt 3.6 V
     - 0.49%
     - 10.8 mV
     - 31.5 mV
     - +0.17%
     - 2.3 mV/us
   * - ss_cold 2.7 V
     - 0.78%
     - 6.8 mV
     - 23.0 mV
     - -1.10%
     - 5.9 mV/us
   * - ss_cold 3.6 V
     - 1.11%
     - 8.8 mV
     - 20.8 mV
     - -1.32%
     - 7.9 mV/us
   * - ff_hot 2.7 V
     - 0.22%
     - 16.7 mV
     - 41.8 mV
     - +2.46%
     - -1.4 mV/us
   * - ff_hot 3.6 V
     - 0.30%
     - 23.8 mV
     - 41.1 mV
     - +2.67%
     - -2.3 mV/us

Regulation and the load step now hold at every point. In the CI run the
power deck of 12.5 us reads an efficiency of 82.8% at 100 mA and 3.3 V with a
window slope of 4.5 mV/us, against 76.8% from the 10 us deck whose window
still rose 22 mV/us, and a controller current of 0.633 mA. The ripple is missed at
tt 3.6 V and at ff_hot, where A cycles carry 2.5 to 2.7% more duty than B
cycles. The start-up deck at tt 2.7 V peaks at 1.492 V with the new network.

3.4 A/B duty difference
-----------------------

The converter bench's A/B duty difference of 5.8 to 10% was wrong. It took the
time pwm spends high within each cycle, but a B pulse straddles the cycle start
and the comparator's 2.3 ns delay moves part of it into the next cycle, which
at a change of position is an A cycle. The post script now counts only cycles
between two of the same position. On the same runs it reads 1.56% at tt 3.3 V
and -0.04% at ss_cold 3.6 V. The sw average over such cycles agrees: 1.532 V
in A cycles and 1.500 V in B cycles at tt, about 1% of VIN.

A debug run of the tt converter with the ramp saved (9 us, schematic) puts
vcen within 2 mV of the centre of the sampled top and valley once the chop
runs, so vcen is not the cause there. The ramp's turns differ instead: it
spends 0.63 to 0.73 ns longer within 0.1 to 0.3 V of the valley than within
the same depth of the top, so an A pulse, which holds the valley, is about
0.7 ns longer than a B pulse for the same vc. At tt 3.3 V the ripple at
150 mA is 13.5 mV with this difference and 9.0 mV at ss_cold 3.6 V without
it. The cycle model, which has symmetric turns, gives 5.8 to 6.8 mV over
3 us windows at tt 3.3 V.

3.5 Whole circuit on the extracted ramp
---------------------------------------

The converter was run on the drawn ramp through signoff/extra/extracted.toml,
which gives the ramp its layout key, so signoff simulates Magic's extraction
in place of the ramp's schematic and wire loads. A short record of 4 us at
tt 3.3 V (three runs side by side) measured the cost first.

.. list-table:: Cost of a 4 us converter record, tt 3.3 V
   :header-rows: 1

   * - Ramp netlist, solver
     - Points
     - Iterations
     - CPU time
   * - schematic, sparse
     - 30,884
     - 103,090
     - 366 s
   * - schematic, KLU
     - not printed
     - not printed
     - 389 s
   * - extracted, sparse
     - 30,213
     - 99,940
     - 500 s
   * - extracted, KLU
     - 30,268
     - 100,110
     - 429 s

The step count does not change, but every point costs more, because the
extraction holds 116 MOS pieces, 108 rppd segments, 28 cap_cmim pieces and
1,718 wiring capacitors where the flattened schematic has 89 MOS devices, 13
resistors and 16 capacitors. Over the whole 20 us deck the cost grew by about 40%: each extracted run took 51 to 56
CPU minutes with seven to nine runs sharing the 8 cores and about 45 with
three, against about 37 in the CI run of the schematic, and the tt 3.3 V run
wrote 172,582 points. Every run at the seven points reached its end. With
14 whole-circuit runs in jaspur.toml that would take .ci/run past its
120-minute limit, so CI keeps the ramp's schematic in the whole circuit and
`make extracted` runs the converter on the extracted ramp at the seven points.
Merging the parallel pieces of each device in the extracted netlist, which
leaves 91 MOS devices, is the next step to bring the cost back.

.. list-table:: Converter runs on the extracted ramp (make extracted), KLU
   :header-rows: 1

   * - Point
     - Error
     - Ripple
     - Step
     - A/B duty difference
     - Schematic ripple, A/B
   * - tt 3.3 V
     - 0.44%
     - 13.5 mV
     - 30.8 mV
     - +0.98%
     - 10.3 mV, +0.15%
   * - tt 2.7 V
     - 0.37%
     - 10.6 mV
     - 32.0 mV
     - +1.04%
     - 8.4 mV, +0.07%
   * - tt 3.6 V
     - 0.46%
     - 14.8 mV
     - 30.3 mV
     - +0.91%
     - 10.8 mV, +0.17%
   * - ss_cold 2.7 V
     - 0.80%
     - 6.6 mV
     - 22.6 mV
     - -0.40%
     - 6.8 mV, -1.10%
   * - ss_cold 3.6 V
     - 1.13%
     - 8.6 mV
     - 20.3 mV
     - -0.78%
     - 8.8 mV, -1.32%
   * - ff_hot 2.7 V
     - 0.21%
     - 18.3 mV
     - 40.9 mV
     - +3.00%
     - 16.7 mV, +2.46%
   * - ff_hot 3.6 V
     - 0.29%
     - 26.3 mV
     - 39.6 mV
     - +3.30%
     - 23.8 mV, +2.67%

Regulation and the load step hold on the extracted ramp, and the power deck
at tt reads an efficiency of 82.4% and a controller current of 0.636 mA. The
drawn ramp moves the A/B duty difference by +0.5 to +1.0% at every point, so
the ripple grows at tt and ff_hot. A run of the tt 3.6 V deck with the ramp,
vcen and vc written out puts the valley turn 0.23 ns shorter than the top
turn (h = 0.2 V), which would favour B, so the turns do not explain the
shift. The ramp's centre and its sampling on the drawn cell (coupling into
vcen and the samplers' switch charge with the drawn wiring) are the first
suspects, not yet measured apart.

3.6 Attempts on the ripple row
------------------------------

The ripple row has been attempted three times. The table gives the ripple
at 150 mA from converter runs of the whole circuit on the schematic ramp.

.. list-table:: Attempts on ripple
   :header-rows: 1

   * - Attempt
     - Change
     - Ripple
   * - 1
     - comp3 first zero at 500 kHz and the deck timeline from the loop's
       settling
     - 13.5 mV at tt 3.3 V, 9.0 to 9.4 mV at ss_cold 3.6 V
   * - 2
     - comparator output held through each chop edge, and a second delay
       stage of 55 fF in the ramp's top turn
     - 6.8 to 10.8 mV at tt and ss_cold, 16.7 and 23.8 mV at ff_hot
   * - 3
     - top turn timed by a current-starved stage biased from the DAC current,
       with a cascoded up diode and a steered trickle
     - ramp bench only, not taken into the whole circuit (section 4)

The row stays pending with 10.8 mV at tt 3.6 V and 23.8 mV at ff_hot 3.6 V on
the schematic ramp. At ff_hot the A/B duty difference of 2.5 to 2.7% carries
the ripple. At tt the difference is only +0.15 to +0.17%, yet the ripple
exceeds the 6.8 mV that the cycle model gives over 3 us windows by about
4 mV, mostly as slow wander (the output averaged over 500 ns still moves
4.6 mV peak to peak at 3.6 V). The model with the ramp bench's per-N
amplitudes or a B offset of 0.4 nV s moves by less than 0.5 mV, so a second
cause at tt is not yet in the model. The model bench's own transistor run at
150 mA, which compares the two over the same cycles, is the next step to
find it.

3.7 A and B pulses for the same vc
----------------------------------

benches/balance.sp runs the ramp and pwmcomp as the analog top wires them,
driven by the co-simulated sequencer through its kit buffers and the chop
and run level shifters, with pwm loaded by the driver's input gates.
benches/balance_post.py times only the ramp-made pwm edges of each cycle, so
chop-made edges drop out, and gives A - B as a share of the period for each
vc level, and for each N at the middle level. The model bench runs the deck
at its corner and VIN, prints its figures (rows ab_balance and ab_balance_n)
and gives the cycle model the amplitude of each N, the ramp top and the
A - B of each N at the middle level.

The first schematic run at tt 3.3 V (three vc levels of 2.2 us from the chop
start at 6.3 us, 13 us in all) cost 330 CPU s (25 CPU s per us, 69,835
points) and read A - B of +1.51 % averaged over N and +1.89 % for one N. A
single B pulse varies by about 1 % of the period from cycle to cycle, and
A pulses by about 0.3 %. A second run with 3 us levels (15.4 us, 408 CPU s)
left only one B cycle of N = 16 at the middle level, because the sequence of
N and chop is the same at every corner. The level times are now placed from
that sequence (model/sequence.py reproduces it).

The first runs inside the model bench (tt, 2.7 and 3.6 V) judged cycles from
the chop start and read only +0.06 to +0.46 % at the first level against
+0.9 to +2.2 % at the later two. The ramp's centre, (top + valley)/2, was
still rising from 1.466 to 1.485 V until about 8.3 us, so the first level
was read before settling. Cycles are now judged from 8.4 us. The next runs
at ss_cold and ff_hot held vc at fixed levels, and at ss_cold 3.6 V the
lowest level (1.22 V) lay below the ramp's valley (1.23 V, top 2.11 V
against 1.99 V at tt), so that level had no pulses and the run failed for
want of cycles. vc is now offset from a bench follower of vcen, so each
level sits at the same duty at every corner, and the middle level reads
40 to 57 % A duty against 1.5 V/VIN.

The table gives the runs of the present deck (`signoff sim
signoff/jaspur.toml model`, schematic). Each balance run simulates 13.6 us
with about 82,000 time points and cost 518 to 552 CPU s on a machine shared
with other runs, about 11 CPU minutes for the whole model bench at one point.

.. list-table:: Balance deck and model bench, schematic
   :header-rows: 1

   * - Point
     - A - B, worst level
     - A - B per N at the middle level (15, 16, 17, 18)
     - Amplitude, mV
     - spur_db
   * - tt 2.7 V
     - +1.40 %
     - +1.41, +1.74, +0.97, +1.18 %
     - 778 to 775
     - 9.62
   * - tt 3.6 V
     - +1.78 %
     - +1.41, +1.79, +0.99, +1.32 %
     - 1,024 to 1,019
     - 9.49
   * - ss_cold 2.7 V
     - -2.11 %
     - -1.16, -0.52, -0.80, -0.36 %
     - 655 to 656
     - 15.26
   * - ss_cold 3.6 V
     - -2.13 %
     - -1.32, -0.61, -0.78, -0.15 %
     - 875 to 880
     - 16.96
   * - ff_hot 2.7 V
     - +4.15 %
     - +4.41, +4.87, +3.64, +3.85 %
     - 905 to 900
     - -1.50
   * - ff_hot 3.6 V
     - +4.58 %
     - +4.47, +4.91, +3.63, +3.90 %
     - 1,194 to 1,187
     - -1.36

The signs and sizes follow the converter bench's closed-loop A/B differences
(A longer at tt and ff_hot, shorter at ss_cold, about half of these open
loop), and the model with them misses spur_suppression at every point. The
chop bench's B offset already holds the comparator's own A/B difference with
an ideal ramp, and the balance deck holds it again, so the model counts that
share twice. It is small against these figures. The clock duty extremes of
49.8 and 50.2 % are not applied, because up comes from the co-simulated
sequencer on ideal clock edges.

4. Ramp cell attempts
=====================

The ramp rows (ramp_match at ss_cold, the mismatch samples) and the settling
from rest were attempted three times, each a ramp bench run on the schematic.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - first cut
     - 19-cell DAC, switched-capacitor reference with two filter poles,
       50 fF vcen samplers, two-sided top restore
     - match 1.10 to 1.22% at tt; vcen 94 to 161 mV low; ss_cold stops with
       a time-step failure at ibp
   * - second cut
     - 150 fF top and valley samplers through transmission gates, shared
       onto a 300 fF vcen capacitor each cycle; 250 fF on ibp
     - vcen 23 to 43 mV low; match 1.06 to 1.62%; ss_cold still stops at
       ibp; kept
   * - third cut
     - filter bypass while run is low, a start-up tail for the reference
       amplifier, the ibp capacitor to avdd, a 0.5 uA bleed on the up-source
       diode leg
     - the reference still needs several microseconds from rest; the ss_cold
       failure moved from 48 ns to 2.45 us but stayed; tt 3.6 V failed;
       reverted to the second cut
   * - fourth cut, continuous-time reference
     - a PMOS-input amplifier and follower force 0.2 avdd onto an rppd, with
       its own 2 pF divider filter; 15 unit cells of 60 um2 switched in the
       drain, binary cells, a 1:1 up mirror kept biased, zero-current
       plateaus at top and valley, a 1.6 pF ramp capacitor, vcen from a
       capacitive divider reset to the top and sampled at the valley; 89 MOS
     - starts from rest with no .ic, reference settled in 0.69 to 0.86 us;
       match 0.23 to 0.75% at every corner and 0.50 to 0.87% over the 20
       mismatch samples; vcen -69 to +46 mV off the centre; up/down 0.990 to
       1.010; top drift up to 39 mV; 124 to 177 uA; kept
   * - fifth cut, mean-value vcen
     - vcen as a three-pole RC of the ramp itself (250 k and 0.36 pF, 150 k
       and 0.6 pF, 150 k and 1 pF), preset while run is low; a cascoded up
       diode; equal dump plateaus at both turns
     - tt 3.3 V: vcen -11.7 mV, up/down 1.012, top 62 mV short before the
       restore; without the valley plateau -9.8 mV, up/down 1.012, and
       -17.6 mV at ff_hot 3.6 V. Not better than the fourth cut, reverted

Five further attempts on vcen and the up/down ratio were made on the fourth
cut (ramp bench, schematic, tt 3.3 V unless given, fixed seed).

.. list-table:: vcen and slope attempts on the fourth cut
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - start
     - fourth cut
     - vcen -13.1 mV, up/down 1.0047 at tt; vcen -69 to +46 mV and up/down
       0.990 to 1.010 over the corners
   * - 1
     - regulated gate for the down cascodes, cascoded up diode, up dump
       gated by up and its delayed copy, a second RC delay, wider restore
     - vcen +26.4 mV, up/down 1.0087, top 111 mV short; the mirror ratio in
       the transient became 1.0002 but the regulation loop was too slow
   * - 2
     - long down cascodes on vcn, a level shift in the up path, narrower
       steering switches
     - vcen +112 mV, up/down 0.988; the dump node swings 2.6 V before the up
       current starts
   * - 3
     - start timing kept, 15 kohm between the up diode and its cascode,
       1 pF on vcn
     - vcen -4.7 mV, up/down 1.0088; the rest is DAC current in the up half,
       from vbn kicked 0.4 to 1.4 mV at each turn by the trickle device
   * - 4
     - 2 pF on vcn, small trickle device, down cascodes 80/1 um
     - up/down 0.995 to 0.999 at every corner, vcen -80 to +116 mV
   * - 5
     - attempt 4 with the down half started about 1 ns later, the vcen hold
       capacitor cut to 0.67 pF to split the sampler charge evenly, the
       divider trimmed to 0.500
     - vcen -22.6 to +34.3 mV, up/down 0.9954 to 0.9991 over the corners,
       top drift up to 51 mV; 20 mismatch samples: match 0.10 to 0.48%,
       up/down 0.987 to 1.016, vcen -13.8 to -3.2 mV

None reached the 0.5 mV and 0.1% targets, and the fourth cut was kept. The
ramp bench judges vcen from 1 us after run, while the top still moves under a
restore that corrects only 25 to 35% of its error each cycle, so its vcen
figure reads the drift more than the settled centre. In the converter, where
the chop starts 4 us after run, the fourth cut's vcen lies within 2 mV of
the centre of the sampled top and valley at tt 3.3 V (section 3.4), and the
A/B duty difference is -0.04% at ss_cold 3.6 V, where the ramp bench reads
-56 mV. The fifth attempt's 0.67 pF hold capacitor would also triple the
step that the comparator's 3.5 to 4 fC of chop-swap charge makes on vcen.
A stronger restore, a dump path of small swing and a sampler with a dummy
switch are the next steps.

The ramp's turns were then measured on the ramp bench with its waveform
written out: the time within 0.2 V of the valley minus the time within 0.2 V
of the top. The top turn is a plateau from up falling to the delayed up
(updd) falling, set by lv gates and an RC. The valley turn lasts until the up
current has recharged y and yd from the dump level, so it follows the up
current instead. A second RC stage (3 kohm, 55 fF) before the last gate of the
up delay lengthens the top turn. It cannot track the valley turn, and it was
sized to split the spread over the corners.

.. list-table:: Valley turn minus top turn, ramp bench, schematic
   :header-rows: 1

   * - Point
     - Fourth cut
     - 55 fF second stage (kept)
     - 73 fF second stage
     - 87 fF second stage
   * - tt 3.3 V
     - +0.78 ns
     - +0.16 ns
     - -0.02 ns
     - -0.14 ns
   * - ss_cold 2.7 V
     - +0.58 ns
     - -0.37 ns
     - -0.63 ns
     - not run
   * - ss_cold 3.6 V
     - not run
     - -0.18 ns
     - not run
     - not run
   * - ff_hot 2.7 V
     - not run
     - +0.98 ns
     - not run
     - not run
   * - ff_hot 3.6 V
     - +1.00 ns
     - +0.53 ns
     - +0.39 ns
     - not run

The cycle model with this difference as a B-cycle offset gives a ripple of
6.8, 9.5, 12.1 and 15.7 mV at 3.3 V for 0, 0.3, 0.6 and 1.0 ns, so the
ripple row needs the two turns within about 0.25 ns at every corner. A turn
that tracks, either a dump path whose swing is small or a top plateau made by
the same recharge as the valley, is the next step. The ramp rows hold with the
second stage: match 0.09 to 0.65% at the five points run.

A third attempt timed the top turn from the DAC current, so that it scales as
the valley turn does. The second RC stage gave way to a current-starved timer
(two DAC units on vbn through a 1:1 lv PMOS mirror charging 33 fF from up),
the up diode gained a cascode copy of Mpc so the up mirror stays 1:1 at 2.7 V,
and the trickle that keeps Mpd biased in the down half was steered between
pd and avdd instead of switched, so vbn takes no kick at the turns. Two causes
showed up in 37 ramp-bench runs. The restore at the top turns about 1% of
up/down ratio error into 0.3 ns, and the cascode and the steered trickle
brought the ratio to 0.999 to 1.0035 at every corner. The result also swings
steeply with whether the ramp overshoots vtop. The valley turn at ss_cold
hardly changes with avdd while the timer scales as 1/avdd, so ss_cold 2.7 V
stayed at -0.25 to -0.46 ns whatever the trickle and timer capacitor.

.. list-table:: Valley turn minus top turn with the current-starved top timer, ramp bench, schematic
   :header-rows: 1

   * - Point
     - Trickle 30 um, timer 4.7 um
     - Trickle 26 um, timer 4.5 um
   * - tt 3.3 V
     - -0.20 ns
     - +0.17 ns
   * - ss_cold 2.7 V
     - -0.46 ns
     - -0.33 ns
   * - ss_cold 3.6 V
     - -0.02 ns
     - +0.03 ns
   * - ff_hot 2.7 V
     - -0.32 ns
     - -0.06 ns
   * - ff_hot 3.6 V
     - +0.23 ns
     - +0.64 ns

ramp_match held at every point (0.13 to 0.85%). The attempt was not taken: it
misses 0.25 ns at two points either way, the trickle returned to avdd raises
the ramp's avdd current at tt from 156 to about 190 uA and to 208 uA at
ff_hot 3.6 V, over its 200 uA share, and the vcen error at ss_cold grew to
-52 to -93 mV. A valley turn that follows avdd at ss_cold as the timer does,
or a timer whose current does not, is what remains.

The fourth cut meets the ramp rows on the schematic, but its vcen and slope
errors are each about a hundred times the 0.1% per-cycle duty budget. The
fifth cut showed that a DC mirror check of the up source reads 1.0000 to
1.0004 at every corner, so the 1.2% left in the transient comes from
elsewhere (the restore device's leakage and the down cascode's drain on the
ramp are the candidates), and that a plain RC mean cannot settle within the
chop's 4 us hold-off while holding the comparator's chop-swap charge below
0.5 mV. A slope servo that trims the up source from the ramp's level just
before the restore, and a comparator that pumps no charge into vcen, are the
next steps.

5. Driver and spur attempts
===========================

The spur row is judged by the model bench, which runs the chop bench at its
corner and feeds its dead times, transition error, B-cycle offset and
chop-edge lead to the cycle model. The table gives the attempts, each at tt
(schematic block runs, model figures).

.. list-table:: Attempts on spur_suppression
   :header-rows: 1

   * - Attempt
     - Change
     - Chop bench (tt)
     - spur_db (model)
   * - 1
     - balanced driver with notch, inverter and RC delay cells; the worst
       block error applied to every transition
     - 2.7 V: d 0.68 ns, td 0.81 ns, vs_err +0.39 nV s
     - 15.0 dB at 2.7 V
   * - 2
     - same driver; the error split into a transition error and a B-cycle
       offset, and the chop-edge lead measured
     - 2.7 V: transition +0.20, B offset -0.08 nV s, lead 0.20 ns
     - 17.0 dB at 2.7 V
   * - 3
     - delay cells matched on both edges, gate buffers skewed to equal
       turn-on and turn-off, notch from copies of the same cells; a 65 fF
       capacitor from ramp to the comparator's ramp-pair tail removes the
       B-cycle offset, tails doubled to 80 uA
     - 2.7 V: d 0.56, td 0.50 ns, transition +0.15, B offset +0.03 nV s;
       3.6 V: transition -0.15, B offset -0.08 nV s
     - 18.6 dB at 2.7 V, 21.5 dB at 3.6 V
   * - 4
     - comp3's first zero at 500 kHz (C1 4.7 pF); the comparator's output
       inverter held off through each chop edge (gn after an A-to-B edge,
       gp after a B-to-A edge) until a delay of two current-starved stages
       on 10 uA copies of the bias runs out, 1.4 to 1.6 ns at every corner
     - 2.7 V: transition +0.05, B offset +0.04 nV s, chop edges 2.726 and
       2.718 ns; 3.6 V: transition +0.08, B offset -0.03 nV s
     - 20.99 dB at 2.7 V

In the fourth attempt both chop edges of pwm are set by the release of the
held output stage, which comes after the first stage has finished its flip at
any duty. Shorting the first-stage outputs at the edge was rejected, because
the output could flip at the start of one chop edge and not of the other. The
starved stages take CS1 larger than CS2, so the B-to-A edge is about 150 ps
faster and offsets the level shifter's slower falling edge, which alone made
the B-to-A edge 86 to 224 ps later at 2.7 V. A second chopped comparator at a
duty of 0.6 in the comparator bench reads 329 ps of chop-edge difference
before and about 0 ps after at tt 2.7 V. The hold costs 45 to 55 ps of
crossing delay (2.82 ns at most against 3 ns) and 2 uA, and a B half-pulse
shorter than the hold, about 1.5 ns, is lost. The chop bench then reads a
transition error of -0.02 to +0.09 nV s and a worst block error within
0.21 nV s at all six points (it was -0.41 to +0.31), and the model bench
reads 20.99, 21.25 and 20.89 dB at tt, ss_cold and ff_hot 2.7 V. With the old
comp3 the same comparator gives 19.95, 20.07 and 19.63 dB in the cycle model,
so both changes are needed at 2.7 V.

The third driver meets its own targets at every corner on the driver bench:
high-side width within 33 ps of pwm, d 0.43 to 0.57 ns, td 0.39 to 0.54 ns,
notch within 34 ps of d + td and gate edges under 1 ns. The remaining error
is in the comparator. At each chop edge the first stage starts and finishes
its flip at levels set by the duty, so the B-to-A edge comes up to 0.35 ns
later than the A-to-B edge at a duty of 0.6 and up to 0.31 ns earlier at
0.45, and every B run gains or loses VIN times that difference. Integrating
pwm instead of sw over the same blocks gives the same error, so it is not the
driver's. Equalising the two first-stage outputs at each chop edge is the next
step. In the CI run the model bench with the third attempt reads 18.59 and
21.53 dB at tt, 19.35 and 20.28 dB at ss_cold and 17.65 and 20.04 dB at ff_hot
(2.7 and 3.6 V),
with transition errors of +0.10 to +0.15 nV s at 2.7 V and -0.15 nV s at tt
3.6 V, so the row stays pending at 2.7 V.

Driver attempts on the driver bench (tt to ff_hot, schematic) before the
third: RC delay cells gave a width error of +305 ps and d of 1.18 ns; a slow
notch path left the notch 443 ps short; larger buffers left width errors of
-102 to 0 ps; a low-threshold second stage cut the width spread to 20 ps but
with a -140 ps offset. The third driver raised the gate-drive current at tt
from 1.97 to 3.17 mA, about 4 mW at 3.3 V, mostly short-circuit current in
the low-threshold stage, and the comparator's current from 143 to 228 uA.

5.1 Ramp layout
---------------

The ramp core is drawn by layout/ramp_layout.py, which reads the ramp's
netlists and writes a Magic layout and its GDS into build/layout. The 15 DAC
units and the four binary sources sit in one row, ordered from the centre
outwards so that every thermometer code is centred, with their switches in
the row below and dummies at both ends and along the source row. Each unit is
drawn as one device, because halves for a two-dimensional centroid cost more
routing and coupling than the row gains. The cell measures 236.0 by 490.3 um.

The judgement of signoff/ramp.toml on the drawn ramp (KLayout DRC of the kit,
Magic extraction, netgen LVS, ramp bench on the extracted netlist) read the
following before CI. DRC found no error, LVS matched 118 devices and 27
ports, and the extraction holds 1,800 fF of wiring. The ramp bench on the
extracted ramp reads 0.081 and 0.554% at tt, 1.212 and 1.152% at ss_cold and
0.247 and 0.325% at ff_hot (2.7 and 3.6 V), and 0.04 to 0.78% over the first
14 of the 20 mismatch samples. A complete run on the layout before the ramp's
second delay stage ended SIGNOFF PASS with the mismatch samples at 0.17 to
0.88%, in 69 CPU minutes. The planted fault, a unit list that starts at 1, is
caught by LVS. Two margins are thin on the extracted ramp. At ss_cold the
restore edge of the bench's last cycle comes 24 ps before the end of the run,
and the top ends 99 to 148 mV off with a drift of 30 to 77 mV, figures that
the ramp bench prints but no row judges. Magic leaves the rppd EXTBlock layer
out of its GDS, so the script adds it over each resistor strip with KLayout.
The whole circuit in jaspur.toml still simulates the ramp's schematic.

6. Crossed corners and restart
==============================

The shortest bench of each block was run once at the crossed corners with
`make crossed` (configuration signoff/extra/crossed.toml): ss at 125 C and
2.7 V with wcs passives, ff at -40 C and 2.7 V with bcs passives, ss at
-40 C with bcs passives and ff at 125 C with wcs passives. The table gives the
runs of the error amplifier, loop, level shifter and first driver (schematic).

.. list-table:: Crossed corners
   :header-rows: 1

   * - Bench
     - ss_hot
     - ff_cold
     - ss_bcs
     - ff_wcs
   * - erramp gain, GBW, phase margin
     - 73.3 dB, 105 MHz, 92 deg
     - 75.1 dB, 230 MHz, 79 deg
     - 75.5 dB, 203 MHz, 82 deg
     - 72.9 dB, 115 MHz, 92 deg
   * - loop phase margin, crossover
     - 75.8 deg, 1.44 MHz
     - 81.8 deg, 0.95 MHz
     - 81.7 deg, 0.95 MHz
     - 76.0 deg, 1.43 MHz
   * - lvlshift delay
     - 1.02 ns
     - 0.45 ns
     - 0.83 ns
     - 0.52 ns
   * - first driver d, td
     - 0.80, 1.13 ns
     - 0.46, 0.52 ns
     - 0.56, 0.79 ns
     - 0.54, 0.46 ns

The present driver, comparator and ramp were run at the same corners
afterwards (schematic).

.. list-table:: Crossed corners of the present driver, comparator and ramp
   :header-rows: 1

   * - Bench
     - ss_hot
     - ff_cold
     - ss_bcs
     - ff_wcs
   * - driver d, td
     - 0.68, 0.59 ns
     - 0.44, 0.41 ns
     - 0.53, 0.39 ns
     - 0.45, 0.54 ns
   * - driver width error, notch - (d + td)
     - +40, -21 ps
     - +5, -13 ps
     - +32, -34 ps
     - -6, +21 ps
   * - pwmcomp delay, slope skew
     - 2.75 ns, 13 ps
     - 2.06 ns, 24 ps
     - 2.25 ns, 9 ps
     - 2.89 ns, 81 ps
   * - pwmcomp chop edges, up and down
     - 2.03, 1.77 ns
     - 1.40, 1.08 ns
     - 1.62, 1.34 ns
     - 1.58, 1.34 ns
   * - ramp match, up/down, vcen error
     - 0.06%, 0.995, -68 mV
     - 0.85%, 0.999, +33 mV
     - 0.51%, 0.983, -12 mV
     - 0.59%, 1.012, -45 mV
   * - ramp reference settling
     - 1,015 ns
     - 614 ns
     - 646 ns
     - 915 ns

With comp3's first zero at 500 kHz, the held comparator output and the
ramp's second delay stage, `make crossed` was run again (schematic). The loop
reads 63.4, 58.4, 58.4 and 63.6 deg of phase margin with 9.5, 17.4, 17.2 and
9.8 dB of gain margin at ss_hot, ff_cold, ss_bcs and ff_wcs, the comparator's
delay is 2.84, 2.09, 2.33 and 2.94 ns with a slope skew of 14, 24, 10 and
81 ps, the ramp match is 0.24 to 0.73% and the reference settles in
1,015 ns at ss_hot. The level shifter and the driver are unchanged and read
as before. One level-shifter attempt at ss_hot was run and not kept: wider
input devices (M3 and M4 at 14 um) slowed the falling edge to 1.09 ns, while
wider strong pull-ups (M11 to M14 at 3 um) with a 3 um output NMOS gave
0.92 ns rising and 0.93 ns falling. It was held back because the comparator's
chop hold is sized to offset the level shifter's present falling-edge delay,
so a faster falling edge would move the chop bench's transition error.

Every amplifier stays stable and every self-biased block starts at the
crossed corners, and the ramp row holds. Four targets are missed there and
listed: the level shifter's 1.02 ns at ss hot (1 ns), the driver's d of
0.68 ns at ss hot (0.6 ns), the comparator's slope skew of 81 ps at ff with
wcs passives (30 ps), and the ramp reference's 1.015 us at ss hot (1 us).

The restart of en into a charged output (`make restart`, configuration
signoff/extra/extracted.toml) runs the whole circuit at 20 mA with the
extracted ramp. en falls at 10 us, once the output has settled after the soft
start, and rises at 11 us, and run follows 32 cycles later, so both switches
stay off for about 3 us. The reference holds 0.75 V throughout, so the loop
restarts from a clamped vc with no soft start. The table gives the run at
each corner's own VIN.

.. list-table:: Restart into a charged output, extracted ramp
   :header-rows: 1

   * - Corner
     - Vout before en falls
     - Lowest Vout
     - Peak after the restart
     - sw peak
   * - tt 3.3 V
     - 1.481 V
     - 1.354 V
     - 1.480 V
     - 3.84 V
   * - ss_cold 2.7 V
     - 1.469 V
     - 1.344 V
     - 1.467 V
     - 3.51 V
   * - ff_hot 3.6 V
     - 1.490 V
     - 1.363 V
     - 1.523 V
     - 3.74 V

The output recovers without a burst of full duty and without overshoot
beyond 23 mV at any corner. Start-up with the amplifier's offset at either
extreme was not run.

7. CI time
==========

A complete .ci/run on a clean clone, on 8 cores, took 62 minutes of wall time
and 413 CPU minutes, against the 30 minutes aimed at and the 120-minute limit,
and ended SIGNOFF FAIL because two pending rows had nothing failing under
them (start-up peak and controller current were met). A second run of the same design, with the crossed-corner and restart runs
sharing the machine, took 74 minutes and 482 CPU minutes and ended SIGNOFF
OPEN.
The 14 whole-circuit runs (7 converter, 6 start-up, 1 power) take nearly all
of it: a converter run of 17.5 us costs 25 to 30 CPU minutes and a start-up
run of 15 us about 22, so the first eight runs in parallel set most of the
wall time. Each deck's `minutes` is about three times its measured run (80,
70 and 50). The crossed-corner and restart runs are make targets outside CI.


With the 20 us converter deck, the 12.5 us power deck and signoff/ramp.toml
run beside signoff/jaspur.toml, a complete .ci/run on a clean clone of commit
0ae015c took 96 minutes of wall time and 669 CPU minutes, and ended
SIGNOFF OPEN for jaspur.toml and SIGNOFF PASS for ramp.toml. The ramp
configuration took 40 minutes beside the first wave of whole-circuit runs and
halved their speed while it ran. The converter runs took about 37 CPU
minutes each, and the power run only starts once a slot frees after the
converters, so it ends last. The deck limits are 100, 70 and 60 minutes.

The same design on a clean clone of commit b589a5c took 90 minutes of wall
time and 606 CPU minutes, with the same figures, SIGNOFF OPEN for
jaspur.toml and SIGNOFF PASS for ramp.toml (33 minutes). That commit listed
the power bench before the start-up bench, yet the seven converter runs and
one start-up run filled the first wave again and the power run started after
the other start-up runs and ended last, about 25 minutes after the
converters. signoff seems to start runs in the order of their `minutes`
(100, 70 and 60), so the listing was put back as it was.

With the balance deck inside the model bench (about 11 CPU minutes at each
of its six points) and the first cuts of the differential ramp and
comparator netlisted but not simulated, a complete .ci/run on a clean clone
of commit 37f952c took 60 minutes of wall time and 452 CPU minutes, and
ended SIGNOFF OPEN for jaspur.toml and SIGNOFF PASS for ramp.toml. Every
figure that the earlier runs also made came out the same, since the seeds
are fixed. The run took 30 minutes less than that of b589a5c on the same
design, with 154 fewer CPU minutes, although the model bench now costs
more. The cause was not looked into, and the machine was a fresh one.

A complete .ci/run on a clean clone of commit beab6a2, with the ramp's
10-bit DAC and the balance deck of the differential core in the tree but
outside CI, took 62 minutes of wall time and ended SIGNOFF OPEN for
jaspur.toml and SIGNOFF PASS for ramp.toml. Its open rows read the same figures
as on 37f952c, and the other figures were not compared. Its CPU time was
not recorded.

With the differential core in the analog top on the sparse solver, a
complete .ci/run on a clean clone of commit 4d00352 took 89 minutes of wall
time and 636 CPU minutes (section 9.6), against 60 minutes and 452 CPU
minutes for the single-ended top. The deck limits are 150, 90, 90 and 60
minutes for the converter, start-up, power and model benches.

8. Differential ramp
====================

The differential ramp of the architecture is drawn as a first cut beside the
single-ended ramp, which the analog top still uses. spice/ramp_diff.spice
joins the reference to a 10-bit steered DAC (spice/ramp_dac.spice) and three
leaves: ramp_bridge (the switch bridge across two anti-parallel cap_cmim
halves, with a cascode that keeps the DAC node still and a bleed across the
capacitor), ramp_cm (a stiff common-mode node at 0.378 avdd that the bridge
connects to the side that is not falling, and the cascode bias) and
ramp_centre (an input chopper on the bridge's own gate lines, a 2 uA sense
pair, an output chopper, a 0.47 pF integrator and a correction pair that
injects no common-mode current). One DAC against a stiff node was chosen over
a PMOS source DAC with a common-mode loop, because the held side then carries
exactly the DAC current on the same edge, so no code step lags.
benches/ramp_diff.sp drives the two bridge lines from two kit sg13g2_dfrbp_1
at transistor level, the odd-N turn through a kit mux that selects the
inverted clock, and loads each ramp node with a 5/0.45 um PMOS gate.
benches/ramp_diff_post.py reads A - B for the same threshold on r at three
duties, the mean of r and the amplitude of each N, from 4 us after run,
because the chop starts 64 cycles after run. The working configuration is
signoff/extra/ramp_diff.toml. The sequencer still drives the 8-bit table of
the single-ended ramp, so the bench makes the 10-bit lines itself.

8.1 Attempt 1
-------------

The table gives the first cut (`signoff sim signoff/extra/ramp_diff.toml
ramp_diff`, schematic, about 330 CPU s and 48,000 to 52,000 points a run).

.. list-table:: Differential ramp, first cut, schematic
   :header-rows: 1

   * - Point
     - Vpp, mV
     - match_pct
     - mean of r, mV
     - A - B, worst level
     - A - B, worst N
     - avdd current
   * - tt 3.3 V
     - 971
     - 0.52
     - 10.6
     - -1.66 %
     - -1.92 %
     - 162 uA
   * - ss_cold 2.7 V
     - 643
     - 0.69
     - 7.9
     - -0.07 %
     - -1.86 %
     - 125 uA
   * - ss_cold 3.6 V
     - 901
     - 0.54
     - 12.8
     - -1.57 %
     - -2.28 %
     - 167 uA
   * - ff_hot 2.7 V
     - 937
     - 0.39
     - 2.0
     - -0.03 %
     - -0.26 %
     - 142 uA
   * - ff_hot 3.6 V
     - 1,243
     - 0.55
     - 3.6
     - -0.24 %
     - -0.36 %
     - 182 uA
   * - tt 3.3 V, clock duty 49.8 %
     - 971
     - 0.52
     - 11.4
     - -1.83 %
     - -2.10 %
     - 162 uA
   * - tt 3.3 V, clock duty 50.2 %
     - 971
     - 0.52
     - 9.9
     - -1.51 %
     - -1.79 %
     - 162 uA

The ramp holds r within 1 to 4 mV while run is low, and the current stays
under 200 uA, but A - B and the amplitude match miss at every point. The
cause is the kept DAC unit, which cuts its current with a switch in the
drain. An off unit's drain falls to 0 V and is recharged from the ramp when
the unit turns on. The code changes about 0.35 ns before the bridge turns,
so that charge always leaves ramp_n at a top turn: 0.64 mV per um of switch
width, about 15 fC per 16-LSB unit, with a correlation of 0.96 over 20
transitions. It gives a mean of +5 to +10 mV, about 0.6 % rms per cycle and
a per-N A - B, since N = 15 is always entered by turning units on, and the
centring loop can remove none of it. The integrator (about 1.4 us) has also
not settled by the window, which starts 1 us after run. The binary cells
measure 7.86, 1.85 and 0.90 LSB for 8, 2 and 1, which spreads code times N
by 0.28 %, and r steps about 40 mV towards zero at every turn from the
capacitance that swings there, which is symmetric between the halves.
Earlier versions of the same cut read -2.76 % (the output chopper swapped
nodes at different voltages, so the loop ran the wrong way) and -1.33 % (an
unchopped offset from the mirrors' unequal drain voltages, now cascoded).

8.2 Comparator with a precharged swap
-------------------------------------

xschem/pwmcomp_diff.sch is the comparator for the differential ramp, also
beside the present one and not yet in the analog top. Two NMOS pairs of
2/0.45 um with 60 uA tails share 27 kOhm rppd loads, one comparing vc with
vrefc and the other the ramp gates g2a and g2b, so k is about 1. NMOS pairs
were taken because a PMOS pair has no tail headroom at a common mode of
1.35 V at 2.7 V and -40 C. About 0.75 uA of hysteresis is steered into the
first stage, and a PMOS second stage, an inverter, a holding latch and an
output inverter follow. Two unity-gain buffers of 20 uA on ramp_p and ramp_n
precharge the gates through their own switches, and half-size dummies on g2a
and g2b take back the charge that a precharge switch leaves. The gates leave
their ramp nodes about 1.8 ns after pre rises and join the new nodes about
2 ns after the chop edge, so the window is centred on the ramp top, and pwm
is held from pre until about 2.4 ns after the edge. vrefc is meant to be
avdd/2 from the reference that sets the ramp's common mode.

benches/pwmcomp_diff.sp runs three copies of the comparator on floating
cap_cmim pairs charged by bench currents reversed at the turns (the sequence
A A B B A B A A with pre, the same with pre held low, and chop held low as
the reference), vc through 1 kOhm and the driver's input gates as the load.
The table gives its figures (`signoff sim
signoff/extra/pwmcomp_diff.toml pwmcomp_diff`, schematic, about 200 s and
24,000 points a run).

.. list-table:: Comparator with a precharged swap, schematic
   :header-rows: 1

   * - Figure
     - tt 3.3 V
     - ss_cold 2.7 V
     - ff_hot 3.6 V
     - Target
   * - charge per chop change, worst of 16
     - 0.034 fC
     - 0.096 fC
     - 0.103 fC
     - 0.1 fC
   * - the same with a plain swap
     - 6.58 fC
     - 4.97 fC
     - 7.65 fC
     -
   * - delay rise and fall at N = 17
     - 2.46 and 2.42 ns
     - 2.68 and 2.58 ns
     - 2.59 and 2.54 ns
     - 3 ns
   * - fall minus rise spread over the four slopes
     - 26 ps
     - 10 ps
     - 38 ps
     - 30 ps
   * - chop-made edge against ramp-made edge, worst
     - 162 ps
     - 116 ps
     - 215 ps
     - 50 ps
   * - A - B of the comparator alone
     - 0.011 %
     - 0.005 %
     - 0.015 %
     - 0.05 %
   * - avdd current
     - 241 uA
     - 222 uA
     - 252 uA
     - 300 uA

The swap first moved 0.35 fC with the window inside pre, because the buffers
then supplied the gates' displacement charge that the ramp would otherwise
give; centring the window on the top, a 50 fF pole on each buffer and the
dummies brought it to the table's figures (0.12 to 0.15 fC without the
dummies). The chop-edge miss is the spread of the ramp-made delay over N
(about 110 ps) plus a release gap of the output hold that moves from -50 ps
at tt to +150 ps at ff_hot, which a fixed release delay cannot follow. A B
half-pulse shorter than about 2.4 ns is lost. Hysteresis, offset samples and
the other VIN points are not run.

8.3 Attempt 2
-------------

The second attempt replaces the switched DAC units by steered ones, so no
source drain moves at a code change. ramp_sunit keeps its 12/5 um source
always on, as 16 fingers of 0.75 um, and a pair of 2/0.13 um switches sends
its current either to the bridge's DAC node or to a dump node, which a copy
of the bridge cascode (20/0.45 um, gate and drain on vcm) holds at the same
level. ramp_sbinary builds 8, 4, 2 and 1 from the same finger, so the weights
are exact ratios. The centring integrator went from 5.6 to 1.4 pF (about
0.35 us), and the bench now runs 82 cycles, the first 66 as before, so that
it can be judged 2 us after run as well as 1 us. vcm now carries a constant
current, and its ripple per cycle fell from about 2.5 mV to 0.2 mV.

.. list-table:: Differential ramp, steered DAC, schematic
   :header-rows: 1

   * - Point
     - Judged from run
     - match_pct
     - mean of r, mV
     - A - B, worst level
     - A - B, worst N
     - avdd current
     - CPU s, points
   * - tt 3.3 V
     - 1 us
     - 0.130
     - -9.24
     - 1.43 %
     - 1.75 %
     - 194 uA
     - 386, 50,088
   * - tt 3.3 V
     - 2 us
     - 0.129
     - -5.11
     - 0.52 %
     - 0.76 %
     - 194 uA
     - 482, 61,956
   * - ss_cold 2.7 V
     - 1 us
     - 0.633
     - -7.48
     - 1.30 %
     - 2.06 %
     - 148 uA
     - 380, 47,830
   * - ss_cold 3.6 V
     - 1 us
     - stopped at 1.54 us, time step too small at avdd_l while run is low
     -
     -
     -
     -
     - 135, 16,494
   * - ff_hot 2.7 V
     - 1 us
     - 0.197
     - -6.50
     - 1.05 %
     - 1.33 %
     - 171 uA
     - 369, 51,947
   * - ff_hot 3.6 V
     - 1 us
     - 0.132
     - -5.78
     - 0.69 %
     - 0.86 %
     - 221 uA
     - 429, 52,054

The amplitude match at tt is four times better than in the first cut, and
A - B now follows the mean of r at about -0.16 % per mV, so what is left is
the centring loop's error and settling, not DAC charge. The loop rings with
the smaller capacitor (+36 mV, 0 at 0.5 us, -10 mV at 1.2 us, then a slow
tail), so the 1 us window opens at its worst point. A zero in the integrator
(about 200 kOhm of rppd in series) is the next step, but the sense current
swings about 2 uA within each cycle, which already puts about 44 mV of
ripple on the integrator. A run of ss_cold 3.6 V with method=gear, in a copy
of the deck, reached its end and read 0.10 % and 0.53 % at 2 us; the deck as
committed still stops there. The DAC now draws its full current all the
time, which takes ff_hot 3.6 V to 221 uA against 200 uA. At ss_cold 2.7 V vcm
sits at 1.02 V, so the DAC node under the cascode has little headroom and the
amplitude rises 1.1 % from N = 15 to 18, inferred from the tt node voltages
and not measured there. A cascode of 2 um instead of 20 um read 0.39 % and
0.66 % at tt (2 us) in a copy, but leaves the dump-side drain near the edge
of saturation, so it was not taken. Two attempts are recorded, and the
differential ramp is not yet wired into the analog top.

8.4 Attempt 3
-------------

The third attempt damps the centring loop, gives the DAC node headroom at
ss_cold, holds the bridge in a cleaner way while run is low, and moves the DAC
to the exact 10-bit table. The loop was a double integrator: the floating
capacitor integrates the correction current and the integrator integrates
the sensed sign of r, so it rang with no zero. A bleed of about 170 kOhm
(rppd 0.5/330 um) across the ramp capacitor now gives the proportional term
(about 0.36 us with the capacitor). It is half-wave symmetric, so it does not
part A from B, and its effect on the amplitude from N = 15 to 18 is about
0.025 %. With the bleed alone the loop was overdamped and still read -0.7 mV
of mean 4 us after run, so the integrator went from 1.4 to 0.47 pF. The
bridge cascode and the dump cascode now take their gate from a replica in
ramp_cm that sits 0.23 avdd below vcm, which raised the DAC node at ss_cold
2.7 V from 0.16 V to 0.49 V. While run is low the cascode's gate is pulled
low and idac is tied to idump, so idac no longer drops 0.8 V when run rises
and the first cycle starts 1 to 8 mV off centre instead of 35 mV. The sense
pair's stacked diode loads became single diodes with their own bias stacks,
because at ss_cold 2.7 V the stacks cut off the sense PMOS near the valley,
and the loop then saw only a band of r (it read -1.38 % there). A bias
device of about 7 uA in ramp_cm was removed, since the steered DAC keeps its
follower on by itself.

At ss and -40 C the bench stopped with a NaN in three of four runs with a
0.25 ns step limit, with gear as well. Each stop fell 0.43 ns after a rising
clock edge, on the flip-flops' clock edge and away from any turn or code step,
and the same time point with two different ramp circuits, so the cause most
likely lies in the kit flip-flops at -40 C. The device was not found. The
bench now limits its step to 0.1 ns, with the reason beside the line, and
every corner reaches its end.

The 10-bit table 12240/N (816, 765, 720 and 680) is exact at every N, where
the 8-bit table left N = 15 short by 0.12 % (163 times 15 is 2445 against
2448). Every code holds 672 LSB, so 42 of the 51 units of 16 LSB never
switch and are drawn as one fixed base (ramp_sbase). Nine steered units and
the binary cells take the rest, on 13 lines instead of 19. The 2 LSB cell is
used by no code of the table but keeps the binary cell complete. Every cell is
built from one finger of 1.2/10 um, and the 2 and 1 LSB cells use that finger
at twice and four times the length, a weight error of a few percent that is
0.01 % of a code. The idac node moves about 13 mV between codes 816 and 680
with the cascode's gate-source voltage. With 5 um sources this moved the
current times N of the four codes by +-0.05 % (0.6 um fingers, tt, DC), and
with 10 um by +-0.022 %. benches/ramp_dac.sp steps one DAC through the four
codes at its operating point, loaded by the bridge, so that a mismatch
sample compares its own codes. The table gives its figures (`signoff sim
signoff/extra/ramp_diff.toml ramp_dac`, schematic, a few seconds a run).

.. list-table:: Ten-bit DAC, current times N of each code against the mean of the four, schematic
   :header-rows: 1

   * - Point
     - N = 15
     - N = 16
     - N = 17
     - N = 18
     - DAC node, lowest
     - Current at N = 16
   * - tt 3.3 V
     - -0.017 %
     - -0.005 %
     - +0.006 %
     - +0.016 %
     - 0.52 V
     - 57.8 uA
   * - ss_cold 2.7 V
     - -0.027 %
     - -0.010 %
     - +0.010 %
     - +0.027 %
     - 0.49 V
     - 43.8 uA
   * - ss_cold 3.6 V
     - -0.020 %
     - -0.008 %
     - +0.008 %
     - +0.021 %
     - 0.57 V
     - 57.3 uA
   * - ff_hot 2.7 V
     - -0.024 %
     - -0.005 %
     - +0.008 %
     - +0.021 %
     - 0.44 V
     - 52.0 uA
   * - ff_hot 3.6 V
     - -0.016 %
     - -0.003 %
     - +0.005 %
     - +0.014 %
     - 0.53 V
     - 67.7 uA

Over 20 fixed-seed mismatch samples at tt 3.3 V the worst code reads
0.064 % (sigma 0.017 %), within the 0.1 % that the ramp row allows.

The table gives the ramp bench on the circuit as committed (`signoff sim
signoff/extra/ramp_diff.toml ramp_diff`, the VIN ends with `--at`,
schematic, judged from 4 us after run over 38 cycles). The same loop with the
8-bit table read A - B of -0.26 % (tt), 0.15 and 0.17 % (ss_cold) and 0.04
and -0.06 % (ff_hot), worst N 0.10 to 0.52 %, and 194 to 220 uA. A run costs
about 830 to 920 CPU s and 129,000 to 135,000 points.

.. list-table:: Differential ramp, attempt 3 with the 10-bit DAC, schematic
   :header-rows: 1

   * - Point
     - A - B, worst level
     - A - B, worst N
     - A - B rms per cycle
     - match_pct
     - worst cycle mean of r
     - Vpp
     - avdd current
   * - tt 3.3 V
     - -0.135 %
     - -0.237 %
     - 0.283 %
     - 0.030
     - 2.5 mV
     - 874 mV
     - 161 uA
   * - ss_cold 2.7 V
     - 0.076 %
     - 0.200 %
     - 0.388 %
     - 0.042
     - -1.9 mV
     - 602 mV
     - 129 uA
   * - ss_cold 3.6 V
     - 0.084 %
     - 0.376 %
     - 0.443 %
     - 0.039
     - -3.0 mV
     - 789 mV
     - 165 uA
   * - ff_hot 2.7 V
     - 0.030 %
     - 0.106 %
     - 0.147 %
     - 0.082
     - -1.3 mV
     - 874 mV
     - 144 uA
   * - ff_hot 3.6 V
     - -0.064 %
     - -0.109 %
     - 0.162 %
     - 0.078
     - 1.7 mV
     - 1,142 mV
     - 183 uA

The avdd current fell by about 35 uA, because the steered DAC draws all of
its cells all the time and the 10-bit DAC has 166 of the old LSB in all
against 255. The amplitude match holds at tt and ss_cold, but at ff_hot the
swing rises about 0.15 % from N = 15 to 18 against a DAC that reads +-0.02 %
at its operating point, so the rest comes from the ramp's turns. A - B is
within 0.05 % only at ff_hot 2.7 V, and the worst N misses at every point.
The largest per-N term is an offset of the mean of r that follows the code,
about +0.09 mV per 8-bit LSB at tt, which appears as a step at each code
change. Delaying the code lines by 0.8 ns in a copy did not remove it, so
the flip-flop and shifter lead of the code over the turn is not its cause.
The remaining candidate is the charge of the DAC node: it moves about 13 mV
between codes 816 and 680, and the switches of the steered cells sit in
their linear region (at tt the base's source drain sits 8 mV below the DAC
node), so the large source drains follow the node, and their charge passes
through the cascode into the ramp at each code change, an offset that
depends only on the code. Switches held in
saturation by a lower gate level, or a regulated cascode, would keep that
charge in the DAC. Any gain mismatch between the two paths after the output
chopper is not chopped either: 1 % gives about 2 mV of mean, so those paths
must match within about 0.14 %, and no mismatch run was made. A fully
differential chopped integrator removes that term. The bench reads A - B on
an ideal threshold of r, so the comparator's part is in section 8.6. Three
attempts are recorded, and the ramp row stays pending with the figures of
this table.

8.5 Comparator release from a replica
-------------------------------------

The fixed release of the output hold (10 uA into 11.4 fF, tripping at the NMOS
threshold) got later as avdd rose while the comparator got faster, so at the
VIN ends the chop-made edges landed 421 ps (ss_cold 3.6 V) and 515 ps (ff_hot
2.7 V) from the ramp-made ones. The hold is now released by a replica: a
scaled copy of the comparator's first and second stages and a minimum
inverter, with its inputs on vrefc, into which a current step is switched at
the chop edge. The old state gets half the current of the new one, from a
long PMOS source, so the step rises with avdd and falls when hot, as the
ramp-made delay does, and pwm is held from pre until the replica has decided.
The replica adds about 50 uA. About 100 fF of cap_cmim on ibp and on the
starved chop delay's bias stop the chain from kicking the bias at each chop
edge, which had made the A to B and B to A releases differ by about 200 ps,
and the hold inverter's length went from 2 to 1 um so that both chop-made
edges come out alike. The table gives the figures (`signoff sim
signoff/extra/pwmcomp_diff.toml pwmcomp_diff`, the VIN ends with `--at`,
schematic, 157 to 191 CPU s and 21,500 to 25,200 points a run; the log holds
the CPU line of three of the four N, so the full figure is about a third
higher).

.. list-table:: Comparator with a replica release, schematic
   :header-rows: 1

   * - Figure
     - tt 3.3 V
     - ss_cold 2.7 V
     - ss_cold 3.6 V
     - ff_hot 2.7 V
     - ff_hot 3.6 V
     - Target
   * - chop-made edge against ramp-made edge, worst
     - 89 ps
     - 227 ps
     - 106 ps
     - 159 ps
     - 182 ps
     - 50 ps
   * - the same with the fixed release
     - 162 ps
     - 116 ps
     - 421 ps
     - 515 ps
     - 215 ps
     -
   * - charge per chop change, worst of 16
     - 0.037 fC
     - 0.077 fC
     - 0.032 fC
     - 0.142 fC
     - 0.103 fC
     - 0.1 fC
   * - fall minus rise spread over the four slopes
     - 33 ps
     - 17 ps
     - 34 ps
     - 26 ps
     - 43 ps
     - 30 ps
   * - delay rise and fall at N = 17
     - 2.46 and 2.42 ns
     - 2.69 and 2.58 ns
     - 2.32 and 2.31 ns
     - 2.98 and 2.80 ns
     - 2.60 and 2.54 ns
     - 3 ns
   * - avdd current
     - 276 uA
     - 251 uA
     - 272 uA
     - 275 uA
     - 294 uA
     - 300 uA
   * - A - B of the comparator alone
     - 0.008 %
     - 0.003 %
     - 0.008 %
     - 0.010 %
     - 0.008 %
     - 0.05 %

The chop-edge target is still missed at every point. The ramp-made delay
itself spreads 105 to 145 ps over N, about 80 ps of it from the second stage
slewing its output from the rail and 30 ps from the hysteresis, and no
release can follow a spread that depends on the slope. The replica follows
avdd but runs about 150 ps early at ss_cold and 100 ps late at ff_hot. The
fixed release read 0.161 fC at ff_hot 2.7 V as well. The slope spread rose at
tt and ff_hot 3.6 V with the core unchanged, for a reason not found. At 294 uA
the comparator meets its own 300 uA but not the 280 uA that the controller
budget gives it. At tt and N = 17, a B half-pulse at the start of a run is
kept from between 3 and 4 ns (2 to 3 ns with the fixed release), and one at
the end of a run is lost below about 5 ns and kept at 7 ns in both, because
pwm is frozen from pre, 3.9 ns before the edge. Kept half-pulses near the edge
come out 0.3 to 0.6 ns too wide. Four other releases were tried in copies and
dropped: the ramp pair's tail frozen and released at the edge (1.1 to 1.6 ns
short of the ramp-made delay, moving 200 ps with avdd and temperature), an
rppd charged from avdd (moved 0.86 ns between the corners with the passives),
a replica driven from the bias mirror (followed avdd the wrong way) and a
replica with a symmetric step (the best range, 165 ps at N = 17, until its
wire loads moved it 250 ps late). A latch load in the second stage, a
cross-coupled boost and an output clamp did not shrink the spread over N. A
faster regenerative core is the next step. Hysteresis, offset samples and
the half-pulse limits at the other corners are not run, and the replica's
timing depends on a few fF, so it needs the layout.

8.6 Balance deck of the differential core
-----------------------------------------

benches/balance_diff.sp joins the differential ramp and pwmcomp_diff as the
analog top will wire them, and reads the figure that the spur row depends on:
A - B at pwm for the same vc, after settling. The bridge's two sides, chop and
pre come from four kit sg13g2_dfrbp_1 at transistor level on one bench clock
(duty from the corner, 49.8 and 50.2 % as two runs), chop, pre and run through
lvlshift, the 13 DAC lines through 500 Ohm and kit buffers. N and chop follow
the project's fixed sequence, pre is high for the last clock period before
each chop change, and the chop starts 65 cycles after the cycle in which run
rises (6.26 us), where judging starts. vc steps through three levels through
1 kOhm (the duty 1.5 V/vdd and 0.12 below and above it on the amplitude
vpp_share times vdd, 0.303 at tt and ff_hot and 0.21 at ss_cold, because a
fixed vdd/3.3 put the upper level's A pulse across the cycle edge at ss_cold).
vrefc comes from an rppd divider of avdd with a cap_cmim, and pwm is loaded
by the driver's input gates. benches/balance_diff_post.py takes cycles() and
figures() from the single-ended balance deck's post script with r = ramp_p -
ramp_n. Every run simulates 10.57 us and judges 62 cycles, with 2 A and 2 B
cycles of every N at the middle level and at least 4 of each side at the
others. Measured on short copies, a run costs about 190 CPU s and 14,600
points per simulated us, 1,980 to 2,080 CPU s in all (`make balance-diff`,
`minutes` 100).

The table gives the runs. The first four were made on the ramp of attempt 2
and the comparator with the fixed release, two on the ramp of attempt 3 with
the 8-bit table and a comparator netlist between the two releases, and the
last on the circuit as committed (ramp of attempt 3 with the 10-bit DAC,
comparator with the replica release).

.. list-table:: Balance deck of the differential core, schematic
   :header-rows: 1

   * - Run
     - Circuit
     - A - B, worst level
     - A - B, worst N
     - A - B at the low, middle and high level
     - Vpp
     - CPU s, points
   * - tt 3.3 V, duty 49.8 %
     - attempt 2, fixed release
     - -0.637 %
     - -0.420 % (N = 15)
     - -0.64, -0.10 and -0.16 %
     - 862 mV
     - 2,039, 154,120
   * - tt 3.3 V, duty 50.2 %
     - attempt 2, fixed release
     - -0.634 %
     - -0.339 % (N = 15)
     - -0.63, -0.04 and -0.10 %
     - 862 mV
     - 2,063, 154,463
   * - ff_hot 3.6 V, duty 50.2 %
     - attempt 2, fixed release
     - -0.345 %
     - -0.310 % (N = 15)
     - -0.35, -0.06 and +0.11 %
     - 1,124 mV
     - 2,084, 158,704
   * - ss_cold 2.7 V, duty 50.2 %
     - attempt 2, fixed release
     - no A cycle at the upper level (vpp_share not yet set)
     -
     - -0.45 and -1.24 %, none
     - 567 mV
     - 1,984, 145,214
   * - ss_cold 2.7 V, duty 50.2 %
     - attempt 3, 8-bit table
     - -0.330 %
     - -0.490 % (N = 15)
     - -0.09, -0.02 and -0.33 %
     - 603 mV
     - 1,986, 145,266
   * - ff_hot 3.6 V, duty 49.8 %
     - attempt 3, 8-bit table
     - -0.324 %
     - -0.266 % (N = 15)
     - -0.32, -0.05 and -0.01 %
     - 1,112 mV
     - 2,076, 158,336
   * - tt 3.3 V, duty 50.2 %
     - attempt 3, 10-bit DAC, replica release (as committed)
     - -0.253 %
     - +0.269 % (N = 18)
     -
     - 870 mV
     - 1,932, 153,885

Every run misses 0.05 %, and the committed circuit reads -0.25 % at tt.
Three causes were seen in the waveforms of the earlier runs. First, the
chop swap is not clean when the comparator is wired to the ramp: r steps
1.2 to 2.4 mV more at a top with a chop change than at one without, in both
directions, about 2 to 3.5 fC on the ramp capacitor against the 0.1 fC that
the comparator moves on its own bench. A cycles after a change are about
0.46 % narrower than A cycles after none, and B cycles 0.32 % wider. The chop
edge comes 0.08 to 0.17 ns before upa falls, but the ramp top comes 0.37
(ff_hot), 0.51 (tt) and 0.86 ns (ss_cold) after it, so the precharge window
sits up to about 1 ns off the top, by a different amount at each corner.
Second, the centring loop is not settled when the chop starts: the mean of r
reached zero only about 3.5 us after run, jumped to +3.6 mV when the chop
started, swung to -3.2 mV about 2 us later and settled 2.5 us after the
chop start, and the lower level, the first 0.6 us after the chop start,
reads that kick. Third, each cycle's width varies by 0.2 to 0.5 % rms at the
middle level, against the 0.1 % rms budget, in line with the ramp's per-N
offset of section 8.4. On the first circuit at ss_cold each 0.098 V step of
vc moved the duty by 23 and 30 % against 17 % for a gain of 1 (about 1.1 at
tt). The next steps are a precharge window that follows the ramp's own top,
a loop that has settled before the chop starts, and the DAC charge of
section 8.4. On the committed circuit only tt at 50.2 % was run, and no run
covers the other VIN points or mismatch samples.

9. Differential core in the analog top
======================================

The analog top now carries the differential ramp (spice/ramp_diff.spice over
its 10-bit DAC) and pwmcomp_diff in place of the single-ended ramp and
pwmcomp, with pwmref, an rppd divider at half avdd with a cap_cmim, as the
comparator's reference vrefc. The sequencer drives the 13 DAC segment lines,
the bridge's two sides upa and upb from two matched flip-flops, and pre, each
through a kit buffer. The three attempts of section 8 left the A - B rows
missed on the core's own benches, and the core was put into the top so that
the rest of the specification is built around it. The rows that judge A - B
stay pending.

9.1 Cost of a whole-circuit run
-------------------------------

Before the decks were changed, a 4.2 us record of the converter deck at tt
3.3 V (reference and load as in the converter deck, run at about 2.1 us) was
run on the present top and on a scratch copy of the top with the
differential core, whose sequencer lines were mapped from the single-ended
sequencer's outputs (signoff sim, schematic, one thread each, two or three
runs sharing the machine). Each run stopped at 4.2 us on a load source that
the shortened deck had made non-monotonic, so the figures cover the start,
run and the first 2.1 us of switching.

.. list-table:: Whole circuit, 4.2 us at tt 3.3 V, schematic
   :header-rows: 1

   * - Top
     - Solver, step limit
     - CPU s
     - Points
     - ms per point
   * - single-ended ramp, pwmcomp
     - sparse, 0.25 ns
     - 262
     - 33,200
     - 7.9
   * - differential ramp, pwmcomp_diff
     - sparse, 0.25 ns
     - 395
     - 31,441
     - 12.5
   * - differential ramp, pwmcomp_diff
     - KLU, 0.25 ns
     - 342
     - 31,451
     - 10.9
   * - differential ramp, pwmcomp_diff
     - KLU, 0.4 ns
     - 328
     - 25,997
     - 12.6

The differential core has about 320 MOS devices against about 150 for the
single-ended ramp and its comparator (pwmcomp_diff alone has 155), so a
point costs 1.6 times as much. KLU takes 13 % off. A 0.4 ns step limit
saves 17 % of the points but only 4 % of the time, because each point then
takes more iterations, so the 0.25 ns limit stays.

A full `signoff run` of signoff/jaspur.toml with KLU set (schematic, 5,295 s
for the spec group on 8 cores) ended two of its 20 whole-circuit and
balance runs in "timestep too small" at a kit buffer of the sequencer's
outputs: the start-up deck at tt 3.6 V at 13.47 us on node upb, and the
balance deck in the model bench at tt 3.6 V at 9.08 us inside the unit8
buffer, each with a step of 3e-22 s. No run of the single-ended top with the
sparse solver ever stopped so, so signoff/jaspur.toml stays on the sparse
solver, and a whole-circuit run costs about 1.5 times what it did.

9.2 Crossed corners of the new blocks
-------------------------------------

The comparator's own bench (benches/pwmcomp_diff.sp), the short ramp bench
(benches/ramp_match.sp) and the loop bench, whose vc now works about half
avdd, were run once at the four crossed corners (`signoff sim
signoff/extra/crossed.toml pwmcomp_diff ramp_match loop --corner
ss_hot,ff_cold,ss_bcs,ff_wcs`, schematic). The other blocks did not change
and were not run again. Every run reached its end.

.. list-table:: New blocks at the crossed corners, schematic
   :header-rows: 1

   * - Figure (target)
     - ss hot 2.7 V
     - ff cold 2.7 V
     - ss, bcs passives
     - ff, wcs passives
   * - Comparator charge per chop change (0.1 fC)
     - 0.296 fC
     - 0.111 fC
     - 0.077 fC
     - 0.165 fC
   * - Chop-made against ramp-made edge (50 ps)
     - 704 ps
     - 149 ps
     - 345 ps
     - 358 ps
   * - Comparator slope skew (30 ps)
     - 14 ps
     - 25 ps
     - 24 ps
     - 55 ps
   * - Comparator rise delay at 30 mV/ns (3 ns)
     - 3.66 ns
     - 2.20 ns
     - 2.66 ns
     - 2.71 ns
   * - Comparator avdd current (300 uA)
     - 262 uA
     - 257 uA
     - 235 uA
     - 308 uA
   * - Ramp amplitude match (5 %, 0.05 % aimed)
     - 0.18 %
     - 0.16 %
     - 0.07 %
     - 0.24 %
   * - Loop phase margin at 150 mA (45 deg)
     - 63.4 deg
     - 58.4 deg
     - 58.4 deg
     - 63.6 deg

The comparator works at every crossed corner, but misses its chop-edge and
charge targets there as it does at the locked corners, is slow at ss hot
(3.66 ns against 3 ns) and draws 308 uA at ff with wcs passives. The ramp's
amplitudes match within 0.24 %, inside the row's 5 % and outside the 0.05 %
aimed at. The phase margins span 58.4 to 63.6 deg, as recorded for the loop
bench at these corners before vc was moved to half avdd.

9.3 Sequencer for the differential ramp
---------------------------------------

The 13 segment lines carry 12240/N less the base of 672 (144, 93, 48 and 8:
nine thermometer lines and four binary lines), each from its own kit
flip-flop. upa and upb come from two sg13g2_sdfbbp_1, the kit's only register
with a set input, so that upb resets high and both sides leave through Q.
Their clock carries only the cycle start and the turn: one sg13g2_lgcp_1 on
clk passes the start and an even turn, one on the inverted clock passes an
odd turn, and an or2 joins them. Each side toggles from its own output, so no
path from the 256 MHz registers reaches it, and a register on a gated clock
releases their reset four periods into the first cycle. The cycle in which
run rises is forced to N = 16 and run rises at its fourth edge, so the first
descent lasts a quarter cycle, and pre is high for the clock period before
each chop change. The counter counts the periods left with a one-hot period
register, which brought the logic current from 0.350 to 0.331 mA before
routing.

The bench (`make sequencer-bench`, Icarus, 10,155 cycles) reads 0 failures
and 0 unknown outputs. It checks the segment lines of every cycle, that upa
and upb are complements and change only at the start and the turn, run 4
periods before the first turn of the forced cycle, pre, the hold-off and the
notch. The forced N = 16 can repeat the period before it, which carries no
pulse, so the elimination check skips that one pair. The flow
(`bash flow/run_flow.sh`) ends with 0 route violations, setup slack 0.399 ns
at slow and 0.925 ns at fast, hold slack 0.044 ns at fast (upa and upb into
their ports) and 0.174 ns at slow, and 0.333 mA at typical, against 0.040,
0.097 ns and 0.329 mA for the previous logic. Each turn-gate output is a
generated clock in the SDC, and each Liberty corner is timed in its own
OpenROAD run, because a generated clock's latency mixed the corners loaded
into one. A d_cosim run of 6.8 us at tt through the kit buffers (292 CPU s)
put the upa and upb edges within 5 ps of each other and the turn within 6 ps
of N/2. The skew of the two bridge registers in the routed netlist at the
slow and fast corners is not checked yet. A zero-delay simulation cannot
show a merge of the two gates' pulses, and none is expected, because they
fall in different halves of the clock period.

9.4 Benches on the new top
--------------------------

The ramp bench of jaspur.toml is benches/ramp_match.sp: the core from power
up, run a quarter cycle into the first cycle after 1 us, the 13 DAC lines and
upa and upb as generated PWL into the sequencer's kit buffers, the devices of
pwmcomp_diff that reach the ramp nodes as the load, and the amplitude of each
N judged from 1.2 us after run, at least six cycles each. It costs 73 to 85
CPU s a run with a 0.25 ns step limit (a 0.1 ns limit moved every swing by at
most 0.15 mV at twice the cost). On the schematic (signoff sim of
signoff/extra/ramp_diff.toml):

.. list-table:: Short ramp bench, schematic
   :header-rows: 1

   * - Point
     - match_pct
     - Vpp
     - Mean of r
     - avdd current
   * - tt 3.3 V
     - 0.099 %
     - 872.8 mV
     - +8.0 mV
     - 161 uA
   * - ss_cold 2.7 V
     - 0.045 %
     - 597.9 mV
     - +9.8 mV
     - 129 uA
   * - ff_hot 3.6 V
     - 0.204 %
     - 1142.1 mV
     - -0.36 mV
     - 183 uA
   * - tt 3.3 V, two mismatch samples
     - 0.127 and 0.140 %
     - 875.9 to 877.7 mV
     - +11.5 to +12.8 mV
     - 162 uA

The centring loop is far from settled when this bench judges. While run is
low the common-mode node sits near 0.05 V and the integrator follows it, and
after run the integrator starts about 0.8 V below its working point and
slews at about 75 mV/us, so in a 13 us copy of the deck at tt the mean of r
fell below 1 mV only about 11 us after run. The amplitudes read the same
within 0.03 % before and after, so match_pct is not affected, but the chop
starts about 4 us after run in the product. Holding the integrator at its
working point while run is low is the fix to try once the A - B rows are
taken up again.

The chop bench drives pwmcomp_diff from a bench ramp with half-wave symmetry
(each node through 200 Ohm with the bridge's 2.0 pF between the nodes and
57 fF to ground, the node that is not falling at 0.378 avdd, amplitude vdd/3.3)
and pwmref's divider, with pre like chop and notch. At tt 3.3 V it reads a
volt-second error of -0.202 nV s per A/B transition in the worst block (0.167
with pwmcomp), 45 ps of high-side width error (32), d and td of 0.464 and
0.467 ns and a chop-made edge 3.16 ns after its cause against 2.43 ns for a
crossing (2.61 and 2.36), because pwm is held until about 2.4 ns after the
chop edge. It costs 422 CPU s with KLU and 483 with the sparse solver, against
289 for the previous deck with the sparse solver.

The balance deck inside the model bench runs the differential core and
pwmcomp_diff from the co-simulated sequencer, with vc offset from a follower
of vrefc and its three levels on an amplitude of 0.21 vdd at every corner.
Its level times come from an Icarus run of the sequencer (the run cycle is
now forced to N = 16) by the rules of balance_diff_stim.py, so the record
ends at 12.12 us. At tt 2.7 V it cost 564 CPU s and 72,654 points.

9.5 First signoff run of the new top
------------------------------------

Before .ci/run, `signoff run signoff/jaspur.toml` was run once on commit
e345a87 with KLU set (schematic, 5,295 s of wall time for the spec group on
8 cores), so that signoff/pending would hold exactly what fails. Start-up at
tt 3.6 V and the balance deck at tt 3.6 V stopped as section 9.1 says, and
the run ended SIGNOFF FAIL because the ripple row, met at every point, still
stood in signoff/pending. The table gives its figures.

.. list-table:: signoff run with KLU on commit e345a87, schematic and model
   :header-rows: 1

   * - Point
     - Regulation
     - Ripple
     - Load step
     - Start-up peak
     - Closed-loop A/B duty
     - A - B at pwm, worst level and worst N
     - Spur
   * - tt 2.7 V
     - 0.31 %
     - 5.4 mV
     - 21.8 mV
     - 1.495 V
     - -2.02 %
     - -0.19 %, -0.32 %
     - 21.95 dB
   * - tt 3.3 V
     - 0.41 %
     - 7.6 mV
     - 24.1 mV
     -
     - -1.89 %
     -
     -
   * - tt 3.6 V
     - 0.44 %
     - 8.6 mV
     - 23.7 mV
     - stopped
     - -1.79 %
     - stopped
     - stopped
   * - ss_cold 2.7 V
     - 0.63 %
     - 5.9 mV
     - 18.2 mV
     - 1.492 V
     - -1.98 %
     - -0.17 %, -0.29 %
     - 21.79 dB
   * - ss_cold 3.6 V
     - 0.91 %
     - 8.4 mV
     - 18.1 mV
     - 1.489 V
     - -1.74 %
     - -0.21 %, -0.36 %
     - 21.39 dB
   * - ff_hot 2.7 V
     - 0.18 %
     - 5.9 mV
     - 29.2 mV
     - 1.497 V
     - -1.90 %
     - -0.20 %, -0.44 %
     - 22.09 dB
   * - ff_hot 3.6 V
     - 0.23 %
     - 9.1 mV
     - 31.6 mV
     - 1.496 V
     - -1.69 %
     - -0.14 %, -0.36 %
     - 20.78 dB

With the differential core the ripple row is met at every point (5.4 to
9.1 mV against 10 mV, where the single-ended top read up to 23.8 mV), and
the model, taking the balance deck's amplitudes and A - B per N, reads
20.78 to 22.09 dB at every point that ran. That figure holds only for the
balance deck's open-loop A - B: the converter bench's closed-loop A/B duty
difference reads -1.7 to -2.0 % at every point, far more than the open-loop
-0.14 to -0.21 % of the balance deck, and its cause is not found. The A - B
rows stay missed by a factor of three to four. Phase margins are 57.06 to 65.00 deg at the 12 points, efficiency
83.1 % and the controller current 0.688 mA at tt 3.3 V, and the ramp rows
read 0.041 to 0.254 % at the six points and 0.096 to 0.166 % over the 20
mismatch samples. A converter run of 20 us cost about 35 minutes of wall
time with 176,000 points at tt 3.3 V when run beside six other jobs, and the
balance deck 564 CPU s for 72,654 points at tt 2.7 V.

9.6 CI run on the sparse solver
-------------------------------

.ci/run on a clean clone of commit 4d00352, with the sparse solver, stopped
two more runs at tt 3.6 V in timestep too small (3e-22 s) at the ramp's
common-mode node xdut.xramp.vcm: the converter run at 12.04 us, 37 ns after
the load step, and the start-up run at 9.72 us with the output at 1.03 V.
The balance deck at tt 3.6 V, which had stopped on KLU, ran to its end here.
So every run of the differential top that has stopped was at tt 3.6 V: four
of the six whole-circuit and balance runs there across the two solvers, and
none at the other points. The ramp bench at tt 3.6 V runs
to its end, so the cause lies in the ramp's common-mode node as loaded and
supplied in the whole circuit, and it is not found yet. The regulation,
ripple, load-step and start-up rows stand in signoff/pending for the stopped
runs. At the other points the converter read regulation 0.18 to 0.91 %,
ripple 5.46 to 9.15 mV and load step 18.0 to 31.7 mV, start-up peaks 1.489 to
1.497 V, and the model bench 20.62 (ff_hot 3.6 V) to 21.95 dB at all six
points with A - B of -0.15 to -0.22 % at the worst level and -0.25 to -0.39 %
at the worst N, within about 0.2 dB and a few hundredths of a percent of the
KLU run of section 9.5. The run took 89 minutes of wall time and 636 CPU
minutes on 8 cores and ended SIGNOFF FAIL for jaspur.toml only on the four
rows of the stopped runs, which now stand in signoff/pending, and SIGNOFF
PASS for ramp.toml; every planted fault was caught.

9.7 Trapezoidal rule for the whole-circuit decks, the ramp configuration
------------------------------------------------------------------------

The converter and start-up decks at tt 3.6 V, which stop in timestep too
small with gear and a 0.25 ns step limit (section 9.6), were run with the
trapezoidal rule and a 0.2 ns step limit (signoff sim, schematic, one run
each beside three others):

.. list-table:: tt 3.6 V, trapezoidal rule, 0.2 ns step limit, schematic
   :header-rows: 1

   * - Deck
     - Figures
     - CPU s
     - Points
   * - converter, 20 us
     - regulation 0.436 %, ripple 8.67 mV (3 us window), load step
       23.9 mV, closed-loop A/B duty -1.81 %
     - 2,189
     - 149,893
   * - start-up, 15 us
     - peak 1.493 V, end 1.491 V
     - 1,442
     - 107,567

Both ran to their end there, so .ci/run was started on a clean clone with
both decks on these settings. It stopped four other runs in timestep too
small (2.5e-22 s): the converter at tt 3.3 V at 4.48 us (xdut.xdrv.ab), at
ff_hot 3.6 V at 3.78 us (xdut.xdrv.a1) and at ss_cold 3.6 V at 6.64 us
(xdut.xramp.vcm), and the start-up run at ss_cold 3.6 V at 11.40 us
(xdut.xramp.vcm). The converter runs that ended read regulation 0.18 to
0.63 % and ripple 5.6 to 5.9 mV at 2.7 V. The CI run was stopped there and
the decks went back to gear and 0.25 ns, with which only the two runs at
tt 3.6 V stop. So the stops move with the step control and are not removed
by it; their cause is still not found, and the four rows at tt 3.6 V stay
in signoff/pending.

signoff/ramp.toml now judges ramp_diff, the cell that the analog top
instances, from build/spice/ramp_diff.spice (the hand-written level, its DAC
and their leaves with estimated wire loads). It has no layout, so both ramp
rows fail there and stand in signoff/pending; on the schematic (signoff run
of ramp.toml, sparse solver) they read 0.045 to 0.267 % at the six points
and 0.065 to 0.170 % over the 20 fixed-seed samples, against 5 %. The
single-ended core's layout, its planted fault and its picture left the
configuration, the build and the documents. The same bench in jaspur.toml
reads 0.041 to 0.254 % and 0.096 to 0.166 %: there signoff simulates the
stimulus's kit buffers from their schematic, and in ramp.toml from their
drawn cells with wiring capacitance.

The spur row's figure from the model bench holds only for the balance
deck's open-loop A - B. The nominal cycle model at tt 3.3 V (nominal ramp
and network, 150 mA, model/figures.py's spur reading), with an A - B pulse
width offset on every N as a share of its period, reads:

.. list-table:: nominal cycle model, tt 3.3 V
   :header-rows: 1

   * - A - B width
     - Spur suppression
   * - 0
     - 20.62 dB
   * - -1.0 %
     - 9.57 dB
   * - -2.0 %
     - 3.50 dB
   * - -2.5 %
     - 1.55 dB

A width offset of -1.0 % already takes the row to 9.57 dB, and the
converter bench's closed-loop A/B duty difference reads -1.7 to -2.0 %, so
the row is missed on the circuit as it is (signoff/pending,
spur_closed_loop). The model bench does not yet take the closed-loop
figure.

.ci/run on a clean clone of commit 000281e (gear and 0.25 ns again) took
91 minutes of wall time and 631 CPU minutes on 8 cores and ended SIGNOFF
OPEN for both configurations. The converter and start-up runs at tt 3.6 V
stopped as in section 9.6, at 12.04 and 9.72 us, and every other run
reached its end; the model bench read 20.62 to 21.95 dB, A - B of 0.146 to
0.221 % at the worst level and 0.248 to 0.395 % at the worst N; both planted
faults were caught and make test passed (150).

