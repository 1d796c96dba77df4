[range.hi]
lp_h = "3.2n"

[range.lo]
lp_h = -8.9e-9
