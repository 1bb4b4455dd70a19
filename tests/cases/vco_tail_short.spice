* ------------------------------------------------------------------------
* vco_tail_short.spice   Tail table with group 7 missing
* ------------------------------------------------------------------------
.param tail_group0 = 40
.param tail_group1 = 41
.param tail_group2 = 42
.param tail_group3 = 43
.param tail_group4 = 44
.param tail_group5 = 45
.param tail_group6 = 46
