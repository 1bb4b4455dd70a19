.. ----------------------------------------------------------------------
.. design_review.rst   Findings against the Cutlo plan
.. ----------------------------------------------------------------------

Design review findings
======================

1. Findings
-----------

The plan was reviewed before circuit design by reviewers who had no part in
it, working concrete cases by hand. A second reading of the plan added the
cases R-1 to R-3, a review of the first loop on transistors added DR-11
to DR-19, a review of the divider's layout added DR-20 to DR-22, and a
review of the closed corners added DR-23 to DR-35 below. The table below
gives each fault with its failing case, its severity, the fix and the test
or run that covers it. Figures up to DR-19 come from the schematics and
those of DR-20 to DR-22 from the extracted divider, unless they say model.
Those of DR-27 to DR-31 come from the schematics with the extracted
divider. A finding marked pending stands in signoff/pending with its
figure.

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
     - Each edge counter has its own synchroniser on its own edge. A count
       of 256 or more keeps the bit under trial, so the code left lies
       between 12.3 MHz below and one step above the target.
     - The logic bench's case dr1_search_grid at the ss values (step
       8.4 MHz, 75 MHz/V, window 0.30 to 0.84 V, 9 targets over one code in
       1 MHz steps, 16 divider phases): every final code holds the target
       inside the window, least margin 0.113 V. dr1_corner_tables does the
       same on the vco bench's tables at ss, tt and ff (least margin
       0.181 V). With both counters on one edge, 2 points fall outside. The
       model's cold start locks at tt, ss and ff (model bench, lock_time).
   * - DR-2
     - A beta-multiplier pump current makes Icp R1 0.61 to 1.39 of typical,
       which moves the bandwidth outside 0.6 to 1.5 MHz.
     - critical
     - Icp is vmid across an rppd resistor of R1's type, so Icp R1 follows
       only the supply. The filter is R1 22 kOhm, C1 45 pF, C2 1.0 pF,
       R3 6 kOhm.
     - The pump bench prints icp_r1_v at every corner, held by the row
       icp_r1 to 8% of typical (2.224, 2.118 and 2.329 V at tt, ss and
       ff). The model's bandwidth rows hold the loop at every band (DR-23).
   * - DR-3
     - Behavioural divider edges fall on the time step, so settle_ps reads
       6 to 14 ps on a settled loop.
     - critical
     - The Verilog-A oscillator gives a steep limited wave with the bridge
       thresholds on its steep part and a time point just past every
       crossing. Phase error comes from interpolated analog crossings.
     - The row settle_quiet_tt holds the settling run with no step to
       0.5 ps (0.011, 0.032 and 0.022 ps at tt, ss and ff in loop bench
       runs, model oscillator and divider). At tt, halving the largest step
       moved settle_ps by 0.013 ps and the cold start's lock time by under
       0.1 us (model, doc/notes/loop_review_runs.md).
   * - DR-4
     - The bank's low end misses 3.07 GHz at ff, and the search visits
       2.75 to 3.62 GHz, beyond the divider's verified range.
     - major
     - The tt range is 2.85 to 3.46 GHz. The divider chain counts from 2.6
       to 3.8 GHz at every corner.
     - The vco bench at ff (row vco_low, 2.964 GHz) and at the fast-hot
       crossing at low supply (2.925 GHz). The dividers bench at 2.6 and
       3.8 GHz at every corner (rows divide_low and divide_high). At the
       slow-cold crossing the converter lost its swing at 3.8 GHz until its
       inverters were widened, and the row divide_slow_cold now holds the
       ratio at ss and -40 C (31.9999).
   * - DR-5
     - A preset from the vco bench drifts the ten-cycle run by as much as
       the 100 ps step.
     - major
     - Correction and agreement come from the difference of two
       all-transistor runs from the same preset and the same largest step.
       The preset comes from a free-running start of the whole netlist, and
       the model fits the up and down pump currents separately.
     - The loop bench starts both transistor runs in lock, at the preset
       and phase error that a three-cycle closed run of the same netlist
       gives. At tt (commit b3088c3), moving the preset by 10 mV moved the
       correction by 1.9%, and a -100 ps step reversed its sign on
       transistors (-11.15 mV) and in the model (-11.84 mV). The agreement
       moved from 6.44% to 4.46%, 2.0 points and 31% of its own value, so
       dr_5 stays pending on that reading. The rows loop_drift_phase and
       loop_drift_tune hold the no-step run's own drift.
   * - DR-6
     - One HBT instance per side gives 3.7 mV of pair offset whatever its
       size, 2.1 degrees of I/Q error at 3 sigma.
     - major
     - Every matched pair in div2_cml, lo_buffer and cml2cmos is at least
       four separate kit instances, and the clock reaches the divider with
       at least 0.6 V differential peak.
     - The quad bench, 30 mismatch samples at every corner, and 5 samples
       at both crossings. A run at tt without mismatch with one clock
       device's area at 1.1 moved the I/Q error by 0.0011 degrees against
       0.036 by hand, because the kit's area factor also scales the
       device's capacitance and base resistance. An explicit 0.638 mV
       offset on the same pair gave 0.038 degrees. A DC run of the clock
       pair with that device at area 1.1 (make clock_offset, commit
       274ebf7) gives 0.723 mV of offset against 0.639 mV by hand, 13%
       above, which meets the 20% check.
   * - DR-7
     - A lock count of both edges sits on the window boundaries, so four
       exact windows take about 39 us.
     - major
     - Lock detection counts rising edges in a window launched from the
       reference's falling edge, 128 exactly in lock.
     - Logic-bench cases dr7_jitter_lock (divider edges on the reference
       edges with 2 ps rms jitter, lock 4.13 windows after release),
       dr7_offset_3mhz and dr7_offset_0p2mhz (lock falls at each slip) and
       dr7_slip_restart (a dropped divider edge restarts the search). The
       planted fault logic_window_edge fails three cases.
   * - DR-8
     - A one-transient vco sweep reports frequencies of a tank that has
       stopped.
     - major
     - A point counts only where the amplitude is at least 0.4 V
       differential peak and the end-to-start ratio at least 0.95. Codes 0
       and 63 start from rest.
     - The vco bench (row amplitude_floor), the start-up bench vco_start
       (rows vco_start and start_amplitude), and the planted fault
       half_tail, which fails start_amplitude (0.299 V at ss).
   * - DR-9
     - With the pump enabled last, vtune sits at 0 V while the tank starts
       and a varactor oxide sees 1.45 to 1.65 V.
     - minor
     - Hold is asserted from reset, and the order is bias, pump in hold,
       oscillator, dividers, search. The varactor taps sit at 1/2, 2/3 and
       3/4 of vdd.
     - The power-on run benches/power_on.sp at ff, by hand: largest
       varactor terminal voltage 1.229 V, vtune 0.596 V when the oscillator
       is enabled (doc/notes/vco_power_on.md). The logic's sequencer keeps
       that order (logic bench).
   * - DR-10
     - An 8-bit COUNT cannot show a count of 256.
     - minor
     - The counter has 10 bits and COUNT reads it less 256 as a signed,
       saturated byte.
     - The logic bench's case dr10_count reads COUNT 0x00 at lock. At
       3.6 GHz the count is 293.28 edges, so COUNT reads +37 in 12 and +38
       in 4 of 16 divider phases.
   * - R-1
     - One recoverable cycle slip on code 31 with auto_relock set restarts
       the search, which ends on code 31 again, and the same-code rule
       stops the synthesizer with a false out-of-range flag.
     - major
     - Consecutive restarts that fail to regain lock are counted. The count
       clears after 16 locked windows and on each enable or calibration,
       and out_of_range is set only at the fourth failure.
     - Logic-bench cases r1_single_slip (relocks, no flag),
       r1_repeated_failures (flag after four time-outs), r1_failure_count
       (a calibration clears the count) and r1_spaced_slips (six slips 18
       locked windows apart set no flag).
   * - R-2
     - A disturbed reference during a trial leaves code 32 where 23 is
       right. Lock is never declared and nothing restarts the search.
     - major
     - An acquisition time-out of 16 lock windows after hold is released
       restarts the search, and the fourth consecutive failure sets
       out_of_range.
     - The logic bench's case r2_dropped_reference: 16 reference pulses
       dropped in the first trial leave code 32, the time-out restarts the
       search, which locks on code 23 with no flag.
   * - R-3
     - Nothing selects the band-coded tail current, so the swing at the lock
       band can fall to 0.49 V at ss while the quad bench is driven at
       0.6 V.
     - major
     - The logic calibrates TAIL against the amplitude detector at bank
       code 16 before the search and at the searched code after it, in
       place of the first loop's table of a code for each bank group
       (spice/tail_codes.spice, still read by the benches until the
       detector is built). The switch gates of the bank and the tail sit
       behind resistors, and the vco bench loads the tank with the
       quadrature divider itself.
     - Logic bench cases amp_calibration_ss to amp_calibration_fast_hot_low
       on the swing estimates, and tail_bus at every logic clock. The rows
       amplitude_lock (vco bench) and amplitude_lock_loop (loop bench)
       hold 0.6 V at the lock code.
   * - DR-11
     - The vco bench fed the oscillator from ideal stand-ins for the bias
       cell (vvar taps, vmid, and a current-controlled source for iref),
       while the bias cell's own ib_vco output was tied to vdd.
     - major
     - The bias cell's ib_vco and vvar outputs feed the oscillator in the
       vco bench, and the stand-ins are gone. The sources of every other
       block bench were read for the same fault: they take their bias from
       the bias cell and drive only stimuli through a source impedance.
     - The vco bench at every corner, with the tail table chosen again on
       it: swing at the lock code 0.729, 0.649 and 0.636 V at tt, ss and
       ff (row amplitude_lock).
   * - DR-12
     - The kit's plain sg13_lv_nmos symbol dropped rfmode=1 from the
       varactor netlist, so the varactors ran without the kit's RF model.
     - major
     - The varactor uses the kit's sg13_lv_rf_nmos symbol, and all six
       netlist lines carry rfmode=1.
     - The vco bench at every corner and the loop bench at every corner on
       the RF model.
   * - DR-13
     - The up sources drove their switches without a cascode. The up
       current fell 2.6% at tt from vmid to vdd - 0.3 V while the down
       current held within about 1%.
     - major
     - Pmos cascodes on every up source and on the vmid/R reference, with
       the sources at W/L = 80.
     - Rows pump_up_window, pump_dn_window and pump_mismatch (each within
       2%) at every corner: worst -0.43%, -1.15% and -1.11%, and -0.62%,
       -1.59% and -1.68% at the crossings (pump bench).
   * - DR-14
     - One CI run took 13,850 s of CPU, over the 10,000 s that a 2-core
       machine can give in CI's 120 minutes.
     - major
     - The loop bench runs its independent runs side by side, each bench is
       budgeted in time points, and the faults aim at short benches.
     - CPU a corner: loop about 960 to 1,110 s (was 1,566 to 1,806 s), vco
       348 to 395 s (was about 910 s), quad about 10 s a sample (was 25 s),
       dividers about 45 s (was 140 s). The half_tail fault reruns the
       start-up bench (14 to 19 s a corner). doc/run_time.md records the
       CPU time of the whole CI run.
   * - DR-15
     - At ff with the coil's temperature coefficient and the bias cell, the
       tank swung 1.43 V with 1.73 V on the varactors and 0.91 V forward on
       the oscillator's base-collector junctions.
     - major
     - The oscillator's tail reference is three beta-multiplier currents
       less two vmid/R currents, which follows the coil's Q. The varactor
       taps sit lower, the base bias is 0.74 of vdd_osc behind 11 um
       coupling capacitors, and the tail table was chosen again.
     - Rows varactor_oxide_lock and varactor_oxide_search (at most 1.32 V,
       worst 1.309 V at ff) and vbc_lock and vbc_search (at most 0.4 V,
       worst 0.380 V at tt). The swing ceiling of the plan (row
       amplitude_ceiling, 0.8 V) is missed at tt (0.853 V) and stays
       pending. At the fast-hot crossing at low supply the swing reaches
       1.20 V (crossing_runs).
   * - DR-16
     - The coil's Q did not change with temperature.
     - minor
     - The coil's series resistors carry tc1 = 3800 ppm/K, the TopMetal2
       coefficient of the SG13G2 Process Specification (section 2, Process
       Control Parameters), with Q = 10 at 27 C.
     - The vco bench at ss (0.649 V at the lock code) and the loop bench at
       ss with the coefficient.
   * - DR-17
     - Nothing measured the detector's minimum pulse or a dead zone.
     - minor
     - Three inverters in the detector's reset path set the minimum pulse.
       The pump bench measures the shortest pulses in lock and the charge
       per cycle at 0, 5, 10, 25 and 50 ps of phase error either way.
     - Rows pfd_min_pulse (at least 200 ps: 240 ps at ff to 486 ps at ss),
       pump_gain (85 to 110%: 92 to 96%) and pump_dead_zone (0.8 to 1.25:
       1.00 to 1.07, and 1.23 at the slow-cold crossing).
   * - DR-18
     - The detector had no unique operating point with ref and div low, and
       at the fast-hot crossing at low supply the loop's transistor run
       started with dn asserted.
     - major
     - An enable (en_pfd at the top) holds both latches reset through
       static paths while low. The logic raises it when it releases hold,
       and the loop decks hold it low until 0.5 ns before the first
       reference edge.
     - Row pfd_reset (under 0.006 mV at every corner and crossing). Row
       start_fast_hot_low on the short bench loop_start at the crossing
       (23.1 mV against 50 mV). Rows loop_drift_phase and loop_drift_tune
       hold at every corner (6.27, 1.19 and 10.99 ps; -0.04, -0.58 and
       0.19 mV at tt, ss and ff, loop bench at commit b3088c3), with both
       runs started at the phase error where the pump's charge per cycle
       balances the filter's, found by a three-cycle closed run.
   * - DR-19
     - At the slow-cold crossing the settling deck's operating point
       failed, vtune started at 0 V, and the bench still printed a
       settle_ps.
     - major
     - Every deck reaches its operating point with the detector reset, and
       the bench stops with no figures when a run does not start from its
       preset (vtune and the first phase error, loop_measure::check_start,
       with tests of runs that start away from the preset).
     - Rows settle_start_slow_cold and settle_start_phase_slow_cold on the
       short bench loop_settle_start at the crossing (0.0 mV and 0.05 ps).
   * - DR-20
     - The divider cannot be drawn as a mirror image, because the mapping
       of outputs from master to slave (in to qn, qn to ip, ip to qp, qp
       to in) is a cycle of four. In each latch's channel between the
       track and hold rows one I track lies beside one Q track. The first
       drawing coupled qp to the I pair by 8 fF and qn by 1.5 fF.
     - major
     - A grounded Metal3 shield runs along that channel between the I and
       Q tracks, and the tracks of a pair are 1.4 um apart. The master's
       track-row bases take the other order from the slave's, so that
       each output has the shield beside it once, and each twin pair
       (ip and qp, in and qn) crosses between the latches on mirror-image
       wires of equal length.
     - Extraction (signoff, capacitance only): 0.3 to 0.7 fF between I and
       Q, 19.9 to 20.9 fF from each output to ground. Row div2_iq_error on
       the extracted divider: 0.082, 0.125 and 0.046 degree at tt, ss and
       ff (-0.006, 0.047 and -0.031 on the schematic).
   * - DR-21
     - The extracted divider loads its clock inputs with 13 fF each and
       6.6 fF between them, against the schematic's 5 fF estimates, and the
       oscillator ran 13 to 25 MHz lower at tt. Every band's lock voltage
       moved, and the model missed bandwidth_low at ss and ff (0.466 and
       0.568 MHz), because the highest band inside the window then locked
       near the window's top, where the varactors' gain is lowest.
     - major
     - The fixed tank capacitor CF is 15 fF smaller (19.35 um a side), which
       puts the top band's lock voltage at 0.771, 0.719 and 0.825 V at tt,
       ss and ff (doc/notes/tank_trim_extracted.md). Every bench that holds
       the tank, the LO chain or the loop simulates the extracted divider
       (Magic's netlist with each MOS's parallel fingers as one instance).
     - Row bandwidth_low: 0.789, 0.640 and 0.741 MHz (model bench on the
       extracted divider). The margin at ss is about 0.4 fF of tank
       capacitance, a property of the present varactors' gain. Row
       amplitude_lock_loop at ss: 0.607 V. Every corner in CI.
   * - DR-22
     - With the extracted divider the loop bench's trial run started one LO
       period (637 ps) from the phase it was set to. The reference was
       placed on a divider edge of the free run, whose vtune started
       2.6 mV away, and the divider leaves its balanced start on a cycle
       that such a change can move.
     - major
     - Each closed run's reference is placed on the first divider edge of
       a run with the closed run's own netlist and start, the reference
       held low and the detector reset, which is the same simulation up to
       the detector's release (doc/notes/loop_divider_start.md).
     - The loop bench checks every transistor run's first phase error
       against its set start. It meets every row at tt and ss on the
       extracted divider, and at every corner in CI.
   * - DR-23
     - The varactor pairs had their bulk on vss, so the top gate could not
       be biased high enough to step near the top of the window without
       passing 1.32 V gate to bulk at ff. The gain at the bands' lock
       voltages spanned 56 to 197 MHz/V and the bandwidth 0.58 to
       1.88 MHz (model bench, every corner).
     - critical
     - Each pair sits in its own isolated p-well (the kit's isolbox), with
       source, drain and p-well on vtune, so the oxide sees the gate to
       vtune voltage alone. The pairs are 12, 12 and 20 um at 5/12, 3/5
       and 7/8 of vdd. The isolation n-wells sit on viso, which the bias
       cell takes from vdd through an always-on pmos with 1 pF, so both
       isolation junctions stay reverse biased. The cold start and the
       loop bench's whole-netlist runs run in Gear, because trap stalled
       or stopped at the wells' edge diodes.
     - Model bench rows bandwidth_low, bandwidth_high and phase_margin at
       every corner (gain 78 to 119 MHz/V at the lock voltages, bandwidth
       0.81 to 1.25 MHz, phase margin at least 59.9 deg in the signoff sim
       runs of the design note on the varactor in isolated p-wells). vco
       bench rows varactor_oxide_lock and varactor_oxide_search on each
       device's own terminals, varactor_well_bias on both isolation
       junctions (-0.28 to -0.29 V), bank_switch_junction, and
       bank_switch_terminal, which is missed at ff (1.3636 V) and pending.
   * - DR-24
     - The model evaluated only the bands that the whole-bank fit
       predicted (23 to 28 at tt), while code 22 also holds 3142.4 MHz
       inside the window, and read each band's gain off a quadratic
       through three points, 10% low to 20% high against measured steps.
     - major
     - The fit tries the code beyond each predicted edge band and widens
       the range while codes hold the target. Each band is measured on
       transistors at 0 V, both window ends, vdd and its own lock voltage
       less and plus 25 mV, each point a 1.55 ns run of its own, and its
       gain is the slope of that pair. The phase margin takes the
       divider's fitted delay and the pump's output capacitance (174 to
       192 fF), and the spur's ripple comes from the transistor detector
       and pump at their own static phase offset (balance_ps). The noise
       budget's loop is held to linear.tcl's.
     - Model bench: band_count and each band's gain, bandwidth and phase
       margin, and each worst figure with its band (22 to 28, 8 to 12 and
       39 to 47 at tt, ss and ff, model). fit.test survey-1 to survey-7
       (a C-V step mid-window, seven bands, garbled and short answers),
       balance-1 to balance-3, linear.test agreement-1. The fit of every
       band finds bandwidth_low missed at ss (0.579 MHz at band 12) and
       bandwidth_high at tt and ff, both pending.
   * - DR-25
     - The cold start's oscillator took the whole-bank gain for every
       code, and the lock time was never measured at the band of least
       bandwidth.
     - major
     - The cold start's oscillator follows each band's measured curve at
       its code and the whole-bank form elsewhere. A second cold start at
       each corner lands on the band of least bandwidth through the model
       deck's hold level, and lock_time is the worse of the two.
     - Model bench rows lock_time at every corner and lock_time_slow_cold
       at the slow-cold crossing. coldstart.test coldstart-bands-1 to
       coldstart-bands-9, coldstart-landing-1 and -2, coldstart-worst-1
       to -4.
   * - DR-26
     - The divider's high output sat at vdd_cml and drove the LO buffers'
       bases directly, while the conducting collector sat one buffer swing
       below, so the buffers' HBTs were 0.429, 0.394 and 0.464 V forward
       base to collector at tt, ss and ff and 0.412 V at the fast-hot
       crossing at low supply (quad bench, no mismatch).
     - major
     - Each buffer input is AC coupled (10 um by 10 um cap_cmim) onto a
       base held about 0.3 V below vdd_cml through 3.2 kOhm of rppd from a
       node that half the buffer's reference current sets across 22 um of
       rppd. The output pair, loads and tail are unchanged, so the LO port
       still drives 200 fF a side. The divider's own junctions were
       within the limit (0.266 to 0.320 V) and it stays as drawn.
     - Quad bench rows vbc_divider and vbc_buffer at every corner and
       vbc_buffer_fast_hot_low at the crossing (buffers 0.190, 0.154 and
       0.219 V at tt, ss and ff, 0.185 V at the crossing, divider 0.272,
       0.252 and 0.300 V; signoff sim, schematic leaves with the
       extracted divider). quad_post.test junction cases.
   * - DR-27
     - A fixed tail table cannot hold the swing at the crossings. At the
       slow-cold crossing the swing in lock was 0.39 V and from rest
       0.397 V, at ff with wcs passives the tank at code 56 decayed, and at
       the fast-hot crossing at low supply the core's base-collector
       junctions were 0.565 V forward in lock.
     - major
     - amp_detect, a peak detector on the tank with a clocked comparator
       against a replica threshold, sits in the oscillator, and the logic
       calibrates the tail code against it. The amp and vco benches run
       the same binary search on the detector's own decisions, so no bench
       reads a table.
     - Amp bench rows amp_start_slow_cold (0.481 V from rest),
       amp_lock_swing_slow_cold (0.667 V) and amp_vbc_lock_fast_hot_low
       (0.228 V), and amp_lock_swing at tt, ss and ff (0.667, 0.740 and
       0.639 V; signoff sim on commit 56cdaf5 and its working tree). ff
       with wcs passives cannot be given with ``at`` and stays a run of
       make crossings (0.482 V from rest, 0.667 V in lock). Pending: the
       detector trips higher on the tank at ss and lower at ff than on a
       driven sine, so amplitude_ceiling is missed at ss (0.8366 V) and
       amplitude_lock at ff (0.5916 V) on the vco bench, and make
       crossings has not been run on the calibrating benches.
   * - DR-28
     - A calibrated swing drifts out of its window with temperature. At ss
       one code gave 0.61 to 0.71 V at 85 C and 0.39 V at -40 C.
     - major
     - The tail reference is twelve beta-multiplier currents less 0.44 of
       a vmid/R current, and rises 1.65 to 1.67 times from -40 to 85 C, as
       the coil's series resistance does. The calibration runs only at
       enable, so the code is held while the temperature moves.
     - Amp bench rows amp_held_swing_low and amp_held_swing_high: a code
       calibrated at -40 C run at 85 C and the reverse, at the corner's
       process and supply (0.635 to 0.718 V at tt, 0.644 to 0.797 V at ss,
       0.627 to 0.674 V at ff). Pending: 0.5997 V at the fast-hot crossing
       and 0.5926 V at ss with bcs passives.
   * - DR-29
     - A 5-bit tail DAC could not reach the threshold at slow-cold: 0.7 V
       needed codes 31 to 36 of 31.
     - major
     - A 6-bit DAC of 72 uA per LSB at tt on the reference of DR-28.
     - Amp bench rows amp_code_distance (the four calibrated codes at
       least 21 codes from either end at tt, ss, ff and the four
       crossings) and amp_tail_step (0.0722 mA at tt), and vco_start row
       tail_code_room. The planted fault half_tail halves the DAC and fails
       amp_tail_step (0.0370 mA). The core's junctions at the top codes,
       which the search's first trial visits, stand in the pending list.
   * - DR-30
     - With the amplitude calibrations in every restart, a restart count
       cleared by each calibration would never reach its limit on a target
       just beyond an end code, and the driver would report a lock
       time-out.
     - major
     - The restart count clears only on en, on a written cal_start and
       after 16 locked windows. The sequencer already did so, and the
       calibrations of a restart leave it alone.
     - Logic bench case dr30_near_miss: the target 40 MHz beyond code 0
       (count 253): four sequences of two calibrations and a search, then
       out_of_range 148.7 us after the enable write (Icarus, commit
       2d53e66). With the count cleared by each first calibration the case
       fails with 11 searches and no flag in 400 us.
   * - DR-31
     - Calibrated to 0.66 to 0.70 V mid-bank, the tank would swing 0.82 to
       0.87 V at code 0 during the search.
     - major
     - The first calibration runs at bank code 16, and the second at the
       searched code.
     - Logic bench calibration cases; the amp bench reports codes 0 and 63
       from rest on the first calibration's code (0.522 to 0.595 V, both
       start at every corner and crossing), and the vco bench sweeps every
       code on it. Pending: that sweep still reaches 0.8366 V at code 0 at
       ss with vtune at vdd - 0.3 V (amplitude_ceiling).
   * - DR-32
     - A divider that stopped across a search step's closing toggle made
       the next step count twice (508 edges in 128 reference cycles), and
       the search ended two codes off.
     - major
     - Each counter's window is labelled before it opens, and a count is
       taken only from a window whose opening toggle both counters saw, so
       a stopped divider reads 0.
     - Logic bench case dr32_stopped_divider: stops of 0.25, 0.5 and
       1.5 us at five start times and two phases, 30 runs, each locked
       within 30 us.
   * - DR-33
     - A search that ended at code 0 or 63 set out_of_range with the
       target 15 to 25 MHz beyond, inside the control window's reach.
     - major
     - The flag is set only when the last count is at least 6 counts off
       target. Nearer misses go to the acquisition time-out and the
       restart count.
     - Logic bench cases dr33_code0_counts and dr33_code63_counts (5 and 6
       counts off at 16 phases), dr33_code0_reach_15mhz to
       dr33_code63_reach_25mhz (each must lock).
   * - DR-34
     - cutlo_calibrate on a block stopped out of range returned
       CUTLO_ERR_NO_START.
     - minor
     - cutlo_calibrate reads STATUS first and returns CUTLO_ERR_RANGE when
       out_of_range is set. cutlo_wait_lock on a disabled block returns
       CUTLO_ERR_NOT_ENABLED.
     - The driver's scripted test (tests/cutlo_drv_test.c), with the
       stopped block and the disabled block.
   * - DR-35
     - The cold start's release drove vtune to -0.666 V at tt and -1.007 V
       at ff with a cycle slip, because the model's pump had no output
       compliance and the divider chain started at any phase.
     - critical
     - The model's pump carries its output current against output voltage
       from a DC run of the transistor pump at the corner. The TSPC
       chain holds every output high while en_tspc is low, so its first
       rising edge comes on the 16th div_clk edge after release, and the
       logic raises en_tspc on the clock edge that releases hold. The
       model's divider takes the same reset.
     - Dividers bench row release_first_edge at every corner. Model bench
       rows release_vtune_low, release_vtune_high and release_slips at
       every corner, from three divider phases at the release. Logic bench
       cases dr35_release and dr35_every_release. make release compares
       the settling deck's release with the model's (17.2% at tt). The
       first comparison's error, 0.14 to 1.27 ns, is over the plan's
       0.7 ns and stands in the pending list.
   * - DR-36
     - Codes calibrated at -40 C on a slow part, held to 85 C, leave the
       loop above the control window with too little bandwidth.
     - minor
     - README section 5.2 and the datasheet: write cal_start after large
       temperature changes.
     - None (documents).
