* Tail codes with a line the generator must refuse
.param tail_group0 = 1
.param tail_group1 = two
.param tail_group2 = 3
.param tail_group3 = 4
.param tail_group4 = 5
.param tail_group5 = 6
.param tail_group6 = 7
.param tail_group7 = 8
