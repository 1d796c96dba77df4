* coupling
.subckt coupling RFIN N1 N2 RFOUT RANGE BAND0 BAND1 BAND2 BAND3 VDD VSS

* Sizes come from python3 -m dawnotch.bands, which also writes the LO span of every code. Code 0
* has every section on and serves the lowest LO of its range. Top plates sit on N1 and N2, and
* each section switch sits on the port side of its capacitor, so an on switch loads only the port.

* Cc1 fixed part, 15.4 pF, the coupling of code 15 in the high range
XC1fa N1 RFIN cap_cmim w=71.58u l=71.58u
XC1fb N1 RFIN cap_cmim w=71.58u l=71.58u

* Cc1 low-range section, 7.51 pF, lifts code 15 to the low range's own top
XC1ra N1 P1R cap_cmim w=70.71u l=70.71u

* Cc1 BAND sections of both ranges, binary from 1.21 pF
XC1c0a N1 P1C0 cap_cmim w=28.39u l=28.39u
XC1c1a N1 P1C1 cap_cmim w=40.17u l=40.17u
XC1c2a N1 P1C2 cap_cmim w=56.84u l=56.84u
XC1c3a N1 P1C3 cap_cmim w=56.84u l=56.84u
XC1c3b N1 P1C3 cap_cmim w=56.84u l=56.84u

* Cc1 BAND sections added in the low range, binary from 2.22 pF
XC1l0a N1 P1L0 cap_cmim w=38.41u l=38.41u
XC1l1a N1 P1L1 cap_cmim w=54.34u l=54.34u
XC1l2a N1 P1L2 cap_cmim w=54.34u l=54.34u
XC1l2b N1 P1L2 cap_cmim w=54.34u l=54.34u
XC1l3a N1 P1L3 cap_cmim w=62.76u l=62.76u
XC1l3b N1 P1L3 cap_cmim w=62.76u l=62.76u
XC1l3c N1 P1L3 cap_cmim w=62.76u l=62.76u

* Cc fixed part, 11.4 pF for the high range
XC0fa N1 N2 cap_cmim w=61.47u l=61.47u
XC0fb N1 N2 cap_cmim w=61.47u l=61.47u

* Cc low-range section, 19.8 pF. Its switch has to sit at N2, because both ends of Cc are bank nodes.
XC0ra N1 P0R cap_cmim w=66.21u l=66.21u
XC0rb N1 P0R cap_cmim w=66.21u l=66.21u
XC0rc N1 P0R cap_cmim w=66.21u l=66.21u

* Cc2 fixed part, 11.9 pF, the coupling of code 15 in the high range
XC2fa N2 RFOUT cap_cmim w=63.02u l=63.02u
XC2fb N2 RFOUT cap_cmim w=63.02u l=63.02u

* Cc2 low-range section, 7.07 pF
XC2ra N2 P2R cap_cmim w=68.62u l=68.62u

* Cc2 BAND sections of both ranges, binary from 0.94 pF
XC2c0a N2 P2C0 cap_cmim w=24.99u l=24.99u
XC2c1a N2 P2C1 cap_cmim w=35.37u l=35.37u
XC2c2a N2 P2C2 cap_cmim w=50.04u l=50.04u
XC2c3a N2 P2C3 cap_cmim w=70.79u l=70.79u

* Cc2 BAND sections added in the low range, binary from 1.91 pF
XC2l0a N2 P2L0 cap_cmim w=35.61u l=35.61u
XC2l1a N2 P2L1 cap_cmim w=50.38u l=50.38u
XC2l2a N2 P2L2 cap_cmim w=71.27u l=71.27u
XC2l3a N2 P2L3 cap_cmim w=71.27u l=71.27u
XC2l3b N2 P2L3 cap_cmim w=71.27u l=71.27u

* Section switches. Each is a fifth of its section's reactance at the reference LO of the range
* that uses it (1.0 GHz for the sections of both ranges, 0.6 GHz for the rest). Wider switches
* would cut the series loss but add off capacitance at N1 and N2 through the section.
* The drain, with the smaller junction, faces the section.
XM1r P1R RANGEB RFIN VSS sg13_lv_nmos w=81u l=0.13u ng=18 ad=15.39p as=16.74p pd=87.84u ps=97.44u
XM1c0 P1C0 BANDB0 RFIN VSS sg13_lv_nmos w=24u l=0.13u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u
XM1c1 P1C1 BANDB1 RFIN VSS sg13_lv_nmos w=45u l=0.13u ng=10 ad=8.55p as=9.9p pd=48.8u ps=58.4u
XM1c2 P1C2 BANDB2 RFIN VSS sg13_lv_nmos w=90u l=0.13u ng=20 ad=17.1p as=18.45p pd=97.6u ps=107.2u
XM1c3 P1C3 BANDB3 RFIN VSS sg13_lv_nmos w=190u l=0.13u ng=38 ad=36.1p as=37.6p pd=204.4u ps=215u
XM1l0 P1L0 LOW0 RFIN VSS sg13_lv_nmos w=24u l=0.13u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u
XM1l1 P1L1 LOW1 RFIN VSS sg13_lv_nmos w=48u l=0.13u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u
XM1l2 P1L2 LOW2 RFIN VSS sg13_lv_nmos w=99u l=0.13u ng=22 ad=18.81p as=20.16p pd=107.4u ps=117u
XM1l3 P1L3 LOW3 RFIN VSS sg13_lv_nmos w=210u l=0.13u ng=42 ad=39.9p as=41.4p pd=226u ps=236.6u
XM0r P0R RANGEB N2 VSS sg13_lv_nmos w=230u l=0.13u ng=46 ad=43.7p as=45.2p pd=247.5u ps=258.1u
XM2r P2R RANGEB RFOUT VSS sg13_lv_nmos w=80u l=0.13u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
XM2c0 P2C0 BANDB0 RFOUT VSS sg13_lv_nmos w=18u l=0.13u ng=4 ad=3.42p as=4.77p pd=19.52u ps=29.12u
XM2c1 P2C1 BANDB1 RFOUT VSS sg13_lv_nmos w=36u l=0.13u ng=8 ad=6.84p as=8.19p pd=39.04u ps=48.64u
XM2c2 P2C2 BANDB2 RFOUT VSS sg13_lv_nmos w=72u l=0.13u ng=16 ad=13.68p as=15.03p pd=78.08u ps=87.68u
XM2c3 P2C3 BANDB3 RFOUT VSS sg13_lv_nmos w=135u l=0.13u ng=30 ad=25.65p as=27p pd=146.4u ps=156u
XM2l0 P2L0 LOW0 RFOUT VSS sg13_lv_nmos w=21u l=0.13u ng=6 ad=3.99p as=5.04p pd=23.28u ps=30.88u
XM2l1 P2L1 LOW1 RFOUT VSS sg13_lv_nmos w=45u l=0.13u ng=10 ad=8.55p as=9.9p pd=48.8u ps=58.4u
XM2l2 P2L2 LOW2 RFOUT VSS sg13_lv_nmos w=90u l=0.13u ng=18 ad=17.1p as=18.6p pd=96.84u ps=107.4u
XM2l3 P2L3 LOW3 RFOUT VSS sg13_lv_nmos w=180u l=0.13u ng=36 ad=34.2p as=35.7p pd=193.7u ps=204.3u

* Section gates: RANGEB = not RANGE, BANDBk = not BANDk, LOWk = BANDk nor RANGE.
* The selects are static, so small gates with slow edges are fine.
XMrn RANGEB RANGE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMrp RANGEB RANGE VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMb0n BANDB0 BAND0 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMb0p BANDB0 BAND0 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMb1n BANDB1 BAND1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMb1p BANDB1 BAND1 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMb2n BANDB2 BAND2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMb2p BANDB2 BAND2 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMb3n BANDB3 BAND3 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMb3p BANDB3 BAND3 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* NOR pull-ups are twice the inverter's, since two pMOS stand in series
XMl0a LOW0 BAND0 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMl0b LOW0 RANGE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMl0c L0 BAND0 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XMl0d LOW0 RANGE L0 VDD sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XMl1a LOW1 BAND1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMl1b LOW1 RANGE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMl1c L1 BAND1 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XMl1d LOW1 RANGE L1 VDD sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XMl2a LOW2 BAND2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMl2b LOW2 RANGE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMl2c L2 BAND2 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XMl2d LOW2 RANGE L2 VDD sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XMl3a LOW3 BAND3 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMl3b LOW3 RANGE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMl3c L3 BAND3 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XMl3d LOW3 RANGE L3 VDD sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u

* DC bias of N1 and N2 while every switch is off
XRb1 N1 VSS VSS rhigh w=0.5u l=7u
XRb2 N2 VSS VSS rhigh w=0.5u l=7u

* section nodes, 23 kOhm to VSS while their switches are off
XRx1r P1R VSS VSS rhigh w=0.5u l=7u
XRx1c0 P1C0 VSS VSS rhigh w=0.5u l=7u
XRx1c1 P1C1 VSS VSS rhigh w=0.5u l=7u
XRx1c2 P1C2 VSS VSS rhigh w=0.5u l=7u
XRx1c3 P1C3 VSS VSS rhigh w=0.5u l=7u
XRx1l0 P1L0 VSS VSS rhigh w=0.5u l=7u
XRx1l1 P1L1 VSS VSS rhigh w=0.5u l=7u
XRx1l2 P1L2 VSS VSS rhigh w=0.5u l=7u
XRx1l3 P1L3 VSS VSS rhigh w=0.5u l=7u
XRx0r P0R VSS VSS rhigh w=0.5u l=7u
XRx2r P2R VSS VSS rhigh w=0.5u l=7u
XRx2c0 P2C0 VSS VSS rhigh w=0.5u l=7u
XRx2c1 P2C1 VSS VSS rhigh w=0.5u l=7u
XRx2c2 P2C2 VSS VSS rhigh w=0.5u l=7u
XRx2c3 P2C3 VSS VSS rhigh w=0.5u l=7u
XRx2l0 P2L0 VSS VSS rhigh w=0.5u l=7u
XRx2l1 P2L1 VSS VSS rhigh w=0.5u l=7u
XRx2l2 P2L2 VSS VSS rhigh w=0.5u l=7u
XRx2l3 P2L3 VSS VSS rhigh w=0.5u l=7u

* wire estimates: RF routing of N1 and N2 across the banks
Cw1 N1 VSS 0.15p
Cw2 N2 VSS 0.15p
.ends coupling
