# Network values for the zero calculator tests

[shared]
cb_f = 1.40e-10
lp_h = 2.5e-8
q_lp = 20
rsw_ohm = 3.1
cport_f = 2.0e-13

[range.hi]
lo_hz = 1.0e9
cnode_f = 1.06e-12
cc1_f = 1.9e-11
cc2_f = 1.6e-11
cc_f = 1.8e-11

[range.lo]
lo_hz = 0.6e9
cnode_f = 0.76e-12
cc1_f = 3.1e-11
cc2_f = 3.0e-11
cc_f = 3.1e-11
