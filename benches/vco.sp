Cutlo oscillator bench: calibrated bank sweep over the control window
* ------------------------------------------------------------------------
* vco.sp   Oscillator calibration, bank sweep and device stress
* ------------------------------------------------------------------------

* Supplies vdd, vdd_osc and vdd_cml come from the sign-off command

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.include ../build/netlist/coil.spice
.include ../build/netlist/cap_bank.spice
.include ../build/netlist/varactor.spice
.include ../build/netlist/vco_core.spice
.include ../build/netlist/amp_detect.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/div2_cml.spice
.include ../build/netlist/loop_filter.spice
.include ../spice/vco.spice

* ------------------------------------------------------------------------
* Run state
* ------------------------------------------------------------------------
* vtune_point: 0 at 0.3 V, 0.5 at vmid, 1 at vdd - 0.3 V
.param bank_code   = 16
.param vtune_point = 0.5
.param tail_code   = 32
.param vtune_set   = {0.3 + vtune_point*(vdd - 0.6)}

* Start kick, as the swing it gives. During a calibration it is the last
* trial's swing per code times the code under trial, less 5%, so the
* tank starts just under its steady swing. kick_fixed > 0 overrides it.
.param tail_volts  = 0.026
.param kick_fixed  = 0
.param kick_swing  = {(kick_fixed > 0)*kick_fixed + (kick_fixed <= 0)*0.95*tail_volts*tail_code}
.param kick_amps   = {min(12m, 8m*kick_swing)}

* Detector clock's first rising edge, and the level at which the
* detector's hold node and its filter start (the replica's, set by an
* operating point before the first run)
.param clk_first   = 5n
.param vstart      = 0.5
.ic v(xdut.xamp.vdet)={vstart} v(xdut.xamp.gdet)={vstart}

.param bank_bit0 = {floor(bank_code/1)  - 2*floor(bank_code/2)}
.param bank_bit1 = {floor(bank_code/2)  - 2*floor(bank_code/4)}
.param bank_bit2 = {floor(bank_code/4)  - 2*floor(bank_code/8)}
.param bank_bit3 = {floor(bank_code/8)  - 2*floor(bank_code/16)}
.param bank_bit4 = {floor(bank_code/16) - 2*floor(bank_code/32)}
.param bank_bit5 = {floor(bank_code/32) - 2*floor(bank_code/64)}
.param tail_bit0 = {floor(tail_code/1)  - 2*floor(tail_code/2)}
.param tail_bit1 = {floor(tail_code/2)  - 2*floor(tail_code/4)}
.param tail_bit2 = {floor(tail_code/4)  - 2*floor(tail_code/8)}
.param tail_bit3 = {floor(tail_code/8)  - 2*floor(tail_code/16)}
.param tail_bit4 = {floor(tail_code/16) - 2*floor(tail_code/32)}
.param tail_bit5 = {floor(tail_code/32) - 2*floor(tail_code/64)}

* ------------------------------------------------------------------------
* Supplies and logic
* ------------------------------------------------------------------------
vosc  vdd_osc 0 {vdd_osc}
vlog  vdd     0 {vdd}

* Static control bits through a 1 kohm driver impedance
ven   en_src  0 {vdd}
ren   en_src  en 1k
vb0   b0_src  0 {vdd*bank_bit0}
vb1   b1_src  0 {vdd*bank_bit1}
vb2   b2_src  0 {vdd*bank_bit2}
vb3   b3_src  0 {vdd*bank_bit3}
vb4   b4_src  0 {vdd*bank_bit4}
vb5   b5_src  0 {vdd*bank_bit5}
rb0   b0_src  bank0 1k
rb1   b1_src  bank1 1k
rb2   b2_src  bank2 1k
rb3   b3_src  bank3 1k
rb4   b4_src  bank4 1k
rb5   b5_src  bank5 1k
vt0   t0_src  0 {vdd*tail_bit0}
vt1   t1_src  0 {vdd*tail_bit1}
vt2   t2_src  0 {vdd*tail_bit2}
vt3   t3_src  0 {vdd*tail_bit3}
vt4   t4_src  0 {vdd*tail_bit4}
vt5   t5_src  0 {vdd*tail_bit5}
rt0   t0_src  tail0 1k
rt1   t1_src  tail1 1k
rt2   t2_src  tail2 1k
rt3   t3_src  tail3 1k
rt4   t4_src  tail4 1k
rt5   t5_src  tail5 1k

* ------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------
* The bias cell feeds the oscillator's tail reference and varactor gates
* and the divider, as in the whole netlist. Its other sinks, which feed
* the LO buffers, converters and pump there, are returned to vdd.
xbias vdd 0 en vmid vvar0 vvar1 vvar2 ib_vco ib_div
+     vdd vdd vdd vdd vdd viso  bias

* ------------------------------------------------------------------------
* Loop filter output
* ------------------------------------------------------------------------
* The filter cell itself, its input held by the source, so vtune sees R3,
* C3 and the wire of the whole netlist
vtune_src vtune_drive 0 {vtune_set}
xfilter   0 vtune_drive vtune  loop_filter

* ------------------------------------------------------------------------
* Oscillator and its load
* ------------------------------------------------------------------------
xdut vdd_osc vdd 0 tp tn vtune vvar0 vvar1 vvar2 viso
+    bank0 bank1 bank2 bank3 bank4 bank5 tail0 tail1 tail2 tail3 tail4 tail5 ib_vco en clk amp_high vco

* Detector clock: a reference-rate square wave behind 300 ohm, and the
* logic's synchronizer as the output's load
vclk  clk_src 0 pulse(0 {vdd} {clk_first} 50p 50p 5.0417n 10.1833n)
rclk  clk_src clk 300
xwamp amp_high 0 cparasitic C=5f

* The tank's load, as in the whole netlist: 15 fF of wire a side and the
* quadrature divider's AC-coupled clock inputs, the divider biased by the
* bias cell and its outputs loaded by 30 fF a side for the LO buffer, the
* converter and their wires. With the whole LO chain and its mixer loads
* in its place the swing moved by less than 0.1 mV (tt, bank code 24), at
* 1.5 times this bench's time.
xwtp   tp   0  cparasitic C=15f
xwtn   tn   0  cparasitic C=15f
vcml   vdd_cml 0 {vdd_cml}
xdiv   vdd_cml 0 tp tn div_ip div_in div_qp div_qn ib_div en  div2_cml
xwip   div_ip  0  cparasitic C=30f
xwin   div_in  0  cparasitic C=30f
xwqp   div_qp  0  cparasitic C=30f
xwqn   div_qn  0  cparasitic C=30f

* Start kick: a 100 ps pulse across the tank, about 8 mA for each volt of
* differential peak it leaves
ikick tp tn pulse(0 {kick_amps} 10p 10p 10p 100p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------------
* Replica level
* ------------------------------------------------------------------------
op
let start = v(xdut.xamp.vrep)
set start = "$&start"
alterparam vstart = $start
destroy all

save tp tn vtune viso vdd amp_high vosc#branch xdut.xcore.bp xdut.xcore.bn
+    xdut.xvar.gp0 xdut.xvar.gn0 xdut.xvar.gp1 xdut.xvar.gn1 xdut.xvar.gp2 xdut.xvar.gn2
+    xdut.xbank.top0 xdut.xbank.gate0 xdut.xbank.bot0 xdut.xbank.top1 xdut.xbank.gate1 xdut.xbank.bot1
+    xdut.xbank.top2 xdut.xbank.gate2 xdut.xbank.bot2 xdut.xbank.top3 xdut.xbank.gate3 xdut.xbank.bot3
+    xdut.xbank.top4 xdut.xbank.gate4 xdut.xbank.bot4 xdut.xbank.top5 xdut.xbank.gate5 xdut.xbank.bot5

* ------------------------------------------------------------------------
* First calibration: bank code 16, vtune at vmid
* ------------------------------------------------------------------------
* One run a trial, read 3 ns after the detector's first decision at 9 ns,
* since amp_high takes about 1.4 ns to follow a decision. An earlier
* edge reads the code just over the trip point low at ss (design note:
* Calibrating vco bench).
set cal_step = 7p
set cal_stop = 12n
set cal_from = 2n
alterparam clk_first = 9n
alterparam bank_code = 16
alterparam vtune_point = 0.5
.include tail_search.control
set tail_first = $tail_cal
set tail_first_trials = ( $tail_trials )
set tail_first_readings = ( $tail_readings )
set swing_first = $tail_swing
destroy all

* ------------------------------------------------------------------------
* Bank search at vmid on the first calibration's code
* ------------------------------------------------------------------------
* From the top bit down, a frequency at or above 3142.4 MHz (a count of
* 256 or more) keeps the bit under trial. The frequency is taken over
* five cycles from 1.2 ns, as the sweep takes it.
alterparam clk_first = 5n
alterparam kick_fixed = 0.5
alterparam tail_code = $tail_first
set search_code = 0
set search_trials = ( )
set search_mhz = ( )
set search_margin = 1e6
foreach weight 32 16 8 4 2 1
  let next = $search_code + $weight
  set trial = "$&next"
  alterparam bank_code = $trial
  reset
  tran 7p 3.8n 0 7p
  let vdiff = v(tp) - v(tn)
  meas tran cycle_first when vdiff=0 rise=1 td=1.2n
  meas tran cycle_last when vdiff=0 rise=6 td=1.2n
  let mhz = 5/(cycle_last - cycle_first)/1e6
  let margin = abs(mhz - 3142.4)
  let least = $search_margin
  if margin < least
    set search_margin = "$&margin"
  end
  set search_trials = ( $search_trials $trial )
  set search_mhz = ( $search_mhz "$&mhz" )
  if mhz >= 3142.4
    set search_code = $trial
  end
  destroy all
end

* ------------------------------------------------------------------------
* Second calibration at the searched code
* ------------------------------------------------------------------------
alterparam kick_fixed = 0
alterparam clk_first = 9n
alterparam bank_code = $search_code
alterparam vtune_point = 0.5
.include tail_search.control
set tail_lock = $tail_cal
set swing_lock = $tail_swing
destroy all

* ------------------------------------------------------------------------
* Bank sweep and lock code
* ------------------------------------------------------------------------
* Every code at both ends of the control window on the first
* calibration's code (stage 0), then the searched code on the second's
* (stage 1). Runs stop at 3.8 ns and are counted from 1.2 ns.
alterparam clk_first = 5n
alterparam kick_fixed = 0.5
foreach stage 0 1
  if $stage = 0
    set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
+                 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 )
    alterparam tail_code = $tail_first
  else
    set codes = ( $search_code )
    alterparam tail_code = $tail_lock
  end
  foreach code $codes
    foreach point 0 1
      alterparam bank_code = $code
      alterparam vtune_point = $point
      reset
      tran 7p 3.8n 0 7p
      let vdiff = v(tp) - v(tn)
      let control = v(vtune)
      let supply = -i(vosc)
      * Varactor oxide: largest gate voltage against the device's own
      * source, drain and p-well, all three on vtune.
      * max(a, b) is written as (a + b + |a - b|) / 2.
      let oxide = abs(v(xdut.xvar.gp0) - v(vtune))
      foreach gate gn0 gp1 gn1 gp2 gn2
        let across = abs(v(xdut.xvar.$gate) - v(vtune))
        let oxide = 0.5*(oxide + across + abs(oxide - across))
      end

      * Isolation junctions, forward bias: p-well (vtune) to n-well (viso)
      * and substrate (vss) to n-well
      let well_top = v(vtune) - v(viso)
      let well_bottom = -v(viso)
      let well = 0.5*(well_top + well_bottom + abs(well_top - well_bottom))

      * Bank switches: largest voltage between two of drain, gate, source
      * and bulk (vss), and the forward bias of the drain and source
      * junctions to the bulk
      let switch = abs(v(xdut.xbank.top0) - v(xdut.xbank.gate0))
      let junction = -v(xdut.xbank.top0)
      foreach bit 0 1 2 3 4 5
        let sw_d = v(xdut.xbank.top{$bit})
        let sw_g = v(xdut.xbank.gate{$bit})
        let sw_s = v(xdut.xbank.bot{$bit})
        let across = abs(sw_d - sw_g)
        let switch = 0.5*(switch + across + abs(switch - across))
        let across = abs(sw_d - sw_s)
        let switch = 0.5*(switch + across + abs(switch - across))
        let across = abs(sw_g - sw_s)
        let switch = 0.5*(switch + across + abs(switch - across))
        let across = abs(sw_d)
        let switch = 0.5*(switch + across + abs(switch - across))
        let across = abs(sw_g)
        let switch = 0.5*(switch + across + abs(switch - across))
        let across = abs(sw_s)
        let switch = 0.5*(switch + across + abs(switch - across))
        let across = -sw_d
        let junction = 0.5*(junction + across + abs(junction - across))
        let across = -sw_s
        let junction = 0.5*(junction + across + abs(junction - across))
      end

      * Largest forward base-collector voltage of the core
      let forward_p = v(xdut.xcore.bp) - v(tp)
      let forward_n = v(xdut.xcore.bn) - v(tn)
      let vbc = 0.5*(forward_p + forward_n + abs(forward_p - forward_n))

      if $stage = 0
        set file = vco_c{$code}_v{$point}.txt
      else
        set file = vco_lock_v{$point}.txt
      end
      wrdata $file vdiff control supply oxide vbc well switch junction
      destroy all
    end
  end
end

* ------------------------------------------------------------------------
* Sequence figures
* ------------------------------------------------------------------------
echo "vco: first calibration at bank code 16, trials $tail_first_trials, readings $tail_first_readings"
echo "vco: bank search, trials $search_trials at $search_mhz MHz"
let tail_first_code = $tail_first
let tail_first_swing_v = $swing_first
let lock_code = $search_code
let search_margin_mhz = $search_margin
let tail_lock_code = $tail_lock
let tail_lock_swing_v = $swing_lock
print tail_first_code tail_first_swing_v lock_code search_margin_mhz
print tail_lock_code tail_lock_swing_v
.endc

.end
