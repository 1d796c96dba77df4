* latch
.subckt latch D DB CK CKB Q QB VDD VSS

* write both sides while CK is high, a = !D and ab = !DB
* Sized to overwrite the storage pair at ss_hot with a 2.9 GHz clock.
XM1 a CK n1 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2 n1 D VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM3 a CKB p1 VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XM4 p1 D VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XM5 ab CK n2 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM6 n2 DB VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM7 ab CKB p2 VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XM8 p2 DB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* storage pair, always on
* The a to ab inverter is about twice as strong as the ab to a inverter.
* A pair written to a = ab (equal inputs at power-up) then falls to a legal
* state within a gate delay instead of resting at its balance point, so no
* illegal state of the ring lasts past one clock phase.
XM9 ab a VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM10 ab a VDD VDD sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XM11 a ab VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XM12 a ab VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* output inverters, sized for the other latch and one divider buffer
* Q and QB are one stage each from the storage pair, so they switch together.
XM13 Q a VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM14 Q a VDD VDD sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM15 QB ab VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM16 QB ab VDD VDD sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
.ends latch
