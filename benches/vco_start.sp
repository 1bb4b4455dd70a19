Cutlo oscillator start-up bench: runs from rest at both ends of the bank
* ------------------------------------------------------------------------
* vco_start.sp   Oscillator start-up from rest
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
* The first calibration runs at bank code 16 with vtune at vmid, as in
* the vco bench. The tank then starts from rest on that code, with vtune
* held at vmid as in hold: the chip keeps the code through the bank
* search, whose first trial after an enable meets the tank at rest.
.param bank_code  = 16
.param vtune_set  = {vdd/2}
.param tail_code  = 32

* Start kick, as the swing it gives: during the calibration the last
* trial's swing per code times the code under trial, less 5%, else
* kick_fixed
.param tail_volts = 0.026
.param kick_fixed = 0
.param kick_swing = {(kick_fixed > 0)*kick_fixed + (kick_fixed <= 0)*0.95*tail_volts*tail_code}
.param kick_amps  = {min(12m, 8m*kick_swing)}

* Detector clock's first rising edge, and the level of the detector's
* hold node and its filter at the start of each run
.param clk_first  = 5n
.param vstart     = 0.5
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
* differential peak it leaves (10 uA and about 1 mV from rest)
ikick tp tn pulse(0 {kick_amps} 10p 10p 10p 100p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------------
* Replica and rest levels
* ------------------------------------------------------------------------
op
let start = v(xdut.xamp.vrep)
let rest = v(xdut.xamp.vdet)
set start = "$&start"
set rest = "$&rest"
echo "vco_start: detector hold node $rest V at rest, replica $start V"
alterparam vstart = $start
destroy all

save tp tn vtune viso vdd amp_high vosc#branch xdut.xcore.bp xdut.xcore.bn
+    xdut.xvar.gp0 xdut.xvar.gn0 xdut.xvar.gp1 xdut.xvar.gn1 xdut.xvar.gp2 xdut.xvar.gn2

* ------------------------------------------------------------------------
* First calibration, as in the vco bench
* ------------------------------------------------------------------------
set cal_step = 7p
set cal_stop = 12n
set cal_from = 2n
alterparam clk_first = 9n
.include tail_search.control
set tail_first = $tail_cal
destroy all

* ------------------------------------------------------------------------
* Start-up at both ends of the bank
* ------------------------------------------------------------------------
* The detector's hold node starts at its level at rest, and the kick is
* 10 uA.
alterparam vstart = $rest
alterparam clk_first = 5n
alterparam kick_fixed = 1.25e-3
alterparam tail_code = $tail_first
foreach code 0 63
  alterparam bank_code = $code
  reset
  tran 6p 12n 0 6p
  let vdiff = v(tp) - v(tn)
  let control = v(vtune)
  let supply = -i(vosc)

  * Varactor oxide, isolation junctions and forward base-collector
  * voltage, as in vco.sp
  let oxide = abs(v(xdut.xvar.gp0) - v(vtune))
  foreach gate gn0 gp1 gn1 gp2 gn2
    let across = abs(v(xdut.xvar.$gate) - v(vtune))
    let oxide = 0.5*(oxide + across + abs(oxide - across))
  end
  let well_top = v(vtune) - v(viso)
  let well_bottom = -v(viso)
  let well = 0.5*(well_top + well_bottom + abs(well_top - well_bottom))
  let forward_p = v(xdut.xcore.bp) - v(tp)
  let forward_n = v(xdut.xcore.bn) - v(tn)
  let vbc = 0.5*(forward_p + forward_n + abs(forward_p - forward_n))

  set file = vco_start_c{$code}.txt
  wrdata $file vdiff control supply oxide vbc well
  destroy all
end

let start_tail_code = $tail_first
print start_tail_code
.endc

.end
