* bench stimulus

* differential 2xLO generator, 50 ohm each side
.subckt benchclock CKP CKN VSS fclk=2e9 amp=0.6
Vp p VSS sin(0 {amp} {fclk} 0 0 0)
Rp p CKP 50
Vn n VSS sin(0 {amp} {fclk} 0 0 180)
Rn n CKN 50
.ends benchclock
