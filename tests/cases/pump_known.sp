Cutlo pump measurement, known currents
* ------------------------------------------------------------------------
* pump_known.sp   Ideal pump, 80 uA up and 120 uA down
* ------------------------------------------------------------------------

.param i_up=80u i_dn=120u
.include pump_ideal.cir
.end
