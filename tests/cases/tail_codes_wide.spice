* Tail codes with a code wider than five bits
.param tail_group0 = 1
.param tail_group1 = 2
.param tail_group2 = 3
.param tail_group3 = 32
.param tail_group4 = 5
.param tail_group5 = 6
.param tail_group6 = 7
.param tail_group7 = 8
