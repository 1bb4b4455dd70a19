Cutlo cold start with the control logic and the bring-up code
* ------------------------------------------------------------------------
* coldstart.sp   Behavioural cold start deck, filled in by coldstart.tcl
* ------------------------------------------------------------------------

* ------------------------------------------------------------------------
* Model parameters
* ------------------------------------------------------------------------
.param vdd     = @VDD@
.param vmid    = @VMID@
.param fref    = @FREF@
.param fnom    = {@N@ * fref}
.param r1      = @R1@
.param c1      = @C1@
.param c2      = @C2@
.param r3      = @R3@
.param c3      = @C3@
.param cin     = @CIN@
.param cout    = @COUT@
.param td_div  = @TD_DIV@
.param amp_threshold = @AMP_THRESHOLD@

* ------------------------------------------------------------------------
* Run parameters
* ------------------------------------------------------------------------
* phase0 sets the oscillator's phase at time zero, and so the phase of
* div_clk against the reference when the divider chain is released.
* vshift moves the pump's hold level from the fitted one, which moves the
* band that the search ends on. scale multiplies every frequency and
* amp_scale the tank's swing.
.param tmax    = @TMAX@
.param phase0  = @PHASE0@
.param vshift  = @VSHIFT@
.param scale   = @SCALE@
.param amp_scale = @AMP_SCALE@
.param tedge   = 50p
.param tclock  = 200p
.param rsrc    = 300
.param tpor    = 20n

* ------------------------------------------------------------------------
* Reference and power-on reset
* ------------------------------------------------------------------------
* The reference's edges carry a corner at half of vdd, where the input
* bridge reads them, because a bridge posts an edge at the first time
* point past its threshold and the time points here can lie 25 ps apart
* on a 50 ps ramp.
.param tref0   = 1n
.param tperiod = {1 / fref}
Vref    ref_src  0   pwl(0 0 {tref0} 0 {tref0 + tedge / 2} {vdd / 2} {tref0 + tedge} {vdd}
+ {tref0 + tperiod / 2} {vdd} {tref0 + tperiod / 2 + tedge / 2} {vdd / 2}
+ {tref0 + tperiod / 2 + tedge} 0 {tref0 + tperiod} 0) r={tref0}
Rref    ref_src  ref {rsrc}
Vpor    por_src  0   pwl(0 0 {tpor} 0 {tpor + tedge} {vdd})
Rpor    por_src  por {rsrc}

* ------------------------------------------------------------------------
* Input bridges
* ------------------------------------------------------------------------
Ain     [por ref div] [rst_n ref_d div_d] in_adc
.model in_adc adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)

* ------------------------------------------------------------------------
* Control logic and bring-up code
* ------------------------------------------------------------------------
* The outputs leave the model tclock after the edge that set them.
Alogic  [amp_q rst_n div_d ref_d]
+       [en_bias_d en_osc_d en_div_d en_tspc_d hold_d en_pfd_d
+        bank5_d bank4_d bank3_d bank2_d bank1_d bank0_d
+        tail5_d tail4_d tail3_d tail2_d tail1_d tail0_d icp1_d icp0_d
+        lock_d out_of_range_d enable_write_d done_d] logic
.model logic d_cosim(simulation="@COSIM@" delay={tclock})

Actl    [en_bias_d en_osc_d en_div_d en_tspc_d hold_d en_pfd_d icp1_d icp0_d
+        lock_d out_of_range_d enable_write_d done_d]
+       [en_bias en_osc en_div en_tspc hold en_pfd_a icp1 icp0
+        lock out_of_range enable_write done] ctl_dac
Abank   [bank5_d bank4_d bank3_d bank2_d bank1_d bank0_d]
+       [bank5 bank4 bank3 bank2 bank1 bank0] ctl_dac
Atail   [tail5_d tail4_d tail3_d tail2_d tail1_d tail0_d]
+       [tail5 tail4 tail3 tail2 tail1 tail0] ctl_dac
.model ctl_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2}
+ input_load=1p t_rise={tedge} t_fall={tedge})

* Observed outputs end on the next stage's gate load
Cen_osc  en_osc       0  2f
Cen_div  en_div       0  2f
Cen_tspc en_tspc      0  2f
Cen_pfd  en_pfd_a     0  2f
Clock    lock         0  2f
Crange   out_of_range 0  2f
Cwrite   enable_write 0  2f
Cdone    done         0  2f

* ------------------------------------------------------------------------
* Bank code
* ------------------------------------------------------------------------
* Binary-weighted resistors sum the bits, so the code node sits at
* vdd * code / 63.
Rbank5  bank5  code  1k
Rbank4  bank4  code  2k
Rbank3  bank3  code  4k
Rbank2  bank2  code  8k
Rbank1  bank1  code  16k
Rbank0  bank0  code  32k
Ccode   code   0     2f

* ------------------------------------------------------------------------
* Tail code and amplitude detector
* ------------------------------------------------------------------------
* The tail code node is built as the bank's. The swing is the fit's curve
* against the tail code at bank code 16 times its ratio against the bank
* code, zero while the oscillator is off. The comparator decides on the
* reference's rising edge and holds its output until the next one.
Rtail5  tail5  tcode  1k
Rtail4  tail4  tcode  2k
Rtail3  tail3  tcode  4k
Rtail2  tail2  tcode  8k
Rtail1  tail1  tcode  16k
Rtail0  tail0  tcode  32k
Ctcode  tcode  0      2f
Bswing  swing  0  V = {amp_scale} * min(max(v(en_osc) / {vdd}, 0), 1)
+       * pwl(63 * v(tcode) / {vdd}, @AMP_TAIL@)
+       * pwl(63 * v(code) / {vdd}, @AMP_BANK@)
Acmp    [swing] [amp_d] cmp_adc
.model cmp_adc adc_bridge(in_low={amp_threshold} in_high={amp_threshold} rise_delay=1p fall_delay=1p)
Aamp    amp_d ref_d NULL NULL amp_q amp_qb amp_flop
.model amp_flop d_dff(clk_delay=300p set_delay=10p reset_delay=10p ic=0
+ rise_delay=1p fall_delay=1p data_load=1p clk_load=1p set_load=1p reset_load=1p)

* ------------------------------------------------------------------------
* Oscillator frequency
* ------------------------------------------------------------------------
* Each band's measured curve at its own code, the whole-bank form at the
* others, as a ratio to fnom. The code node is read to the nearest code.
Bratio  ratio  0  V = {scale} / {fnom} * (
@RATIO@
+ )

* ------------------------------------------------------------------------
* Oscillator and divider chain
* ------------------------------------------------------------------------
* The model runs the divide-by-two on en_div and holds the divide-by-16
* reset while en_tspc is low. Its output is the chain's output, with the
* fitted delay.
Nvco    ratio en_osc en_div en_tspc div_p div_n vco_model
.model vco_model cutlo_vco fnom={fnom} ven={vdd} phase0={phase0}
+ delay={td_div} first=16 amp=0.5 gain=30 hmax={tmax} tsettle={1p + tedge / 2}

* The threshold sits at the middle of the output's steep edge.
Achain  [div_p] [div_q] chain_adc
.model chain_adc adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
* The divider drives the detector without the reference's source
* resistance, because an RC there costs a cluster of short time steps at
* every edge. The model puts a time point just past the middle of each
* edge, where the input bridge reads it.
Adac    [div_q] [div] div_dac
.model div_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2}
+ input_load=1p t_rise={tedge} t_fall={tedge})

* ------------------------------------------------------------------------
* Detector
* ------------------------------------------------------------------------
* The reset path holds 180 ps in the AND gate and 10 ps in each flip-flop,
* so up and dn both pulse for about 200 ps at lock. A low en_pfd holds
* both flip-flops reset.
Apfd_en [en_pfd_a] [en_pfd_d2] en_adc
.model en_adc adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
Aone    one high
.model high d_pullup(load=1p)
Aup     one ref_d NULL reset up_q upb_q pfd_flop
Adn     one div_d NULL reset dn_q dnb_q pfd_flop
.model pfd_flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=0
+ rise_delay=1p fall_delay=1p data_load=1p clk_load=1p set_load=1p reset_load=1p)
Aboth   [up_q dn_q] both pfd_and
.model pfd_and d_and(rise_delay=180p fall_delay=10p input_load=1p)
Aoff    en_pfd_d2 pfd_off pfd_not
.model pfd_not d_inverter(rise_delay=1p fall_delay=1p input_load=1p)
Areset  [both pfd_off] reset pfd_or
.model pfd_or d_or(rise_delay=1p fall_delay=1p input_load=1p)
Aout    [up_q dn_q] [up dn] pfd_dac
.model pfd_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2}
+ input_load=1p t_rise={tedge} t_fall={tedge})
Cup     up  0  2f
Cdn     dn  0  2f

* ------------------------------------------------------------------------
* Pump
* ------------------------------------------------------------------------
* Each current follows the transistor pump's output characteristic at
* code 1, scaled by the ICP code in 50 uA steps and gated by the bias.
* In hold the pump pulls cpout towards its hold level, moved by vshift.
.param ion = {1 / vdd}
Bscale  scale_i 0     V = (1 + v(icp0) * ion + 2 * v(icp1) * ion) / 2
+       * min(max(v(en_bias) * ion, 0), 1)
Bup     0      cpout  I = v(scale_i) * min(max(v(up) * ion, 0), 1)
+       * pwl(v(cpout), @PUMP_UP@)
Bdn     cpout  0      I = v(scale_i) * min(max(v(dn) * ion, 0), 1)
+       * pwl(v(cpout), @PUMP_DN@)
Bhold   0      cpout  I = min(max(v(en_bias) * ion, 0), 1) * min(max(v(hold) * ion, 0), 1)
+       * pwl(v(cpout) - vshift, @PUMP_HOLD@)
Rleak   cpout  0      1e9
Cout    cpout  0      {cout}

* ------------------------------------------------------------------------
* Filter
* ------------------------------------------------------------------------
C2      cpout  0      {c2}
R1      cpout  zero   {r1}
C1      zero   0      {c1}
R3      cpout  vtune  {r3}
C3      vtune  0      {c3}
Cin     vtune  0      {cin}

* ------------------------------------------------------------------------
* Discharged filter at power-up
* ------------------------------------------------------------------------
.ic v(cpout)=0 v(zero)=0 v(vtune)=0

.control
set num_threads=1
pre_osdi @OSDI@
* Gear in place of trap: at ff the run on the band of least bandwidth
* stalled at 18.0051 us with trap, its time step collapsing after lock.
option method=gear reltol=1e-4
* A run to lock stops AFTER seconds after the lock flag first rises.
* The stop is a control breakpoint, so the deck runs on to TSTOP when the
* flag never rises.
@STOP_LOCK@
tran 1p @TSTOP@ 0 @TMAX@
let t_end = time[length(time) - 1]
if t_end < 0.999 * @TSTOP@
  let t_after = t_end + @AFTER@
  delete all
  stop when time > $&t_after
  resume
end
rusage all
meas tran enable_s  when v(enable_write)=@HALF@ rise=1
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata @WAVE@ v(ref) v(div) v(lock) v(vtune) v(en_pfd_a) v(en_div) v(tcode)
.endc
.end
