# Lp shared by both ranges
[shared]
lp_h = 2.7684e-08
q_lp = 20

[range.hi]
lo_hz = 1.0e9

[range.lo]
lo_hz = 6.0e8
lp_h = 3.1e-8
