* dawnotch top level
.subckt dawnotch RFIN RFOUT CKP CKN RANGE BAND0 BAND1 BAND2 BAND3 EN READY VDD VSS

* clock path
Xclkbuf CKP CKN EN CK CKB VDD VSS clkbuf
Xdivider CK CKB I IB Q QB VDD VSS divider
Xphasegen I IB Q QB EN P0 P1 P2 P3 VDD VSS phasegen
Xpredrv0 P0 G0 VDD VSS predrv
Xpredrv1 P1 G1 VDD VSS predrv
Xpredrv2 P2 G2 VDD VSS predrv
Xpredrv3 P3 G3 VDD VSS predrv

* signal path
Xcore N1 N2 G0 G1 G2 G3 VDD VSS core
Xcoupling RFIN N1 N2 RFOUT RANGE BAND0 BAND1 BAND2 BAND3 READY VDD VSS coupling
.ends dawnotch
