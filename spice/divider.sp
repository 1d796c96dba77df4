* divider
.subckt divider CK CKB I IB Q QB VDD VSS

* ring
* The second latch is transparent while CK is low, so Q lags I by a quarter LO period.
XL1 qb2 q2 CK CKB i1 ib1 VDD VSS latch
XL2 i1 ib1 CKB CK q2 qb2 VDD VSS latch

* buffer the outputs, fanout about 3
* The buffers keep the phasegen load off the ring.
XMnI I ib1 VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMpI I ib1 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMnIB IB i1 VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMpIB IB i1 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMnQ Q qb2 VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMpQ Q qb2 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMnQB QB q2 VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMpQB QB q2 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* quadrature route to phasegen (wire estimate)
CwI I VSS 8f
CwIB IB VSS 8f
CwQ Q VSS 8f
CwQB QB VSS 8f
.ends divider
