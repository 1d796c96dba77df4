# Sub-band table with a broken table header

[[band]
range = "lo"
code = 0
