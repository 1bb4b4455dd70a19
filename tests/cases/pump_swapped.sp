Cutlo pump measurement, swapped currents
* ------------------------------------------------------------------------
* pump_swapped.sp   Ideal pump, 120 uA up and 80 uA down
* ------------------------------------------------------------------------
* Up droops at both ends of the window and down rises at both. The charge
* has a 5 ps dead zone each side, 100 uA of gain above it and 80 uA below.

.param i_up=120u i_dn=80u
.param up_lo=-0.02 up_hi=-0.005 dn_lo=0.01 dn_hi=0.01
.param q10=0 q11=0 q12=0 q13=0.5 q14=-0.4 q15=2.0 q16=-1.6 q17=4.5 q18=-3.6
.param w_up=350p w_dn=300p up_rest=50m dn_rest=20m
.param hold_top=0.61
.include pump_ideal.cir
.end
