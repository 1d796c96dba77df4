# Lp of each range
[range.hi]
lp_h = 3.2e-9

[range.lo]
lp_h = 8.9e-9
