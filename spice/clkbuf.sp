* clkbuf

* one side of the buffer
.subckt clkside IN X G OUT EN ENB DIS DISB VDD VSS

* couple and bias
* The bias RC is about 1.8 ns, so the bias settles within a few clock cycles.
XC IN X cap_cmim w=10u l=10u
XR y X VSS rhigh w=0.5u l=4u

* self-biased inverter, footer and header twice its width to keep its gain
XM1 y G s VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2 s EN VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM3 y G t VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM4 t ENB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* park y while disabled
* Each side carries both pull devices, so the two sides are loaded alike.
XM5 y DIS VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM6 y DISB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* square up, fanout about 3 into the divider clock load
XM7 z y VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM8 z y VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM9 OUT z VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM10 OUT z VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
.ends clkside

.subckt clkbuf CKP CKN EN CK CKB VDD VSS

* invert the enable, minimum size
XM1 ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM2 ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sides
* While disabled, CK rests low and CKB high, so the divider holds its state.
Xp CKP xp xp CK EN ENB ENB VDD VDD VSS clkside
Xn CKN xn xn CKB EN ENB VSS EN VDD VSS clkside

* clock route to the divider (wire estimate)
Cwck CK VSS 10f
Cwckb CKB VSS 10f
.ends clkbuf
