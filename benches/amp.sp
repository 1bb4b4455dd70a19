Cutlo amplitude bench: amp_detect threshold against a driven tank
* ------------------------------------------------------------------------
* amp.sp   Amplitude detector threshold, current and stress
* ------------------------------------------------------------------------

* Supplies vdd and vdd_osc come from the sign-off command

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.include ../build/netlist/amp_detect.spice

* ------------------------------------------------------------------------
* Run state
* ------------------------------------------------------------------------
* drive is the source's differential peak and enable the level of en. The
* hold node and its filter start at the replica's level (vstart), because
* a start from the cell's own operating point kicks the detector's bases
* through their coupling capacitors and takes 50 ns to settle.
.param drive  = 0.7
.param enable = 1
.param vstart = 0.5
.param period = {1/98.2meg}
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
.endc

.end
