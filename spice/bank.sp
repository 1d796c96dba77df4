* bank
.subckt bank N S0 S1 S2 S3 VDD VSS

* switches, 200 um for about 3 ohm on; the sizing trades their resistance against rejection and gate power
XM0 N S0 B0 VSS sg13_lv_nmos w=200u l=0.13u ng=40 ad=38p as=39.5p pd=215.2u ps=225.8u
XM1 N S1 B1 VSS sg13_lv_nmos w=200u l=0.13u ng=40 ad=38p as=39.5p pd=215.2u ps=225.8u
XM2 N S2 B2 VSS sg13_lv_nmos w=200u l=0.13u ng=40 ad=38p as=39.5p pd=215.2u ps=225.8u
XM3 N S3 B3 VSS sg13_lv_nmos w=200u l=0.13u ng=40 ad=38p as=39.5p pd=215.2u ps=225.8u

* baseband capacitors, pMOS alone: the coupling of the sub-bands needs all the MIM that MIM.gR allows
* 2502 um x 5 um gives 151 pF at tt, the sized C_B; drawn as six units of six 69.5 um fingers a path
XP0 VDD B0 VDD VDD sg13_lv_pmos w=2502u l=5u ng=36 ad=475.4p as=501.8p pd=2515.7u ps=2655.4u
XP1 VDD B1 VDD VDD sg13_lv_pmos w=2502u l=5u ng=36 ad=475.4p as=501.8p pd=2515.7u ps=2655.4u
XP2 VDD B2 VDD VDD sg13_lv_pmos w=2502u l=5u ng=36 ad=475.4p as=501.8p pd=2515.7u ps=2655.4u
XP3 VDD B3 VDD VDD sg13_lv_pmos w=2502u l=5u ng=36 ad=475.4p as=501.8p pd=2515.7u ps=2655.4u

* DC path of each storage node: holds it near 0 V against the pMOS gate leakage when its switch is off
XR0 B0 VSS VSS rhigh w=0.5u l=3.7u
XR1 B1 VSS VSS rhigh w=0.5u l=3.7u
XR2 B2 VSS VSS rhigh w=0.5u l=3.7u
XR3 B3 VSS VSS rhigh w=0.5u l=3.7u
.ends bank
