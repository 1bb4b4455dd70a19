Cutlo settling run with behavioural oscillator and dividers
* ------------------------------------------------------------------------
* settle.sp   Settling run deck, filled in by settle.tcl
* ------------------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"

* ------------------------------------------------------------------------
* Run parameters
* ------------------------------------------------------------------------
.param fref   = 98.2e6
.param fnom   = {32 * fref}
.param f0     = @F0@
.param k1     = @K1@
.param k2     = @K2@
.param v0     = @V0@
.param cin    = @CIN@
.param vpre   = @VPRE@
.param step   = @STEP@
.param tmax   = @TMAX@
.param tedge  = 50p

* Reference and divider drive the detector through the same resistance, so
* their input delays cancel in the phase error.
.param rsrc   = 300

* The oscillator starts at the trough of its wave, and the first divider
* edge comes on its fifth rising edge, 4.25 cycles in. The reference is set
* 2 ps later to cover the bridge delay.
.param cycles0 = 4.25
.param tref0   = {cycles0 / fnom + 2p + step}

* ------------------------------------------------------------------------
* Supplies and static controls
* ------------------------------------------------------------------------
Vdd     vdd      0   {vdd}
Vosc    vdd_osc  0   {vdd_osc}
Vcml    vdd_cml  0   {vdd_cml}

* Control bits behind 1 kohm, as on the vco bench
Ven     en_src   0   {vdd}
Ren     en_src   en  1k
Vhold   hold_src 0   0
Rhold   hold_src hold 1k
Vicp0   icp0_src 0   {vdd}
Ricp0   icp0_src icp0 1k
Vicp1   icp1_src 0   0
Ricp1   icp1_src icp1 1k

* The detector is held reset through the operating point and released
* 0.5 ns before the first reference edge.
Ven_pfd en_pfd_src 0 pwl(0 0 {tref0 - 0.55n} 0 {tref0 - 0.5n} {vdd})
Ren_pfd en_pfd_src en_pfd 1k

* ------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------
Vref    ref_src  0   pulse(0 {vdd} {tref0} {tedge} {tedge} {0.5 / fref - tedge} {1 / fref})
Rref    ref_src  ref {rsrc}

* ------------------------------------------------------------------------
* Transistor blocks
* ------------------------------------------------------------------------
* The sinks of blocks not simulated here end on their own supplies.
Xbias   vdd 0 en vmid vvar0 vvar1 vvar2 vdd_osc vdd_cml vdd_cml vdd_cml vdd_cml vdd_cml ib_cp viso bias
Xpfd    vdd 0 ref div en_pfd up upb dn dnb pfd
Xcp     vdd 0 up upb dn dnb cpout vmid hold icp0 icp1 ib_cp cp
Xlf     0 cpout vtune loop_filter

* ------------------------------------------------------------------------
* Behavioural oscillator and divide-by-32
* ------------------------------------------------------------------------
* The block's output is the divider's wave, so the run steps from one
* divider edge to the next rather than through every oscillator cycle.
* The bridge's 2 ps are the bridge and counter delays of the separate
* divider that this block replaces.
Nosc    vtune osc_p osc_n osc_model
.model osc_model cutlo_edges f0={f0} k1={k1} k2={k2} v0={v0} fnom={fnom}
+ phase0=-0.25 ratio=32 first=4 cin={cin} amp=0.5 gain=30 hmax={tmax}
Aosc    [osc_p] [div_d] osc_adc
.model osc_adc adc_bridge(in_low=0 in_high=0 rise_delay=2p fall_delay=2p)
Adac    [div_d] [div_src] div_dac
.model div_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2}
+ input_load=1p t_rise={tedge} t_fall={tedge})
Rdiv    div_src  div {rsrc}

* ------------------------------------------------------------------------
* Preset
* ------------------------------------------------------------------------
* xlf.zero is the node between the filter's R1 and C1.
.ic v(cpout)={vpre} v(xlf.zero)={vpre} v(vtune)={vpre}

.control
set num_threads=1
pre_osdi @OSDI_EDGES@
option method=trap reltol=1e-4
tran 1p @TSTOP@ 0 @TMAX@
rusage all
* the last accepted point, since a measure at the stop time can miss it
let vtune_end = v(vtune)[length(time) - 1]
print vtune_end
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata @WAVE@ v(ref) v(div) v(vtune)
.endc
.end
