* core
.subckt core N1 N2 G0 G1 G2 G3 VDD VSS

* final inverters, Sb_k drives switch k of bank b
* 40/72 um give a 20-80 % edge of about 28 ps at tt into a 200 um switch.
* The pMOS is 1.8 times the nMOS, so both edges are alike.
XMn10 S1_0 G0 VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XMp10 S1_0 G0 VDD VDD sg13_lv_pmos w=72u l=0.13u ng=16 as=15.03p ad=13.68p ps=87.68u pd=78.08u
XMn11 S1_1 G1 VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XMp11 S1_1 G1 VDD VDD sg13_lv_pmos w=72u l=0.13u ng=16 as=15.03p ad=13.68p ps=87.68u pd=78.08u
XMn12 S1_2 G2 VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XMp12 S1_2 G2 VDD VDD sg13_lv_pmos w=72u l=0.13u ng=16 as=15.03p ad=13.68p ps=87.68u pd=78.08u
XMn13 S1_3 G3 VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XMp13 S1_3 G3 VDD VDD sg13_lv_pmos w=72u l=0.13u ng=16 as=15.03p ad=13.68p ps=87.68u pd=78.08u
XMn20 S2_0 G0 VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XMp20 S2_0 G0 VDD VDD sg13_lv_pmos w=72u l=0.13u ng=16 as=15.03p ad=13.68p ps=87.68u pd=78.08u
XMn21 S2_1 G1 VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XMp21 S2_1 G1 VDD VDD sg13_lv_pmos w=72u l=0.13u ng=16 as=15.03p ad=13.68p ps=87.68u pd=78.08u
XMn22 S2_2 G2 VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XMp22 S2_2 G2 VDD VDD sg13_lv_pmos w=72u l=0.13u ng=16 as=15.03p ad=13.68p ps=87.68u pd=78.08u
XMn23 S2_3 G3 VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XMp23 S2_3 G3 VDD VDD sg13_lv_pmos w=72u l=0.13u ng=16 as=15.03p ad=13.68p ps=87.68u pd=78.08u

* supply decoupling, one at each row end, both banks' units together: pMOS capacitors drawn like C_B's
* units, gate to VSS through a snubber resistor. The return current of C_B flows through VDD, and these
* carry it to VSS on chip. 8198.4 um x 1 um is about 100 pF, about what the core's area leaves.
XMd1 VDD DAMP1 VDD VDD sg13_lv_pmos w=8198.4u l=1u ng=192 ad=1557.7p as=1687.5p pd=8271.4u ps=8960.6u
XMd2 VDD DAMP2 VDD VDD sg13_lv_pmos w=8198.4u l=1u ng=192 ad=1557.7p as=1687.5p pd=8271.4u ps=8960.6u

* Damp the supply resonance with a resistance in series with each decoupling capacitor. The package's
* bond loop (0.5 nH) and the 200 pF of decoupling ring near 500 MHz with a Q of about 15 otherwise.
* Both branches together give about half of sqrt(L/C), 0.8 ohm, so each 100 pF unit takes 1.6 ohm
* (rsil, 7 ohm/sq plus 0.23 ohm at each end of a 20 um strip). The drawn wiring and the decoupling's
* poly gates add about 0.34 ohm a branch that the capacitance-only extraction leaves out.
XRd1 DAMP1 VSS VSS rsil w=20u l=3.3u
XRd2 DAMP2 VSS VSS rsil w=20u l=3.3u

* banks
Xbank1 N1 S1_0 S1_1 S1_2 S1_3 VDD VSS bank
Xbank2 N2 S2_0 S2_1 S2_2 S2_3 VDD VSS bank
.ends core
