Cutlo pump measurement, hold not settled
* ------------------------------------------------------------------------
* pump_unsettled.sp   Ideal pump whose held vtune ends 25 mV low
* ------------------------------------------------------------------------

.param i_up=80u i_dn=120u
.param up_lo=0 up_hi=-0.02 dn_lo=-0.01 dn_hi=0
.param q10=0 q11=0.45 q12=-0.45 q13=0.9 q14=-0.9 q15=2.25 q16=-2.25 q17=4.5 q18=-4.5
.param w_up=300p w_dn=350p up_rest=20m dn_rest=50m
.param hold_top=0.58
.include pump_ideal.cir
.end
