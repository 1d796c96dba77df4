* phasegen

* AND gate with enable, P = A.B.EN
.subckt pgand A B EN P VDD VSS

* pull-down in two mirrored stacks, so that A and B see the same stack position
XM1 n A m1 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2 m1 B e VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3 n B m2 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4 m2 A e VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM5 e EN VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* pull-up, as fast as the stacked pull-down, so both edges of P leave together
XM6 n A VDD VDD sg13_lv_pmos w=3.7u l=0.13u as=1.258p ad=1.258p ps=8.08u pd=8.08u
XM7 n B VDD VDD sg13_lv_pmos w=3.7u l=0.13u as=1.258p ad=1.258p ps=8.08u pd=8.08u
XM8 n EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output inverter, rise and fall alike
* The non-overlap gap is made in predrv, so P carries none of it.
XM9 P n VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM10 P n VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
.ends pgand

.subckt phasegen I IB Q QB EN P0 P1 P2 P3 VDD VSS

* four 25 % phases in the order P0, P1, P2, P3
X0 I QB EN P0 VDD VSS pgand
X1 I Q EN P1 VDD VSS pgand
X2 IB Q EN P2 VDD VSS pgand
X3 IB QB EN P3 VDD VSS pgand

* phase routes to predrv (wire estimate)
Cw0 P0 VSS 5f
Cw1 P1 VSS 5f
Cw2 P2 VSS 5f
Cw3 P3 VSS 5f
.ends phasegen
