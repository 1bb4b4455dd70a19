.. ----------------------------------------------------------------------
.. design_review.rst   Findings against the Cutlo plan
.. ----------------------------------------------------------------------

Design review findings
======================

1. Findings
-----------

The plan was reviewed before circuit design by reviewers who had no part in
it, working concrete cases by hand. A second reading of the plan added the
cases R-1 to R-3. The table below gives each fault with its failing case,
its severity, the fix and the test or run that covers it. A finding marked
pending names the piece of work that will cover it and stands in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - At ss a search with both edge counters behind one synchroniser leaves
       a code up to 33 MHz from the target, beyond the 20 MHz that the
       control window reaches.
     - critical
     - Each edge counter has its own synchroniser. A count of 256 or more
       keeps the bit under trial, so the code left lies between 12.3 MHz
       below and one step above the target.
     - Pending: the logic bench's case grid at the ss values and the
       model's cold start at every corner (control logic and model).
   * - DR-2
     - A beta-multiplier pump current makes Icp R1 0.61 to 1.39 of typical,
       which moves the bandwidth outside 0.6 to 1.5 MHz.
     - critical
     - Icp is vmid across an rppd resistor of R1's type, so Icp R1 follows
       only the supply. The filter is R1 22 kOhm, C1 45 pF, C2 1.0 pF,
       R3 6 kOhm.
     - The pump bench prints icp_r1_v at every corner, held by the row
       icp_r1 to 8% of typical. The model's bandwidth rows are pending.
   * - DR-3
     - Behavioural divider edges fall on the time step, so settle_ps reads
       6 to 14 ps on a settled loop.
     - critical
     - The Verilog-A oscillator gives a steep limited wave with the bridge
       thresholds on its steep part. Phase error comes from interpolated
       analog crossings.
     - The loop bench's settling run with no step is held to 0.5 ps by the
       row settle_quiet_tt (0.018 ps at tt, schematic blocks with the model
       oscillator and divider). In hand runs of the same deck at tt with
       nominal oscillator parameters, halving the maximum step moved
       settle_ps by 0.020 ps. The run with a 100 ps step is held by the
       row lock_settle_tt.
   * - DR-4
     - The bank's low end misses 3.07 GHz at ff, and the search visits
       2.75 to 3.62 GHz, beyond the divider's verified range.
     - major
     - The tt range is 2.85 to 3.46 GHz. The divider chain counts from 2.6
       to 3.8 GHz at every corner.
     - The vco bench at ff (row vco_low) and the dividers bench at 2.6 and
       3.8 GHz at every corner (rows divide_low and divide_high).
   * - DR-5
     - A preset from the vco bench drifts the ten-cycle run by as much as
       the 100 ps step.
     - major
     - Correction comes from the difference of two all-transistor runs from
       the same preset, with and without the step. The preset comes from a
       hold-mode run of the same netlist.
     - The loop bench. The 10 mV preset test and the -100 ps sign test are
       pending (model and corners).
   * - DR-6
     - One HBT instance per side gives 3.7 mV of pair offset whatever its
       size, 2.1 degrees of I/Q error at 3 sigma.
     - major
     - Every matched pair in div2_cml, lo_buffer and cml2cmos is at least
       four separate kit instances, and the clock reaches the divider with
       at least 0.6 V differential peak.
     - The quad bench, 30 mismatch samples at every corner. A hand run
       with one clock device's area at 1.1 moved the I/Q error by
       0.003 degrees against 0.036 by hand, because the kit's area factor
       also scales the junction capacitance. An explicit 2.45 mV offset
       on the clock gave 0.145 degrees against 0.137 by hand. The check
       stays pending until it is a bench.
   * - DR-7
     - A lock count of both edges sits on the window boundaries, so four
       exact windows take about 39 us.
     - major
     - Lock detection counts rising edges in a window launched from the
       reference's falling edge, 128 exactly in lock.
     - Pending: logic-bench cases (control logic).
   * - DR-8
     - A one-transient vco sweep reports frequencies of a tank that has
       stopped.
     - major
     - A point counts only where the amplitude is at least 0.4 V
       differential peak and the end-to-start ratio at least 0.95. Codes 0
       and 63 start from rest.
     - The vco bench, and the planted fault half_tail that the vco bench
       must catch.
   * - DR-9
     - With the pump enabled last, vtune sits at 0 V while the tank starts
       and a varactor oxide sees 1.45 to 1.65 V.
     - minor
     - Hold is asserted from reset, and the order is bias, pump in hold,
       oscillator, dividers, search.
     - The loop bench's hold-mode run starts the oscillator with hold
       asserted. The power-on oxide run at ff is pending (corners).
   * - DR-10
     - An 8-bit COUNT cannot show a count of 256.
     - minor
     - The counter has 10 bits and COUNT reads it less 256.
     - Pending: the logic bench (control logic).
   * - R-1
     - One recoverable cycle slip on code 31 with auto_relock set restarts
       the search, which ends on code 31 again, and the same-code rule
       stops the synthesizer with a false out-of-range flag.
     - major
     - Consecutive restarts that fail to regain lock are counted. The count
       clears after lock has held for 16 windows and on each enable or
       calibration, and out_of_range is set only when it reaches its limit.
     - Pending: a logic-bench case with a single slip (control logic).
   * - R-2
     - A disturbed reference during a trial leaves code 32 where 23 is
       right. Lock is never declared and nothing restarts the search.
     - major
     - An acquisition time-out of 16 lock windows after hold is released
       restarts the search, and a fixed number of consecutive failures sets
       out_of_range.
     - Pending: a logic-bench case with dropped reference pulses (control
       logic).
   * - R-3
     - Nothing selects the band-coded tail current, so the swing at the lock
       band can fall to 0.49 V at ss while the quad bench is driven at
       0.6 V. Held: the whole netlist gave 0.553 V at ss in lock-band hold
       runs while the vco bench, on a stand-in load, read 0.627 V (both on
       the schematics).
     - major
     - The TAIL code is a table of bank[5:3] (spice/tail_codes.spice) that
       the logic will apply. The vco and loop benches use it. The switch
       gates of the bank and the tail sit behind resistors, so the swing
       does not depend on what drives them, and the vco bench loads the
       tank with the quadrature divider itself.
     - The vco bench prints the lock band's amplitude, held by the row
       amplitude_lock to 0.6 V; the loop bench prints the least swing in
       its all-transistor run in lock, held by amplitude_lock_loop to
       0.6 V at every corner. The quad bench is driven at that 0.6 V floor,
       which gave a wider I/Q error spread at ff than the 0.72 V swing there
       (30 mismatch samples each, quad bench, schematic).
