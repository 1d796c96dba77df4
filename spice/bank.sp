* bank
.subckt bank N S0 S1 S2 S3 VDD VSS

* switches, 200 um for about 3 ohm on; the sizing trades their resistance against rejection and gate power
XM0 N S0 B0 VSS sg13_lv_nmos w=200u l=0.13u ng=40 ad=38p as=39.5p pd=215.2u ps=225.8u
XM1 N S1 B1 VSS sg13_lv_nmos w=200u l=0.13u ng=40 ad=38p as=39.5p pd=215.2u ps=225.8u
XM2 N S2 B2 VSS sg13_lv_nmos w=200u l=0.13u ng=40 ad=38p as=39.5p pd=215.2u ps=225.8u
XM3 N S3 B3 VSS sg13_lv_nmos w=200u l=0.13u ng=40 ad=38p as=39.5p pd=215.2u ps=225.8u

* baseband capacitors, pMOS alone: the coupling of the sub-bands needs all the MIM that MIM.gR allows
* 12297.6 um x 1 um gives about 154 pF at tt as drawn, the sized C_B. The 1 um channel keeps its series
* resistance at the LO near 0.19 ohm in the kit's non-quasi-static model (rfmode=1 with the card's gate
* resistance zeroed, python3 -m dawnotch.cb_impedance), and 42.7 um fingers keep the poly gate near
* 0.09 ohm. The instances stay quasi-static here, because every bench would otherwise add the card's
* 55 to 60 ohm gate resistance. Drawn as twelve units of 24 fingers a path.
XP0 VDD B0 VDD VDD sg13_lv_pmos w=12297.6u l=1u ng=288 ad=2336.5p as=2531.2p pd=12407u ps=13441u
XP1 VDD B1 VDD VDD sg13_lv_pmos w=12297.6u l=1u ng=288 ad=2336.5p as=2531.2p pd=12407u ps=13441u
XP2 VDD B2 VDD VDD sg13_lv_pmos w=12297.6u l=1u ng=288 ad=2336.5p as=2531.2p pd=12407u ps=13441u
XP3 VDD B3 VDD VDD sg13_lv_pmos w=12297.6u l=1u ng=288 ad=2336.5p as=2531.2p pd=12407u ps=13441u

* DC path of each storage node: holds it near 0 V against the pMOS gate leakage when its switch is off
XR0 B0 VSS VSS rhigh w=0.5u l=3.7u
XR1 B1 VSS VSS rhigh w=0.5u l=3.7u
XR2 B2 VSS VSS rhigh w=0.5u l=3.7u
XR3 B3 VSS VSS rhigh w=0.5u l=3.7u
.ends bank
