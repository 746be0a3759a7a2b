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

The ideal case reproduces the plan's 20.6 dB. A run of m B cycles holds m + 1
pulses, because the first and last B cycles carry half-pulses that start or
end on a chop edge. Each extra pulse loses one dead time of high-side
conduction at its rising edge and adds one diode interval at its falling edge,
about (VIN + 2 Vd) times the dead time, or 4.7 nV s against 100 nV s a cycle.
The volt-seconds then follow the random A/B transitions with a white
low-frequency spectrum, and the LC resonance lifts it into the largest spur.
This is a per-cycle duty error of about 2% rms, twenty times the plan's 0.1%
budget for all sources together. Taking the A-to-B chop edge early by
(VIN + 2 Vd) td / VIN restores the hump-limited figure. The sequencer cannot
place that edge finely enough with its clock (a 1.95 ns lead gives 14.3 dB),
so the lead has to come from an analog delay that tracks the driver's dead
time. The spur_suppression row stays pending until that is built.

An earlier version of the spectrum rendering held the switching node at its
value at the start of each interval, which showed the switch resistances as a
second cause (11 dB). The levels are now the mean of both ends of each
interval, and the resistances alone leave the spur at 20.7 dB.

The model bench (model/bench.py) measures the comp3 elements and the switch
resistances at each corner. At tt, 3.3 V, with the measured 0.60 and 0.40 ohm
switches, it gives 7.3 dB at 0.125 MHz and a noise-floor rise of 8.8 dB
(signoff sim, model bench, tt). Ramp amplitudes per period follow the code
table, and the comparator and driver delays are still nominal, not taken from
block runs.

3. Whole-circuit simulation
===========================

The whole converter is simulated with every analog block as transistors and
the sequencer co-simulated in Icarus through d_cosim, with its 256 MHz clock
inside the digital simulation. The circuit holds about 360 high-voltage and
60 low-voltage PSP103 devices, 170 of them in the ramp cell. The table below
gives the measured cost of the runs made so far. All are schematic runs at tt.

.. list-table:: Whole-circuit runs at tt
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

A converter run costs about 3 CPU minutes per simulated microsecond, so the
12 us converter deck needs about 35 minutes against the 10 minutes aimed at
(finding DR9), and no whole-circuit run has yet reached its end. Each
switching edge takes about 100 time points and each point about 25 ms, most of
it PSP103 evaluation. The ramp cell is nearly half of the devices. The driver
and switches alone, with a source for pwm, runs 8 us cleanly with sharp or
runt pwm edges and with negative inductor current, and the comparator alone
crosses a slow ramp cleanly, so the remaining time-step failures come from an
interaction not yet isolated. They fall while the ramp is still settling
from rest, when the comparator sees vc and the ramp nearly equal for a long
time. The CI time of the whole configuration follows from these runs, and
every whole-circuit row stays pending until they complete.

The converter deck was shortened to 12 us to fit the CI time: the load steps
at 5 us, and ripple and the A/B duty difference are taken over the last 3 us
instead of the planned 5 us. A 3 us window of one sequence understates the
long-record ripple (case SR4), which the model is meant to cover.

One complete CI run (.ci/run on a clean clone, 8 cores) took 61 minutes of
wall time and 359 CPU minutes, ending SIGNOFF OPEN. Nearly all of it is the
whole-circuit decks: the converter runs stop at 3.5 to 3.8 us, the start-up
runs reach their 30-minute limit and the power run stops at 7.0 us.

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
