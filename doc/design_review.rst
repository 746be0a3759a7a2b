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
