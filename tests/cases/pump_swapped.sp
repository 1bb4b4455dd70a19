Cutlo pump measurement, swapped currents
* ------------------------------------------------------------------------
* pump_swapped.sp   Ideal pump, 120 uA up and 80 uA down
* ------------------------------------------------------------------------

.param i_up=120u i_dn=80u
.include pump_ideal.cir
.end
