* predrv
.subckt predrv A Y VDD VSS

* invert the phase, light load on the AND gate
XMn1 b A VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMp1 b A VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* delay the rising edge until br falls near the nMOS threshold
* X rises only once Mx has let go, and Mx lets go when br has decayed through
* about its threshold. The time to decay there from VDD grows as the threshold
* falls, so the gap that this stage adds follows the switch threshold: largest
* at ff, where the switch conducts from the lowest gate voltage, and smallest at
* ss_cold. Mf pulls X down directly, so the falling edge is not delayed.
XR b br VSS rppd w=1u l=20u
XMx x br VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMf x b VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMp x b VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* drive two final inverters, fanout about 3
* The pull-down is stronger than the usual ratio: it sets the rising switch-gate
* edge, and it takes the slow-corner part of the gap back out.
XMn3 Y x VSS VSS sg13_lv_nmos w=29.5u l=0.13u ng=6 as=7.08p ad=5.605p ps=42.21u pd=31.78u
XMp3 Y x VDD VDD sg13_lv_pmos w=44u l=0.13u ng=8 as=10.01p ad=8.36p ps=58.64u pd=47.04u

* route to the core (wire estimate)
Cw Y VSS 30f
.ends predrv
