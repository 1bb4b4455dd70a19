Cutlo loop with behavioural or transistor detector, pump and bias
* ------------------------------------------------------------------------
* behavioural_loop.sp   Block swap deck, filled in by swap.tcl
* ------------------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"

* ------------------------------------------------------------------------
* Block selection
* ------------------------------------------------------------------------
* 1 takes the transistor cell, 0 its behavioural stand-in
.param detector_cell = @DETECTOR_CELL@
.param pump_cell     = @PUMP_CELL@
.param bias_cell     = @BIAS_CELL@
.param filter_cell   = @FILTER_CELL@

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
.param icp_up = @ICP_UP@
.param icp_dn = @ICP_DN@
.param isink  = 100u

* Reference and divider drive the detector through the same resistance, so
* their input delays cancel in the phase error.
.param rsrc   = 300

* First divider edge on the fifth oscillator edge, as in settle.sp
.param cycles0 = 4.25
.param tref0   = {cycles0 / fnom + 2p + step}

* ------------------------------------------------------------------------
* Supplies and static controls
* ------------------------------------------------------------------------
Vdd     vdd      0   {vdd}
Vosc    vdd_osc  0   {vdd_osc}
Vcml    vdd_cml  0   {vdd_cml}
Ven     en       0   {vdd}
Vhold   hold     0   0
Vicp0   icp0     0   {vdd}
Vicp1   icp1     0   0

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
* Detector
* ------------------------------------------------------------------------
.if (detector_cell == 1)
Xpfd    vdd 0 ref div en_pfd up upb dn dnb pfd
.else
* The reset path holds 180 ps in the AND gate and 10 ps in each flip-flop,
* so up and dn both pulse for about 200 ps at lock.
Aedge   [ref div] [ref_d div_q] edge_adc
.model edge_adc adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
Aone    one high
.model high d_pullup(load=1p)
Aup     one ref_d NULL reset up_q upb_q pfd_flop
Adn     one div_q NULL reset dn_q dnb_q pfd_flop
.model pfd_flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=0
+ rise_delay=1p fall_delay=1p data_load=1p clk_load=1p set_load=1p reset_load=1p)
Areset  [up_q dn_q] reset pfd_reset
.model pfd_reset d_and(rise_delay=180p fall_delay=10p input_load=1p)
Aout    [up_q upb_q dn_q dnb_q] [up upb dn dnb] pfd_dac
.model pfd_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2}
+ input_load=1p t_rise={tedge} t_fall={tedge})
.endif

* ------------------------------------------------------------------------
* Pump
* ------------------------------------------------------------------------
.if (pump_cell == 1)
Xcp     vdd 0 up upb dn dnb cpout vmid hold icp0 icp1 ib_cp cp
.else
* Dump-free ideal pump. The leak gives cpout a DC path for the operating
* point and costs 0.6 nA at the preset.
Bup     0      cpout  I = {icp_up} * min(max(v(up) / {vdd}, 0), 1)
Bdn     cpout  0      I = {icp_dn} * min(max(v(dn) / {vdd}, 0), 1)
Rleak   cpout  0      1e9
* The reference input ends on 6 kohm, a stand-in for the pump's diode.
* Without a load the ideal sink leaves ib_cp floating and ngspice crashes.
Rdiode  vdd    ib_cp  6k
.endif

* ------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------
* The sinks of blocks not simulated here end on their own supplies.
.if (bias_cell == 1)
Xbias   vdd 0 en vmid vvar0 vvar1 vvar2 vdd_osc vdd_cml vdd_cml vdd_cml vdd_cml vdd_cml ib_cp viso bias
.else
* Varactor taps at the ratios of the bias ladder
Vmid    vmid     0   {vdd / 2}
Vvar0   vvar0    0   {0.4167 * vdd}
Vvar1   vvar1    0   {0.6 * vdd}
Vvar2   vvar2    0   {0.875 * vdd}
Iref    ib_cp    0   {isink}
.endif

* ------------------------------------------------------------------------
* Filter
* ------------------------------------------------------------------------
.if (filter_cell == 1)
Xlf     0 cpout vtune loop_filter
.else
* Fitted values, the wires of the cell and the top level included
Cf2     cpout    0      @C2@
Rf1     cpout    zero   @R1@
Cf1     zero     0      @C1@
Rf3     cpout    vtune  @R3@
Cf3     vtune    0      @C3@
.endif

* ------------------------------------------------------------------------
* Behavioural oscillator
* ------------------------------------------------------------------------
Nosc    vtune osc_p osc_n osc_model
.model osc_model cutlo_osc f0={f0} k1={k1} k2={k2} v0={v0} fnom={fnom}
+ phase0=-0.25 cin={cin} amp=0.5 gain=30 hmax={tmax}

* ------------------------------------------------------------------------
* Behavioural divide-by-32
* ------------------------------------------------------------------------
* The threshold sits at the middle of the oscillator's steep edge.
Aosc    [osc_p] [clk_d] osc_adc
.model osc_adc adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
Adiv    clk_d div_d div_count
.model div_count d_fdiv(div_factor=32 high_cycles=16 i_count=28
+ rise_delay=1p fall_delay=1p freq_in_load=1p)
Adac    [div_d] [div_src] div_dac
.model div_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2}
+ input_load=1p t_rise={tedge} t_fall={tedge})
Rdiv    div_src  div {rsrc}

* ------------------------------------------------------------------------
* Preset
* ------------------------------------------------------------------------
* zero is the node between the filter's R1 and C1.
.if (filter_cell == 1)
.ic v(cpout)={vpre} v(xlf.zero)={vpre} v(vtune)={vpre}
.else
.ic v(cpout)={vpre} v(zero)={vpre} v(vtune)={vpre}
.endif

.control
set num_threads=1
pre_osdi @OSDI@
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
