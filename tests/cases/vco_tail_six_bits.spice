* ------------------------------------------------------------------------
* vco_tail_six_bits.spice   Tail table using the sixth bit
* ------------------------------------------------------------------------
.param tail_group0 = 63  $ bank  0 to  7
.param tail_group1 = 32
.param tail_group2 = 31
.param tail_group3 = 09
.param tail_group4 = 40
.param tail_group5 = 1
.param tail_group6 = 08
.param tail_group7 = 47
