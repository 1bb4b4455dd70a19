* ------------------------------------------------------------------------
* vco_tail_wide.spice   Tail table with a code over six bits
* ------------------------------------------------------------------------
.param tail_group0 = 20
.param tail_group1 = 21
.param tail_group2 = 64
.param tail_group3 = 22
.param tail_group4 = 23
.param tail_group5 = 24
.param tail_group6 = 25
.param tail_group7 = 26
