Cutlo detector offset bench: amp_detect threshold under mismatch
* ------------------------------------------------------------------------
* amp_offset.sp   Detector threshold, one mismatch sample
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
* Bisection on the drive
* ------------------------------------------------------------------------
* Five trials from 0.64 to 0.80 V resolve 5 mV. Each trial reads amp_high
* after the second decision, at 18.6 ns: the first comes before the hold
* node has settled under mismatch (20 mV off in one sample at tt), and the
* second reads within 2 mV of the amp bench's third in four samples at tt.
* The amp bench's own bisection, at 48 s a sample, would cost 24 minutes
* a corner.
set low = 0.64
set high = 0.80
set swing_low = 0
set swing_high = 0
set trial = 0
while $trial < 5
  let mid = ($low + $high)/2
  set mid = "$&mid"
  alterparam drive = $mid
  reset
  tran 10p 24.5n 0 10p

  let vdiff = v(tp) - v(tn)
  meas tran swing max vdiff from=18.7n to=24.5n
  meas tran decision find v(amp_high) at=24.4n
  if decision > 0.5
    set high = "$mid"
    set swing_high = "$&swing"
  else
    set low = "$mid"
    set swing_low = "$&swing"
  end

  let next = $trial + 1
  set trial = "$&next"
end

* ------------------------------------------------------------------------
* Figure
* ------------------------------------------------------------------------
* A threshold outside the bracket reads as the nearest swing tried
if $swing_high = 0
  let threshold_v = $swing_low
else
  if $swing_low = 0
    let threshold_v = $swing_high
  else
    let threshold_v = ($swing_low + $swing_high)/2
  end
end
print threshold_v
.endc

.end
