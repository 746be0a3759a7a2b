=================================
Jaspur design review of the plan
=================================

1. Findings
===========

The plan was reviewed against the specification before design work started. The
table below keeps each fault that was shown with a failing case, its severity,
the fix taken into the plan, and the run that covers it here. A run marked
pending is not built yet and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A 25 MHz error amplifier against a type-III noise gain of 4 to 5.5 at
       crossover leaves 41 degrees of phase margin at tt and about 20 degrees
       at ss_cold, 3.6 V, 20 mA.
     - high
     - Error amplifier GBW of at least 80 MHz into the network at every
       corner. Phase margin of at least 60 degrees at tt and 50 degrees at
       every row point.
     - loop bench pm_deg at all 12 points (row phase_margin) and
       erramp_gbw_hz. Done at tt; corners run by signoff.
   * - DR2
     - With Vpp set by a fixed bias current over cap_cmim, loop gain follows
       VIN and the crossover spreads from 0.83 to 1.56 MHz.
     - high
     - VIN feed-forward: the DAC reference is a switched cap_cmim charged to
       avdd, so Vpp follows avdd.
     - loop bench fc_hz at all points, ramp bench vpp_v at 2.7 and 3.6 V.
   * - DR3
     - The chop swaps comparator gates between ramp and vcen and pumps about
       78 nA into an averaged vcen, shifting it by 10 mV and shortening B
       pulses by 2%.
     - high
     - vcen from the sampled top and valley, refreshed every cycle, and a
       gate swap that pumps no net charge into vcen.
     - ramp bench vcen_err_mv; converter bench ab_duty_diff_pct.
   * - DR4
     - A per-cycle duty error of 0.3% rms puts a hump 14 to 18 dB below the
       fundamental and raises ripple above 10 mV.
     - high
     - A budget of 0.1% rms for all per-cycle duty errors together, split by
       the model's error budget.
     - model bench spur_db (row spur_suppression) and the error budget.
       Pending: the model is not built.
   * - DR5
     - A PMOS up mirror that turns off in the down half needs about 0.19 pC to
       turn on again, so the ramp top walks down every cycle.
     - high
     - Two-sided top restore at each cycle start, and the up source kept
       biased through the down half.
     - ramp bench top_drift_mv and slope_ratio; row ramp_match_mismatch.
   * - DR6
     - At start-up, B cycles with an unsettled ramp and vcen run fully on and
       push Vout to 1.27 to 1.78 V. With en high and the sequencer in reset
       the high side can stay on.
     - high
     - run holds the driver off, the ramp at its top and vcen at its centre
       until the sequencer runs. The error amplifier's floor lies below the
       ramp valley, and the chop stays off for 64 cycles after run rises.
     - startup bench vout_peak at every corner and VIN (row startup_peak),
       chop_en high from the start; sequencer bench hold-off check.
   * - DR7
     - The row controller_current measures avdd only, while the 256 MHz
       sequencer adds about 0.5 mA at 1.2 V.
     - high
     - The controller budget counts the logic, and only the counter and the
       turn run at 256 MHz.
     - power bench ictl_ma counts avdd and the simulated vdig buffer current.
       Pending: the routed sequencer's own current from the flow.
   * - DR8
     - With the plan's loop at ss_cold, 3.6 V, hopping and chop give 9.2 mV of
       ripple with an ideal amplifier and 10.6 mV with 25 MHz.
     - medium
     - Covered by DR1, DR2 and DR4. Ripple is measured over the last 5 us at
       150 mA.
     - converter bench ripple_mv at all points (row ripple).
   * - DR9
     - A 45 us whole-circuit run with an analog 256 MHz clock and 255 DAC
       units takes 28 to 50 minutes.
     - medium
     - The clock stays inside the co-simulated logic, the DAC has 19 current
       cells, and the whole circuit is split into a start-up deck and a deck
       from a near-steady state.
     - The time of one tt converter run in the design notes.
   * - DR10
     - The elimination condition was said to fail at N = 15.
     - rejected
     - f_M is 17.07 MHz, the highest of the set, and the condition applies to
       every other member with runs of one cycle.
     - sequencer bench checks every period in the selected set and every run
       length (row sequencer_bench).

2. Cases from the second review
===============================

A second reading of the plan, without simulation, raised the cases below. Each
is kept with the shortest run that shows it and its state here.

.. list-table::
   :header-rows: 1
   :widths: 6 40 30 24

   * - ID
     - Failing case
     - Fix or state
     - Covered by
   * - SR1
     - The error amplifier winds up while run is low, so the converter could
       start at 100% duty once run rises.
     - Fixed in the cells. While run is low, erramp pulls vc to 0.1 to 0.17 V
       and comp3 shorts C1 and C2 (erramp bench, schematic, all three
       corners). vref must rise from 0 only after run has risen, as the
       start-up bench drives it. A release from low vc still gives one burst
       of high duty before the loop takes over (converter runs at tt).
     - erramp bench run-low figures; start-up runs with both offset signs
       and an en restart are not built yet.
   * - SR2
     - Edges made by the chop switch have a different delay from edges made
       by the ramp.
     - Measured and fed to the model. The chop bench reads the delay from a
       ramp crossing and from a chop edge to the pwm edge at each corner
       (chop-made edges from 0.31 ns later to 0.39 ns earlier than crossing-made
       ones), and the model bench applies
       the difference. The two chop edges also differ from each other with
       duty, which stays open.
     - chop bench cross_delay_ns and chop_delay_ns; model bench.
   * - SR3
     - The odd-N turn on the falling clock edge depends on clock duty and on
       routed delays, which the benches make ideal.
     - Still open and listed. The routed sequencer at typical delays turns
       0.31 ns early on odd N. No clk duty tolerance is set yet.
     - gate-level activity run of the flow script.
   * - SR4
     - The ripple row measures a short window of a random waveform whose
       peaks need about 1 ms to appear.
     - Not built yet. The model can run the same LFSR sequence as the
       transistor run (model/sequence.py), which is the basis for finding
       the worst window.
     - model bench, pending.
   * - SR5
     - The controller current row leaves out the logic supply.
     - Fixed in the definition. The power bench's ictl_ma counts avdd and the
       simulated vdig buffer current, and a goal adds the routed sequencer's
       current from the flow (0.39 mA, over its 0.15 mA share).
     - power bench ictl_ma and the goal controller_with_logic_ma.

3. Findings of the model
========================

.. list-table::
   :header-rows: 1
   :widths: 6 40 30 24

   * - ID
     - Failing case
     - Fix or state
     - Covered by
   * - MF1
     - A run of m B cycles holds m + 1 pulses, so each A/B transition adds
       one dead time of lost high-side conduction. The volt-seconds then
       follow the random chop sequence with a white low-frequency spectrum,
       which the LC resonance lifts to the largest spur: 7.4 dB with 1 ns of
       dead time alone, 5.6 dB with all non-idealities (model, tt, 3.3 V,
       150 mA).
     - Taken into the plan as DR11: the balanced driver and the low-side
       notch are built, and the model bench reads 17.65 to 21.53 dB with
       the chop bench's errors at each corner. Still pending at 2.7 V.
     - model bench spur_db (row spur_suppression), pending.

4. Findings of the second plan review
=====================================

The plan was reviewed again after the first whole-circuit runs. The table keeps
each finding with its failing case, severity, the fix taken into the plan and
the run that covers it here.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR11
     - A run of m B cycles holds m + 1 pulses, and a plain non-overlap driver
       loses (VIN + 2 Vd) td of volt-seconds per pulse, so the model falls
       from 20 to 7 dB of spur suppression. A fixed lead of the chop edge
       cancels it at one corner only.
     - high
     - The high side follows pwm delayed by d on both edges, and a low-side
       notch of d + td goes into every cycle that starts fewer than two
       pulses, so every cycle holds two diode intervals. Done in the driver
       and the sequencer.
     - chop bench vs_err_nvs, vs_transition_nvs and vs_b_offset_nvs at every
       corner; model bench spur_db with them (row spur_suppression).
   * - DR12
     - With the routed sequencer at 0.39 mA the controller budget was over
       1.2 mA before the reference amplifier and the decode were added.
     - high
     - The avdd blocks at most 0.75 mA and the logic at most 0.35 mA.
     - power bench ictl_ma, flow bench logic_ma (0.321 mA with the decode and
       the notch) and the goal controller_with_logic_ma.
   * - DR13
     - A 10 us converter deck reads the 20 mA point during the loop's slow
       tail and takes its ripple window partly with the chop off.
     - high
     - Each deck starts from rest and sets its windows from the loop's
       settling: run about 2.1 us after en, a 2 us soft start, the 20 mA
       window just before the step at 12 us, the ripple window from 5 us
       after the step. The decks print the settling slope of their windows.
       The first zero of comp3 was moved from 125 to 500 kHz (C1 4.7 pF),
       which shortens the time constant of the soft-start tail from 3 to 5 us
       to about 1.7 us.
     - converter bench slope_20_mv_us and slope_150_mv_us, power bench
       slope_mv_us; the run times in the design notes.
   * - DR14
     - The driver had no chop or notch input, so no compensation could reach
       the switches.
     - medium
     - The notch command goes from the sequencer through a level shifter to
       the driver.
     - chop bench.
   * - DR15
     - Ramp amplitude is proportional to code times N, so N = 15 is 0.12%
       low with perfect cells.
     - medium
     - The model takes the exact code times N products, and the ramp bench
       prints the amplitude of each N.
     - ramp bench vpp15_mv to vpp18_mv.
   * - DR16
     - A whole-converter run stopped on a NaN in PSP103 and cost about 215
       CPU s per simulated us, 43% of its points from the 32 MHz reference.
     - high
     - Every whole-circuit deck limits its step to 0.25 ns. The reference is
       a continuous-time current proportional to filtered avdd, and the ramp
       is a hierarchy of lean leaf cells with the decode in the sequencer.
     - CPU time and points of every whole-circuit run in the design notes.
   * - DR17
     - The loop's sensitivity peak near 2 MHz lifts the A/B floor by 1.6 dB.
     - medium
     - R3 and C2 of the type-III network are a third of their first values.
     - loop bench pm_deg (79 to 81 degrees at tt); model bench spur_db.
   * - DR18
     - vcen sat 23 to 43 mV below the true centre, which skews every B pulse.
     - high
     - New samplers with balanced charge injection.
     - ramp bench vcen_err_mv at every corner; converter bench
       ab_duty_diff_pct.
   * - DR19
     - The model bench took a nominal ramp, so spur_suppression read met while
       A and B pulses differ by 1 to 5 % of the period for the same vc.
     - high
     - A differential ramp with half-wave symmetry.
     - balance deck in the model bench, rows ab_balance, ab_balance_n and
       spur_suppression.
