* bank
.subckt bank N S0 S1 S2 S3 VDD VSS

* switches, 200 um for about 3 ohm on; the sizing trades their resistance against rejection and gate power
XM0 N S0 B0 VSS sg13_lv_nmos w=200u l=0.13u ng=40 ad=38p as=39.5p pd=215.2u ps=225.8u
XM1 N S1 B1 VSS sg13_lv_nmos w=200u l=0.13u ng=40 ad=38p as=39.5p pd=215.2u ps=225.8u
XM2 N S2 B2 VSS sg13_lv_nmos w=200u l=0.13u ng=40 ad=38p as=39.5p pd=215.2u ps=225.8u
XM3 N S3 B3 VSS sg13_lv_nmos w=200u l=0.13u ng=40 ad=38p as=39.5p pd=215.2u ps=225.8u

* baseband capacitors, two MIM units each within the MIM.g limit
XC0a B0 VSS cap_cmim w=75u l=75u
XC0b B0 VSS cap_cmim w=75u l=75u
XC1a B1 VSS cap_cmim w=75u l=75u
XC1b B1 VSS cap_cmim w=75u l=75u
XC2a B2 VSS cap_cmim w=75u l=75u
XC2b B2 VSS cap_cmim w=75u l=75u
XC3a B3 VSS cap_cmim w=75u l=75u
XC3b B3 VSS cap_cmim w=75u l=75u

* pMOS capacitors lift C_B to about 150 pF where MIM area runs out; pMOS leaks a tenth of nMOS through the gate
XP00 VDD B0 VDD VDD sg13_lv_pmos w=560u l=5u ng=56 ad=106.4p as=109.4p pd=581.3u ps=601.9u
XP01 VDD B0 VDD VDD sg13_lv_pmos w=560u l=5u ng=56 ad=106.4p as=109.4p pd=581.3u ps=601.9u
XP02 VDD B0 VDD VDD sg13_lv_pmos w=560u l=5u ng=56 ad=106.4p as=109.4p pd=581.3u ps=601.9u
XP03 VDD B0 VDD VDD sg13_lv_pmos w=560u l=5u ng=56 ad=106.4p as=109.4p pd=581.3u ps=601.9u
XP10 VDD B1 VDD VDD sg13_lv_pmos w=560u l=5u ng=56 ad=106.4p as=109.4p pd=581.3u ps=601.9u
XP11 VDD B1 VDD VDD sg13_lv_pmos w=560u l=5u ng=56 ad=106.4p as=109.4p pd=581.3u ps=601.9u
XP12 VDD B1 VDD VDD sg13_lv_pmos w=560u l=5u ng=56 ad=106.4p as=109.4p pd=581.3u ps=601.9u
XP13 VDD B1 VDD VDD sg13_lv_pmos w=560u l=5u ng=56 ad=106.4p as=109.4p pd=581.3u ps=601.9u
XP20 VDD B2 VDD VDD sg13_lv_pmos w=560u l=5u ng=56 ad=106.4p as=109.4p pd=581.3u ps=601.9u
XP21 VDD B2 VDD VDD sg13_lv_pmos w=560u l=5u ng=56 ad=106.4p as=109.4p pd=581.3u ps=601.9u
XP22 VDD B2 VDD VDD sg13_lv_pmos w=560u l=5u ng=56 ad=106.4p as=109.4p pd=581.3u ps=601.9u
XP23 VDD B2 VDD VDD sg13_lv_pmos w=560u l=5u ng=56 ad=106.4p as=109.4p pd=581.3u ps=601.9u
XP30 VDD B3 VDD VDD sg13_lv_pmos w=560u l=5u ng=56 ad=106.4p as=109.4p pd=581.3u ps=601.9u
XP31 VDD B3 VDD VDD sg13_lv_pmos w=560u l=5u ng=56 ad=106.4p as=109.4p pd=581.3u ps=601.9u
XP32 VDD B3 VDD VDD sg13_lv_pmos w=560u l=5u ng=56 ad=106.4p as=109.4p pd=581.3u ps=601.9u
XP33 VDD B3 VDD VDD sg13_lv_pmos w=560u l=5u ng=56 ad=106.4p as=109.4p pd=581.3u ps=601.9u

* DC path of each storage node: holds it near 0 V against the pMOS gate leakage when its switch is off
XR0 B0 VSS VSS rhigh w=0.5u l=3.7u
XR1 B1 VSS VSS rhigh w=0.5u l=3.7u
XR2 B2 VSS VSS rhigh w=0.5u l=3.7u
XR3 B3 VSS VSS rhigh w=0.5u l=3.7u
.ends bank
