* ------------------------------------------------------------------------
* tail_codes.spice   Oscillator tail code for each bank group
* ------------------------------------------------------------------------
* One line for each group of eight bank codes, selected by bank[5:3].
* Read by benches/vco.sp and by scripts/vco_post.tcl. The benches start
* from this table until they calibrate the code as the logic does.

.param tail_group0 = 25  $ bank  0 to  7
.param tail_group1 = 27  $ bank  8 to 15
.param tail_group2 = 27  $ bank 16 to 23
.param tail_group3 = 28  $ bank 24 to 31
.param tail_group4 = 28  $ bank 32 to 39
.param tail_group5 = 29  $ bank 40 to 47
.param tail_group6 = 30  $ bank 48 to 55
.param tail_group7 = 31  $ bank 56 to 63
