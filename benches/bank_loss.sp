one bank as a shunt N-path filter, loss at the LO
.include $ROOT/spice/core.sp

* 50 ohm through line with the bank at its middle
Vtone source 0 dc 0 sin(0 0.01 1e9 0 0 90)
Rsource source n 50
Rload n 0 50
Cextra n 0 1f

* gate drive: final-inverter edges of about 30 ps through 20 ohm, 25 % phases less a 10 ps gap
Vg0 d0 0 pulse(0 {vdd} 5p 30p 30p 210p 1n)
Vg1 d1 0 pulse(0 {vdd} 255p 30p 30p 210p 1n)
Vg2 d2 0 pulse(0 {vdd} 505p 30p 30p 210p 1n)
Vg3 d3 0 pulse(0 {vdd} 755p 30p 30p 210p 1n)
Rg0 d0 s0 20
Rg1 d1 s1 20
Rg2 d2 s2 20
Rg3 d3 s3 20
Vsupply vdd 0 {vdd}
Xbank n s0 s1 s2 s3 vdd 0 bank

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set numdgt=12
save v(n)

* node as drawn, then with 1 pF more, each a pair with inverted tone
tran 5p 150n 99n 5p
linearize v(n)
wrdata bank_plus.txt v(n)
alter @Vtone[sin] = [ 0 -0.01 1e9 0 0 90 ]
tran 5p 150n 99n 5p
linearize v(n)
wrdata bank_minus.txt v(n)
alter Cextra 1p
tran 5p 150n 99n 5p
linearize v(n)
wrdata extra_minus.txt v(n)
alter @Vtone[sin] = [ 0 0.01 1e9 0 0 90 ]
tran 5p 150n 99n 5p
linearize v(n)
wrdata extra_plus.txt v(n)
.endc
.end
