Tail search case: a stand-in detector that trips above a known code
* ------------------------------------------------------------------------
* tail_search_known.sp   Tail search against known trip codes
* ------------------------------------------------------------------------
* The tank swings 10 mV per code and the stand-in amp_high reads high
* above code trip
.param trip       = 27
.param tail_code  = 32
.param tail_volts = 0.02

vlog  vdd      0 1.2
vtp   tp       0 sin(0 {tail_code*5m} 1g)
vtn   tn       0 sin(0 {-tail_code*5m} 1g)
vhigh amp_high 0 {tail_code > trip ? 1.2 : 0}

.control
set num_threads=1
set cal_step = 10p
set cal_stop = 4n
set cal_from = 1n
foreach trip 27 40 0 63
  alterparam trip = $trip
  .include ../../benches/tail_search.control
  echo code{$trip} = $tail_cal
  echo swing{$trip} = $tail_swing
  echo readings{$trip} $tail_readings
  destroy all
end
.endc

.end
