# Sub-band table for the code table tests: three codes in the low range, codes 0 and 4 in the high range

[[band]]
range = "lo"
code = 0
lo_min_hz = 4.0000e+08
lo_max_hz = 5.0000e+08
low_end = {cc1_f = 3.100e-11, cc_f = 3.100e-11, cc2_f = 3.000e-11, cnode1_f = 1.0e-12, cnode2_f = 1.0e-12}
high_end = {cc1_f = 3.100e-11, cc_f = 3.100e-11, cc2_f = 3.000e-11, cnode1_f = 1.0e-12, cnode2_f = 1.0e-12}

[[band]]
range = "lo"
code = 1
lo_min_hz = 5.0000e+08
lo_max_hz = 6.2000e+08
low_end = {cc1_f = 3.100e-11, cc_f = 3.100e-11, cc2_f = 3.000e-11, cnode1_f = 1.0e-12, cnode2_f = 1.0e-12}
high_end = {cc1_f = 3.100e-11, cc_f = 3.100e-11, cc2_f = 3.000e-11, cnode1_f = 1.0e-12, cnode2_f = 1.0e-12}

[[band]]
range = "lo"
code = 2
lo_min_hz = 6.2000e+08
lo_max_hz = 8.0000e+08
low_end = {cc1_f = 3.100e-11, cc_f = 3.100e-11, cc2_f = 3.000e-11, cnode1_f = 1.0e-12, cnode2_f = 1.0e-12}
high_end = {cc1_f = 3.100e-11, cc_f = 3.100e-11, cc2_f = 3.000e-11, cnode1_f = 1.0e-12, cnode2_f = 1.0e-12}

[[band]]
range = "hi"
code = 0
lo_min_hz = 8.0000e+08
lo_max_hz = 1.0000e+09
low_end = {cc1_f = 1.900e-11, cc_f = 1.800e-11, cc2_f = 1.600e-11, cnode1_f = 1.0e-12, cnode2_f = 1.0e-12}
high_end = {cc1_f = 1.900e-11, cc_f = 1.800e-11, cc2_f = 1.600e-11, cnode1_f = 1.0e-12, cnode2_f = 1.0e-12}

[[band]]
range = "hi"
code = 4
lo_min_hz = 1.0000e+09
lo_max_hz = 1.2000e+09
low_end = {cc1_f = 1.900e-11, cc_f = 1.800e-11, cc2_f = 1.600e-11, cnode1_f = 1.0e-12, cnode2_f = 1.0e-12}
high_end = {cc1_f = 1.900e-11, cc_f = 1.800e-11, cc2_f = 1.600e-11, cnode1_f = 1.0e-12, cnode2_f = 1.0e-12}
