[range.hi]
lp_h = 3.2e-9
