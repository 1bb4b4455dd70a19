* Tail codes with a distinct value in every group, for the generator's tests
.param tail_group0 = 1   $ bank  0 to  7
.param tail_group1 = 2   $ bank  8 to 15
.param tail_group2 = 3
.param tail_group3 = 4
.param tail_group4 = 5
.param tail_group5 = 6
.param tail_group6 = 7
.param tail_group7 = 31
