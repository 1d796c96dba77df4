bank 1 of the extracted core as a shunt N-path filter, loss at the LO

* 50 ohm through line with bank 1 at its middle, bank 2 on a quiet one
Vtone source 0 dc 0 sin(0 0.01 1e9 0 0 90)
Rsource source n1 50
Rload n1 0 50
Cextra n1 0 1f
Rquiet n2 0 25

* predriver outputs: 30 ps edges through 50 ohm, low for a quarter period less a 10 ps gap,
* so that the final stage turns each switch on in its own quarter
Vg0 d0 0 pulse({vdd} 0 5p 30p 30p 210p 1n)
Vg1 d1 0 pulse({vdd} 0 255p 30p 30p 210p 1n)
Vg2 d2 0 pulse({vdd} 0 505p 30p 30p 210p 1n)
Vg3 d3 0 pulse({vdd} 0 755p 30p 30p 210p 1n)
Rg0 d0 g0 50
Rg1 d1 g1 50
Rg2 d2 g2 50
Rg3 d3 g3 50
Vsupply vdd 0 {vdd}
Xcore n1 n2 g0 g1 g2 g3 vdd 0 core

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set numdgt=12
save v(n1)

* node as drawn, then with 1 pF more, each a pair with inverted tone
tran 5p 150n 99n 5p
linearize v(n1)
wrdata bank_plus.txt v(n1)
alter @Vtone[sin] = [ 0 -0.01 1e9 0 0 90 ]
tran 5p 150n 99n 5p
linearize v(n1)
wrdata bank_minus.txt v(n1)
alter Cextra 1p
tran 5p 150n 99n 5p
linearize v(n1)
wrdata extra_minus.txt v(n1)
alter @Vtone[sin] = [ 0 0.01 1e9 0 0 90 ]
tran 5p 150n 99n 5p
linearize v(n1)
wrdata extra_plus.txt v(n1)
.endc
.end
