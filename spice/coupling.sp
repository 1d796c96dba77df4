* coupling
.subckt coupling RFIN N1 N2 RFOUT RANGE VDD VSS

* Cc1, 23.6 pF for the high range, top plate on N1
XC1a N1 RFIN cap_cmim w=72.3u l=72.3u
XC1b N1 RFIN cap_cmim w=72.3u l=72.3u
XC1c N1 RFIN cap_cmim w=72.3u l=72.3u

* Cc, 11.3 pF for the high range
XCa N1 N2 cap_cmim w=61.45u l=61.45u
XCb N1 N2 cap_cmim w=61.45u l=61.45u

* Cc2, 18.3 pF for the high range, top plate on N2
XC2a N2 RFOUT cap_cmim w=63.65u l=63.65u
XC2b N2 RFOUT cap_cmim w=63.65u l=63.65u
XC2c N2 RFOUT cap_cmim w=63.65u l=63.65u

* low-range sections: Cc1 +7.2 pF, Cc2 +7.3 pF, Cc +19.8 pF
XS1 N1 X1 cap_cmim w=69.45u l=69.45u
XS2 N2 X2 cap_cmim w=69.75u l=69.75u
XSa N1 X3 cap_cmim w=66.2u l=66.2u
XSb N1 X3 cap_cmim w=66.2u l=66.2u
XSc N1 X3 cap_cmim w=66.2u l=66.2u

* section switches, 2 ohm against 36 ohm of the port sections and 1.3 ohm against 13 ohm of Cc at 0.6 GHz
XM1 X1 RANGEB RFIN VSS sg13_lv_nmos w=320u l=0.13u ng=32 ad=60.8p as=63.8p pd=332.2u ps=352.8u
XM2 X2 RANGEB RFOUT VSS sg13_lv_nmos w=320u l=0.13u ng=32 ad=60.8p as=63.8p pd=332.2u ps=352.8u
XM3 X3 RANGEB N2 VSS sg13_lv_nmos w=480u l=0.13u ng=48 ad=91.2p as=94.2p pd=498.2u ps=518.8u

* range inverter, slow edges are fine on a static select
XMn RANGEB RANGE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMp RANGEB RANGE VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* DC bias of N1 and N2 while every switch is off
XRb1 N1 VSS VSS rhigh w=0.5u l=7u
XRb2 N2 VSS VSS rhigh w=0.5u l=7u

* floating section nodes, 23 kOhm to VSS while the switches are off
XRx1 X1 VSS VSS rhigh w=0.5u l=7u
XRx2 X2 VSS VSS rhigh w=0.5u l=7u
XRx3 X3 VSS VSS rhigh w=0.5u l=7u

* wire estimates: RF routing of N1 and N2 across the banks
Cw1 N1 VSS 0.15p
Cw2 N2 VSS 0.15p
.ends coupling
