* coupling
.subckt coupling RFIN N1 N2 RFOUT RANGE BAND0 BAND1 BAND2 BAND3 READY VDD VSS

* Sizes come from python3 -m dawnotch.bands, which also writes the LO span of every code. Code 0
* has every section on and serves the lowest LO of its range. Top plates sit on N1 and N2, and
* each section switch sits on the port side of its capacitor, so an on switch loads only the port.

* Cc1 fixed part, 15.24 pF, the coupling of code 15 in the high range
XC1fa N1 RFIN cap_cmim w=71.22u l=71.22u
XC1fb N1 RFIN cap_cmim w=71.22u l=71.22u

* Cc1 low-range section, 7.95 pF, lifts code 15 to the low range's own top
XC1ra N1 P1R cap_cmim w=72.76u l=72.76u

* Cc1 BAND sections of both ranges, binary from 1.37 pF
XC1c0a N1 P1C0 cap_cmim w=30.14u l=30.14u
XC1c1a N1 P1C1 cap_cmim w=42.64u l=42.64u
XC1c2a N1 P1C2 cap_cmim w=60.32u l=60.32u
XC1c3a N1 P1C3 cap_cmim w=60.32u l=60.32u
XC1c3b N1 P1C3 cap_cmim w=60.32u l=60.32u

* Cc1 BAND sections added in the low range, binary from 2.89 pF
XC1l0a N1 P1L0 cap_cmim w=43.85u l=43.85u
XC1l1a N1 P1L1 cap_cmim w=62.03u l=62.03u
XC1l2a N1 P1L2 cap_cmim w=62.03u l=62.03u
XC1l2b N1 P1L2 cap_cmim w=62.03u l=62.03u
XC1l3a N1 P1L3 cap_cmim w=71.64u l=71.64u
XC1l3b N1 P1L3 cap_cmim w=71.64u l=71.64u
XC1l3c N1 P1L3 cap_cmim w=71.64u l=71.64u

* Cc fixed part, 11.36 pF for the high range
XC0fa N1 N2 cap_cmim w=61.47u l=61.47u
XC0fb N1 N2 cap_cmim w=61.47u l=61.47u

* Cc low-range section, 19.76 pF: two halves with the switch between them, so that no
* junction sits on a bank node and the switch carries no current while N1 and N2 move together
XC0aa N1 P0A cap_cmim w=72.54u l=72.54u
XC0ab N1 P0A cap_cmim w=72.54u l=72.54u
XC0ac N1 P0A cap_cmim w=72.54u l=72.54u
XC0ad N1 P0A cap_cmim w=72.54u l=72.54u
XC0ae N1 P0A cap_cmim w=72.54u l=72.54u
XC0ba N2 P0B cap_cmim w=72.54u l=72.54u
XC0bb N2 P0B cap_cmim w=72.54u l=72.54u
XC0bc N2 P0B cap_cmim w=72.54u l=72.54u
XC0bd N2 P0B cap_cmim w=72.54u l=72.54u
XC0be N2 P0B cap_cmim w=72.54u l=72.54u

* Cc2 fixed part, 11.81 pF, the coupling of code 15 in the high range
XC2fa N2 RFOUT cap_cmim w=62.70u l=62.70u
XC2fb N2 RFOUT cap_cmim w=62.70u l=62.70u

* Cc2 low-range section, 7.43 pF
XC2ra N2 P2R cap_cmim w=70.33u l=70.33u

* Cc2 BAND sections of both ranges, binary from 1.06 pF
XC2c0a N2 P2C0 cap_cmim w=26.53u l=26.53u
XC2c1a N2 P2C1 cap_cmim w=37.54u l=37.54u
XC2c2a N2 P2C2 cap_cmim w=53.11u l=53.11u
XC2c3a N2 P2C3 cap_cmim w=53.11u l=53.11u
XC2c3b N2 P2C3 cap_cmim w=53.11u l=53.11u

* Cc2 BAND sections added in the low range, binary from 2.47 pF
XC2l0a N2 P2L0 cap_cmim w=40.56u l=40.56u
XC2l1a N2 P2L1 cap_cmim w=57.38u l=57.38u
XC2l2a N2 P2L2 cap_cmim w=57.38u l=57.38u
XC2l2b N2 P2L2 cap_cmim w=57.38u l=57.38u
XC2l3a N2 P2L3 cap_cmim w=66.26u l=66.26u
XC2l3b N2 P2L3 cap_cmim w=66.26u l=66.26u
XC2l3c N2 P2L3 cap_cmim w=66.26u l=66.26u

* Section switches, sized by dawnotch.bands: the series loss of the on state against the node
* loss of the off state, within a node budget for the off load. The drain, with the smaller
* junction, faces the section.
XM1r P1R RANGEB RFIN VSS sg13_lv_nmos w=45u l=0.13u ng=10 ad=8.55p as=9.9p pd=48.8u ps=58.4u
XM1c0 P1C0 BANDB0 RFIN VSS sg13_lv_nmos w=9u l=0.13u ng=2 ad=1.71p as=3.06p pd=9.76u ps=19.36u
XM1c1 P1C1 BANDB1 RFIN VSS sg13_lv_nmos w=18u l=0.13u ng=4 ad=3.42p as=4.77p pd=19.52u ps=29.12u
XM1c2 P1C2 BANDB2 RFIN VSS sg13_lv_nmos w=36u l=0.13u ng=8 ad=6.84p as=8.19p pd=39.04u ps=48.64u
XM1c3 P1C3 BANDB3 RFIN VSS sg13_lv_nmos w=72u l=0.13u ng=16 ad=13.68p as=15.03p pd=78.08u ps=87.68u
XM1l0 P1L0 LOW0 RFIN VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XM1l1 P1L1 LOW1 RFIN VSS sg13_lv_nmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
XM1l2 P1L2 LOW2 RFIN VSS sg13_lv_nmos w=63u l=0.13u ng=14 ad=11.97p as=13.32p pd=68.32u ps=77.92u
XM1l3 P1L3 LOW3 RFIN VSS sg13_lv_nmos w=126u l=0.13u ng=28 ad=23.94p as=25.29p pd=136.6u ps=146.2u
XM0r P0A RANGEB P0B VSS sg13_lv_nmos w=72u l=0.13u ng=16 ad=13.68p as=15.03p pd=78.08u ps=87.68u
XM2r P2R RANGEB RFOUT VSS sg13_lv_nmos w=50u l=0.13u ng=10 ad=9.5p as=11p pd=53.8u ps=64.4u
XM2c0 P2C0 BANDB0 RFOUT VSS sg13_lv_nmos w=9u l=0.13u ng=2 ad=1.71p as=3.06p pd=9.76u ps=19.36u
XM2c1 P2C1 BANDB1 RFOUT VSS sg13_lv_nmos w=18u l=0.13u ng=4 ad=3.42p as=4.77p pd=19.52u ps=29.12u
XM2c2 P2C2 BANDB2 RFOUT VSS sg13_lv_nmos w=36u l=0.13u ng=8 ad=6.84p as=8.19p pd=39.04u ps=48.64u
XM2c3 P2C3 BANDB3 RFOUT VSS sg13_lv_nmos w=70u l=0.13u ng=14 ad=13.3p as=14.8p pd=75.32u ps=85.92u
XM2l0 P2L0 LOW0 RFOUT VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XM2l1 P2L1 LOW1 RFOUT VSS sg13_lv_nmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
XM2l2 P2L2 LOW2 RFOUT VSS sg13_lv_nmos w=63u l=0.13u ng=14 ad=11.97p as=13.32p pd=68.32u ps=77.92u
XM2l3 P2L3 LOW3 RFOUT VSS sg13_lv_nmos w=126u l=0.13u ng=28 ad=23.94p as=25.29p pd=136.6u ps=146.2u

* Section gates: RANGEB = not RANGE, BANDBk = not BANDk, LOWk = BANDk nor RANGE, LOWBk = not LOWk.
* An off switch's overlap capacitance drives its gate from N1 or N2, so each pull-down is at least a
* fifth of the switch width that it holds, to keep that gate quiet at RF. The on switch of Cc
* moves with N1 and N2, so the RANGEB pull-up holds its gate as firmly. The other selects are
* static and their on switches sit on the ports, so their pull-ups stay small.
XMrn RANGEB RANGE VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u
XMrp RANGEB RANGE VDD VDD sg13_lv_pmos w=48u l=0.13u ng=10 ad=9.12p as=10.56p pd=51.8u ps=62u
XMb0n BANDB0 BAND0 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
XMb0p BANDB0 BAND0 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMb1n BANDB1 BAND1 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XMb1p BANDB1 BAND1 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMb2n BANDB2 BAND2 VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
XMb2p BANDB2 BAND2 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMb3n BANDB3 BAND3 VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u
XMb3p BANDB3 BAND3 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* NOR pull-ups are twice the inverter's, since two pMOS stand in series
XMl0a LOW0 BAND0 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMl0b LOW0 RANGE VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMl0c L0 BAND0 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XMl0d LOW0 RANGE L0 VDD sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XMl1a LOW1 BAND1 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XMl1b LOW1 RANGE VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XMl1c L1 BAND1 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XMl1d LOW1 RANGE L1 VDD sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XMl2a LOW2 BAND2 VSS VSS sg13_lv_nmos w=32u l=0.13u ng=6 ad=6.08p as=7.68p pd=34.28u ps=45.55u
XMl2b LOW2 RANGE VSS VSS sg13_lv_nmos w=32u l=0.13u ng=6 ad=6.08p as=7.68p pd=34.28u ps=45.55u
XMl2c L2 BAND2 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XMl2d LOW2 RANGE L2 VDD sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XMl3a LOW3 BAND3 VSS VSS sg13_lv_nmos w=64u l=0.13u ng=12 ad=12.16p as=13.76p pd=68.56u ps=79.83u
XMl3b LOW3 RANGE VSS VSS sg13_lv_nmos w=64u l=0.13u ng=12 ad=12.16p as=13.76p pd=68.56u ps=79.83u
XMl3c L3 BAND3 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XMl3d LOW3 RANGE L3 VDD sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u

* LOWBk only biases section nodes, through resistors
XMlb0n LOWB0 LOW0 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMlb0p LOWB0 LOW0 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMlb1n LOWB1 LOW1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMlb1p LOWB1 LOW1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMlb2n LOWB2 LOW2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMlb2p LOWB2 LOW2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMlb3n LOWB3 LOW3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMlb3p LOWB3 LOW3 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* DC bias of N1 and N2 while every switch is off
XRb1 N1 VSS VSS rhigh w=0.5u l=60u
XRb2 N2 VSS VSS rhigh w=0.5u l=60u

* Section nodes go to the select that is high while the section is off, so an off section sits at
* the supply and reverse-biases its switch junction. An off node follows N1 or N2 through its
* capacitor, so each resistor puts its own conductance there: about 190 kOhm keeps the sum within
* 0.1 mS. These resistors need microseconds to move a node, far longer than the settling count of
* ctrl. A port-side node that turns on discharges through its own switch within nanoseconds. One
* that turns off still sits near 0 V when ready is asserted, and the blocker runs from that state
* held the gain drop at every corner (runs/band-change.md).
XRx1r P1R RANGE VSS rhigh w=0.5u l=60u
XRx0a P0A RANGE VSS rhigh w=0.5u l=60u
XRx0b P0B RANGE VSS rhigh w=0.5u l=60u
XRx2r P2R RANGE VSS rhigh w=0.5u l=60u
XRx1c0 P1C0 BAND0 VSS rhigh w=0.5u l=60u
XRx1c1 P1C1 BAND1 VSS rhigh w=0.5u l=60u
XRx1c2 P1C2 BAND2 VSS rhigh w=0.5u l=60u
XRx1c3 P1C3 BAND3 VSS rhigh w=0.5u l=60u
XRx1l0 P1L0 LOWB0 VSS rhigh w=0.5u l=60u
XRx1l1 P1L1 LOWB1 VSS rhigh w=0.5u l=60u
XRx1l2 P1L2 LOWB2 VSS rhigh w=0.5u l=60u
XRx1l3 P1L3 LOWB3 VSS rhigh w=0.5u l=60u
XRx2c0 P2C0 BAND0 VSS rhigh w=0.5u l=60u
XRx2c1 P2C1 BAND1 VSS rhigh w=0.5u l=60u
XRx2c2 P2C2 BAND2 VSS rhigh w=0.5u l=60u
XRx2c3 P2C3 BAND3 VSS rhigh w=0.5u l=60u
XRx2l0 P2L0 LOWB0 VSS rhigh w=0.5u l=60u
XRx2l1 P2L1 LOWB1 VSS rhigh w=0.5u l=60u
XRx2l2 P2L2 LOWB2 VSS rhigh w=0.5u l=60u
XRx2l3 P2L3 LOWB3 VSS rhigh w=0.5u l=60u

* Tie of the Cc range section to RANGE while READY is low. Its switch lies between the halves, so
* halves that turn on cannot discharge through it, and with both near the supply the switch has no
* gate drive until the resistors bring them down, about 10 us later. The tie pulls the N1 half down,
* the switch then empties the other half, and both are within a millivolt of 0 V at ready. In
* operation node and RANGE sit at one level, so the tie carries no current. At 4 um the tie brought
* both halves within a millivolt of 0 V by ready at tt and ff_hot while adding 2.6 fF at N1 at tt
* (runs/band-change.md). The READY inverter drives that one gate, so it is minimum size.
XMyn READYB READY VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMyp READYB READY VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMt0an P0A READYB RANGE VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* wire estimates: RF routing of N1 and N2 across the banks
Cw1 N1 VSS 0.15p
Cw2 N2 VSS 0.15p
.ends coupling
