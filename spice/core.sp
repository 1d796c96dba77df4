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

* supply decoupling, each bank's four units at each row end: pMOS capacitors drawn like C_B's
* units, gate to VSS through a snubber resistor. The return current of C_B flows through VDD, and these
* carry it to VSS on chip. 4 x 4099.2 um x 1 um is about 200 pF, about what the core's area leaves.
XMd1 VDD DAMP1 VDD VDD sg13_lv_pmos w=4099.2u l=1u ng=96 ad=778.85p as=843.75p pd=4135.7u ps=4480.3u
XMd2 VDD DAMP2 VDD VDD sg13_lv_pmos w=4099.2u l=1u ng=96 ad=778.85p as=843.75p pd=4135.7u ps=4480.3u
XMd3 VDD DAMP3 VDD VDD sg13_lv_pmos w=4099.2u l=1u ng=96 ad=778.85p as=843.75p pd=4135.7u ps=4480.3u
XMd4 VDD DAMP4 VDD VDD sg13_lv_pmos w=4099.2u l=1u ng=96 ad=778.85p as=843.75p pd=4135.7u ps=4480.3u

* Damp the supply resonance with a resistance in series with each decoupling capacitor. The package's
* bond loop (0.5 nH) and the 200 pF of decoupling ring near 500 MHz with a Q of about 15 otherwise.
* Each row end must give sqrt(L/C), 1.58 ohm, so that both together give half of it. One rsil for each
* bank at each row end (XRd1 and XRd2 at the left end, XRd3 and XRd4 at the right) lies in series with
* 0.70 ohm of supply straps shared by its row end and 0.52 ohm of its own drawn wiring and poly gates,
* which the capacitance-only extraction leaves out, so the rsil is 1.24 ohm (7 ohm/sq plus 0.23 ohm at
* each end of a 20 um strip).
XRd1 DAMP1 VSS VSS rsil w=20u l=2.25u
XRd2 DAMP2 VSS VSS rsil w=20u l=2.25u
XRd3 DAMP3 VSS VSS rsil w=20u l=2.25u
XRd4 DAMP4 VSS VSS rsil w=20u l=2.25u

* banks
Xbank1 N1 S1_0 S1_1 S1_2 S1_3 VDD VSS bank
Xbank2 N2 S2_0 S2_1 S2_2 S2_3 VDD VSS bank
.ends core
