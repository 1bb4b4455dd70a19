* ------------------------------------------------------------------------
* vco_tail_garbled.spice   Tail table with an unreadable line
* ------------------------------------------------------------------------
.param tail_group0 = 20
.param tail_group1 = twenty
