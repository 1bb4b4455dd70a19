Cutlo amplitude bench: amp_detect threshold and the tail calibration
* ------------------------------------------------------------------------
* amp.sp   Amplitude detector threshold and tail calibration
* ------------------------------------------------------------------------

* Supplies vdd and vdd_osc come from the sign-off command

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
* part 0 is the detector on a driven tank, part 1 the oscillator with the
* detector inside it. Each run holds one of them only, because the other
* would cost its device evaluations at every step.
.param part = 0

* Driven detector: drive is the source's differential peak and enable the
* level of en. The hold node and its filter start at the replica's level
* (vstart), because a start from the cell's own operating point kicks the
* detector's bases through their coupling capacitors and takes 50 ns to
* settle.
.param drive  = 0.7
.param enable = 1
.param vstart = 0.5
.param period = {1/98.2meg}

* Oscillator: tail_volts is the swing per tail code of the last trial.
* The kick gives the tank 0.95 of the swing it predicts for tail_code, so
* a trial starts just under its steady swing. rest = 1 starts from rest
* (tail bits rising at 0.2 ns, no kick). clk_first is the first rising clock
* edge, the only decision of a calibration trial. The hold node starts at
* the replica's level (detector_start) for the same reason as above.
.param bank_code      = 16
.param tail_code      = 32
.param tail_volts     = 0.022
.param kick_per_volt  = 0.62p
.param rest           = 0
.param clk_first      = 9n
.param detector_start = 0.55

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
.param kick      = {(1 - rest)*0.95*kick_per_volt*tail_volts*tail_code/100p}

.if (part == 0)

.ic v(xdut.vdet)={vstart} v(xdut.gdet)={vstart}

* ------------------------------------------------------------------------
* Supplies, enable and clock
* ------------------------------------------------------------------------
vosc  vdd_osc 0       {vdd_osc}
vlog  vdd     0       {vdd}
vgnd  vss     0       0
* en falls at 2 ns when enable is 0, so every run starts from the
* enabled operating point
ven   en_src  0       pwl(0 {vdd} 2n {vdd} 2.1n {vdd*enable})
ren   en_src  en      1k

* Rising edges at 8.4, 18.6 and 28.8 ns
vclk  clk_src 0       pulse(0 {vdd} 8.4n 50p 50p {period/2-50p} {period})
rclk  clk_src clk     300

* ------------------------------------------------------------------------
* Tank drive
* ------------------------------------------------------------------------
* A differential sine about vdd_osc through 200 ohm a side, about the
* tank's parallel resistance
vdp   drive_p 0       sin({vdd_osc} {drive/2}  3142.4meg)
vdn   drive_n 0       sin({vdd_osc} {-drive/2} 3142.4meg)
rdp   drive_p tp      200
rdn   drive_n tn      200

* ------------------------------------------------------------------------
* Detector and its load
* ------------------------------------------------------------------------
xdut  vdd_osc vdd vss tp tn clk en amp_high  amp_detect

* The route to the logic and its synchronizer's input
xload amp_high vss  cparasitic C=10f

.else

.ic v(xdut.xamp.vdet)={detector_start} v(xdut.xamp.gdet)={detector_start}

* ------------------------------------------------------------------------
* Supplies and logic
* ------------------------------------------------------------------------
vosc  vdd_osc 0 {vdd_osc}
vlog  vdd     0 {vdd}

* Static control bits through a 1 kohm driver impedance. From rest the
* tail code is 0 at the operating point and its bits rise at 0.2 ns,
* because with en low the detector has no operating point at -40 C.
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
vt0   t0_src  0 pwl(0 {vdd*tail_bit0*(1 - rest)} 0.2n {vdd*tail_bit0*(1 - rest)} 0.3n {vdd*tail_bit0})
vt1   t1_src  0 pwl(0 {vdd*tail_bit1*(1 - rest)} 0.2n {vdd*tail_bit1*(1 - rest)} 0.3n {vdd*tail_bit1})
vt2   t2_src  0 pwl(0 {vdd*tail_bit2*(1 - rest)} 0.2n {vdd*tail_bit2*(1 - rest)} 0.3n {vdd*tail_bit2})
vt3   t3_src  0 pwl(0 {vdd*tail_bit3*(1 - rest)} 0.2n {vdd*tail_bit3*(1 - rest)} 0.3n {vdd*tail_bit3})
vt4   t4_src  0 pwl(0 {vdd*tail_bit4*(1 - rest)} 0.2n {vdd*tail_bit4*(1 - rest)} 0.3n {vdd*tail_bit4})
vt5   t5_src  0 pwl(0 {vdd*tail_bit5*(1 - rest)} 0.2n {vdd*tail_bit5*(1 - rest)} 0.3n {vdd*tail_bit5})
rt0   t0_src  tail0 1k
rt1   t1_src  tail1 1k
rt2   t2_src  tail2 1k
rt3   t3_src  tail3 1k
rt4   t4_src  tail4 1k
rt5   t5_src  tail5 1k

* ------------------------------------------------------------------------
* Bias and vtune
* ------------------------------------------------------------------------
* The bias cell as on the vco bench, its unused sinks returned to vdd.
* vtune is held at vdd/2 through the loop filter's R3 and C3, as in the
* search. Taken from the cell's vmid instead, the operating point failed
* at the slow-cold crossing.
xbias vdd 0 en vmid vvar0 vvar1 vvar2 ib_vco ib_div
+     vdd vdd vdd vdd vdd viso  bias
vtune_src vtune_drive 0 {vdd/2}
xfilter   0 vtune_drive vtune  loop_filter

* ------------------------------------------------------------------------
* Oscillator and its load
* ------------------------------------------------------------------------
xdut vdd_osc vdd 0 tp tn vtune vvar0 vvar1 vvar2 viso
+    bank0 bank1 bank2 bank3 bank4 bank5 tail0 tail1 tail2 tail3 tail4 tail5 ib_vco en clk amp_high vco

* Reference clock behind 300 ohm and the synchronizer's load
vclk  clk_src 0 pulse(0 {vdd} {clk_first} 50p 50p 5.0417n 10.1833n)
rclk  clk_src clk 300
xwamp amp_high 0 cparasitic C=5f

* Tank load of the vco bench: wire and the quadrature divider
xwtp   tp   0  cparasitic C=15f
xwtn   tn   0  cparasitic C=15f
vcml   vdd_cml 0 {vdd_cml}
xdiv   vdd_cml 0 tp tn div_ip div_in div_qp div_qn ib_div en  div2_cml
xwip   div_ip  0  cparasitic C=30f
xwin   div_in  0  cparasitic C=30f
xwqp   div_qp  0  cparasitic C=30f
xwqn   div_qn  0  cparasitic C=30f

ikick tp tn pulse(0 {kick} 10p 10p 10p 100p 1)

.endif

.control
set num_threads=1

* ------------------------------------------------------------------------
* Replica level
* ------------------------------------------------------------------------
op
let start = v(xdut.vrep)
set start = "$&start"
alterparam vstart = $start

* ------------------------------------------------------------------------
* Stress measures
* ------------------------------------------------------------------------
* forward: the detector's (bp, bn) and the replica's (rbase) bases
* against their collectors on vdd_osc. QX1 and QX2 are diodes. terminal:
* the largest voltage between two terminals of one sg13_lv device, over
* the devices listed by drain, gate, source and bulk in schematic order.
define hi(a, b) 0.5*(a + b + abs(a - b))
set forward_keep = -10
set terminal_keep = 0
set lv = ( xdut.x xdut.ck vss vss   xdut.oa xdut.ob xdut.da vss
+          xdut.ob xdut.oa xdut.db vss   xdut.oa xdut.ob vdd vdd
+          xdut.ob xdut.oa vdd vdd   xdut.oa xdut.ck vdd vdd
+          xdut.ob xdut.ck vdd vdd   xdut.ckb xdut.clki vdd vdd
+          xdut.ckb en vdd vdd   xdut.ckb xdut.clki xdut.ckn vss
+          xdut.ckn en vss vss   xdut.ck xdut.ckb vdd vdd
+          xdut.ck xdut.ckb vss vss   xdut.up xdut.ob vdd vdd
+          xdut.up xdut.ob vss vss   xdut.down xdut.oa vdd vdd
+          xdut.down xdut.oa vss vss   xdut.enl en vdd vdd
+          xdut.enl en vss vss   xdut.qb xdut.q vdd vdd
+          xdut.qb xdut.q vss vss   xdut.q xdut.qb vdd vdd
+          xdut.q xdut.qb vss vss   xdut.qb xdut.up vss vss
+          xdut.q xdut.down vss vss   xdut.q xdut.enl vss vss
+          amp_high xdut.qb vdd vdd   amp_high xdut.qb vss vss )
set lv_devices = 28
set pair_first = ( 1 1 1 2 2 3 )
set pair_second = ( 2 3 4 3 4 4 )

* ------------------------------------------------------------------------
* Bisection on the drive, then a run at 0.9 V
* ------------------------------------------------------------------------
* Each trial reads amp_high with the clock low, after its third decision.
* The threshold is the mean of the swings at tp and tn of the last trials
* that read high and low.
set low = 0.4
set high = 1.0
set swing_low = 0
set swing_high = 0
set trial = 0
while $trial < 11
  if $trial < 10
    let mid = ($low + $high)/2
    set mid = "$&mid"
  else
    set mid = 0.91
  end
  alterparam drive = $mid
  reset
  tran 10p 34.5n 0 10p

  let vdiff = v(tp) - v(tn)
  meas tran swing max vdiff from=24.5n to=34.5n
  meas tran decision find v(amp_high) at=34.5n
  meas tran osc_current avg i(vosc) from=24.5n to=34.5n
  meas tran logic_current avg i(vlog) from=24.5n to=34.5n
  if $trial < 10
    if decision > 0.5
      set high = "$mid"
      set swing_high = "$&swing"
    else
      set low = "$mid"
      set swing_low = "$&swing"
    end
  else
    let osc_ua = -osc_current*1e6
    let logic_ua = -logic_current*1e6
    set stress_swing = "$&swing"
    set idd_osc = "$&osc_ua"
    set idd_logic = "$&logic_ua"
  end

  let forward = vecmax(hi(hi(v(xdut.bp), v(xdut.bn)), v(xdut.rbase)) - v(vdd_osc))
  let forward = hi($forward_keep, forward)
  set forward_keep = "$&forward"
  let terminal = $terminal_keep
  set device = 0
  while $device < $lv_devices
    set pair = 1
    while $pair <= 6
      let first = 4*$device + $pair_first[$pair]
      let second = 4*$device + $pair_second[$pair]
      set first = "$&first"
      set second = "$&second"
      let across = vecmax(abs(v($lv[$first]) - v($lv[$second])))
      let terminal = hi(terminal, across)
      let next = $pair + 1
      set pair = "$&next"
    end
    let next = $device + 1
    set device = "$&next"
  end
  set terminal_keep = "$&terminal"

  let next = $trial + 1
  set trial = "$&next"
end

* ------------------------------------------------------------------------
* Disabled, tank at rest
* ------------------------------------------------------------------------
* Supply current over the last 100 ns of a microsecond after en falls,
* when the string's taps and their capacitors have settled at vss, and
* the highest level of amp_high from 10 ns after en falls
alterparam drive = 0
alterparam enable = 0
reset
tran 10p 1.002u 0 0.5n
meas tran off_osc avg i(vosc) from=0.902u to=1.002u
meas tran off_logic avg i(vlog) from=0.902u to=1.002u
meas tran off_level max v(amp_high) from=12n to=1.002u
let off_current = -(off_osc + off_logic)*1e9
set idd_off = "$&off_current"
set amp_off = "$&off_level"

* ------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------
* A threshold outside the drive's range reads as the nearest swing tried
if $swing_high = 0
  let threshold_v = $swing_low
else
  if $swing_low = 0
    let threshold_v = $swing_high
  else
    let threshold_v = ($swing_low + $swing_high)/2
  end
end
let stress_swing_v = $stress_swing
let vbc_max_v      = $forward_keep
let lv_terminal_v  = $terminal_keep
let idd_osc_ua     = $idd_osc
let idd_ua         = $idd_logic
let idd_off_na     = $idd_off
let amp_off_v      = $amp_off
print threshold_v stress_swing_v vbc_max_v lv_terminal_v
print idd_osc_ua idd_ua idd_off_na amp_off_v

* ------------------------------------------------------------------------
* Oscillator: operating points
* ------------------------------------------------------------------------
* Supply current at tail codes 0 and 32 for the DAC step, the replica's
* level for the hold node, and the coil's resistance, whose tc1 of
* 3.8e-3/K gives the temperature that reaches the devices
define lo(a, b) 0.5*(a + b - abs(a - b))
define coil_temp(vtop, vmid, current) 27 + (abs((vtop - vmid)/current)/2.468 - 1)/3.8e-3
alterparam part = 1
alterparam bank_code = 16
alterparam tail_code = 0
reset
op
let supply = -i(vosc)
set supply_low = "$&supply"
alterparam tail_code = 32
reset
op
let step = (-i(vosc) - $supply_low)/32*1e3
set tail_step = "$&step"
let start = v(xdut.xamp.vrep)
set start = "$&start"
set corner_start = "$&start"
alterparam detector_start = $start
let corner = coil_temp(v(vdd_osc), v(xdut.xcoil.mid_p), i(l.xdut.xcoil.l1))
set corner_temp = "$&corner"
destroy all

save tp tn amp_high vdd vdd_osc vosc#branch xdut.xcore.bp xdut.xcore.bn
+    xdut.xcoil.mid_p l.xdut.xcoil.l1#branch xdut.xamp.vrep

* Trial length: the clock's first rising edge decides at cal_first, and
* amp_high is read 3 ns later, since the output latch follows a decision
* 1.6 ns after the edge at tt and 2.3 ns after it at ss. The kick leaves
* the swing up to 2% over its steady value at 7 ns, so the swing is read
* over the last 2 ns, and a held run, which decides nothing, runs 20 ns.
set cal_step = 7p
set cal_first = 9n
set cal_stop = 12n
set cal_from = 10n
set cal_read = 11.99n
alterparam clk_first = $cal_first

* ------------------------------------------------------------------------
* First calibration, bank code 16
* ------------------------------------------------------------------------
.include tail_search.control
set first_code = $tail_cal
set first_swing = $tail_swing
set first_trials = ( $tail_trials )
set first_readings = ( $tail_readings )
destroy all

* ------------------------------------------------------------------------
* Codes 0 and 63 from rest on the first calibration's code
* ------------------------------------------------------------------------
* A tank has started when it swings at least 0.1 V over the last 2 ns.
* Its swing there can still be settling after the start's overshoot, by
* about 2% from the 2 ns before.
alterparam tail_code = $first_code
alterparam rest = 1
set start_ok = 1
set rest_swings = ( )
foreach code 0 63
  alterparam bank_code = $code
  reset
  tran $cal_step 14n 0 $cal_step
  let vdiff = v(tp) - v(tn)
  meas tran late max vdiff from=12n to=14n
  meas tran early max vdiff from=10n to=12n
  set rest_swings = ( $rest_swings "$&late" )
  if late < 0.1
    set start_ok = 0
  end
  destroy all
end
alterparam rest = 0

* ------------------------------------------------------------------------
* Bank search at vmid on the first calibration's code
* ------------------------------------------------------------------------
* Frequency over eight cycles from 1.5 ns. A count of 256 or more, that
* is 3142.4 MHz or more, keeps the bit under trial.
alterparam tail_code = $first_code
let volts = $first_swing/$first_code
set volts = "$&volts"
alterparam tail_volts = $volts
set bank = 0
set search_margin = 1e6
set search_trials = ( )
set search_frequencies = ( )
foreach weight 32 16 8 4 2 1
  let next = $bank + $weight
  set trial = "$&next"
  alterparam bank_code = $trial
  reset
  tran $cal_step 4.5n 0 $cal_step
  let vdiff = v(tp) - v(tn)
  meas tran rise_first when vdiff=0 rise=1 from=1.5n
  meas tran rise_last when vdiff=0 rise=9 from=1.5n
  let frequency = 8/(rise_last - rise_first)/1e6
  let margin = lo($search_margin, abs(frequency - 3142.4))
  set search_margin = "$&margin"
  set search_trials = ( $search_trials $trial )
  set search_frequencies = ( $search_frequencies "$&frequency" )
  if frequency >= 3142.4
    set bank = $trial
  end
  destroy all
end
set search_code = $bank

* ------------------------------------------------------------------------
* Second calibration at the searched code
* ------------------------------------------------------------------------
alterparam bank_code = $search_code
.include tail_search.control
set second_code = $tail_cal
set second_swing = $tail_swing
let forward = hi(vecmax(v(xdut.xcore.bp) - v(tp)), vecmax(v(xdut.xcore.bn) - v(tn)))
set vbc_lock = "$&forward"
destroy all

* ------------------------------------------------------------------------
* Held code at the searched code
* ------------------------------------------------------------------------
* Calibrated at one end of -40 to 85 C and run at the other, at the
* corner's process and supply. A calibration at the corner's own
* temperature is the second one. The other end's calibration walks one
* code at a time from the second one's code to the largest code that
* reads low, the code that the search finds, since the reading rises
* with the code. It takes one run more than the code moves, at most 16.
let cold = abs($corner_temp + 40) lt 1
let hot = abs($corner_temp - 85) lt 1
set cold = "$&cold"
set hot = "$&hot"
set cold_code = $second_code
set cold_swing = $second_swing
set hot_code = $second_code
set hot_swing = $second_swing
set walk_trials = ( )
foreach end -40 85
  let other = ($end lt 0)*(1 - $cold) + ($end gt 0)*(1 - $hot)
  if other > 0
    * The hold node starts at the replica's level at this temperature.
    * The tail current of 32 codes (33 less 1) shows the temperature in
    * the devices. Both come from the first point of a short transient,
    * because a plain operating point failed at ss_bcs and -40 C where the
    * one of a transient converged. Its .ic starts near the level, about
    * 2 mV/K from the corner's, since from the other end's it failed at ss.
    let guess = $corner_start + 2e-3*($end - $corner_temp)
    set guess = "$&guess"
    alterparam detector_start = $guess
    alterparam tail_code = 1
    reset
    option temp=$end
    tran 1p 2p
    let supply = -i(vosc)[0]
    set supply_low = "$&supply"
    alterparam tail_code = 33
    reset
    option temp=$end
    tran 1p 2p
    let tail = (-i(vosc)[0] - $supply_low)*1e6
    let start = v(xdut.xamp.vrep)[0]
    set start = "$&start"
    alterparam detector_start = $start
    echo walk_start $end $start tail_32_ua $&tail
    destroy all

    set walk_code = $second_code
    set walk_way = 0
    set walk_done = 0
    set walk_left = 16
    while $walk_left > 0
      alterparam tail_code = $walk_code
      reset
      option temp=$end
      tran $cal_step $cal_stop 0 $cal_step
      let vdiff = v(tp) - v(tn)
      meas tran walk_peak max vdiff from=$cal_from to=$cal_stop
      meas tran walk_high find v(amp_high) at=$cal_read
      meas tran walk_supply find v(vdd) at=$cal_read
      set walk_trials = ( $walk_trials $walk_code )
      if walk_high > 0.5*walk_supply
        if $walk_way = 1
          set walk_done = 1
        else
          if $walk_code = 0
            set walk_found = 0
            set walk_swing = "$&walk_peak"
            set walk_done = 1
          else
            set walk_way = -1
            let next = $walk_code - 1
            set walk_code = "$&next"
          end
        end
      else
        set walk_found = $walk_code
        set walk_swing = "$&walk_peak"
        if $walk_way = -1
          set walk_done = 1
        else
          if $walk_code = 63
            set walk_done = 1
          else
            set walk_way = 1
            let next = $walk_code + 1
            set walk_code = "$&next"
          end
        end
      end
      let next = $walk_left - 1 - 16*$walk_done
      set walk_left = "$&next"
      destroy all
    end
    if $end = -40
      set cold_code = $walk_found
      set cold_swing = $walk_swing
    else
      set hot_code = $walk_found
      set hot_swing = $walk_swing
    end
  end
end

set held_swings = ( )
set held_temps = ( )
foreach run 1 2
  if $run = 1
    alterparam tail_code = $cold_code
    set cal_temp = 85
  else
    alterparam tail_code = $hot_code
    set cal_temp = -40
  end
  * The hold node starts at the replica's level at this temperature, since
  * from the other end's level the operating point failed at slow-cold
  let guess = $corner_start + 2e-3*($cal_temp - $corner_temp)
  set guess = "$&guess"
  alterparam detector_start = $guess
  reset
  option temp=$cal_temp
  tran 1p 2p
  let start = v(xdut.xamp.vrep)[0]
  set start = "$&start"
  alterparam detector_start = $start
  destroy all
  reset
  option temp=$cal_temp
  tran $cal_step 20n 0 $cal_step
  let vdiff = v(tp) - v(tn)
  meas tran held max vdiff from=15n to=20n
  let measured = coil_temp(v(vdd_osc)[0], v(xdut.xcoil.mid_p)[0], i(l.xdut.xcoil.l1)[0])
  set held_swings = ( $held_swings "$&held" )
  set held_temps = ( $held_temps "$&measured" )
  destroy all
end
unset cal_temp

* ------------------------------------------------------------------------
* Calibration figures
* ------------------------------------------------------------------------
let codes = vector(4)
let codes[0] = $first_code
let codes[1] = $second_code
let codes[2] = $cold_code
let codes[3] = $hot_code
let code_margin = lo(vecmin(codes), 63 - vecmax(codes))

let first_code         = $first_code
let first_swing_v      = $first_swing
let start_amplitude_v  = lo($rest_swings[1], $rest_swings[2])
let start_code0_v      = $rest_swings[1]
let start_code63_v     = $rest_swings[2]
let start_ok           = $start_ok
let search_code        = $search_code
let search_margin_mhz  = $search_margin
let lock_code          = $second_code
let lock_swing_v       = $second_swing
let vbc_lock_v         = $vbc_lock
let held_cold_code     = $cold_code
let held_cold_from_v   = $cold_swing
let held_cold_swing_v  = $held_swings[1]
let held_hot_code      = $hot_code
let held_hot_from_v    = $hot_swing
let held_hot_swing_v   = $held_swings[2]
let held_swing_min_v   = lo($held_swings[1], $held_swings[2])
let held_swing_max_v   = hi($held_swings[1], $held_swings[2])
let code_distance      = code_margin
let tail_step_ma       = $tail_step
let corner_temp_c      = $corner_temp
let held_temp_hot_c    = $held_temps[1]
let held_temp_cold_c   = $held_temps[2]
print first_code first_swing_v start_amplitude_v start_code0_v start_code63_v start_ok
print search_code search_margin_mhz lock_code lock_swing_v vbc_lock_v
print held_cold_code held_cold_from_v held_cold_swing_v held_hot_code held_hot_from_v held_hot_swing_v
print held_swing_min_v held_swing_max_v code_distance tail_step_ma
print corner_temp_c held_temp_hot_c held_temp_cold_c
echo first_trials $first_trials
echo first_readings $first_readings
echo search_trials $search_trials
echo search_frequencies $search_frequencies
echo walk_trials $walk_trials
.endc

.end
