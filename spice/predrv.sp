* predrv
.subckt predrv A Y VDD VSS

* invert three times, Y = !A, tapered by about 3 per stage

* first stage with a poly resistor in its pull-down
* The resistor delays the rising switch gate by an RC that, unlike a gate
* delay, barely moves between ss and ff. It carries about half of the
* non-overlap gap, so the gap stays between 13 and 29 ps over the corners.
XM1 r A VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XR y1 r VSS rppd w=1u l=2.3u
XM2 y1 A VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* second stage
XM3 y2 y1 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XM4 y2 y1 VDD VDD sg13_lv_pmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u

* last stage, loaded by two final inverters
* Its pMOS is only 1.4 times the nMOS to save power, so G rises slower than it falls.
XM5 Y y2 VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XM6 Y y2 VDD VDD sg13_lv_pmos w=56u l=0.13u ng=12 as=12.04p ad=10.64p ps=70.49u pd=60.56u

* route to the core (wire estimate)
Cw Y VSS 30f
.ends predrv
