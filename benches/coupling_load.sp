Coupling load at N1 and N2, both ranges, every code
.param select_range=0 select_band0=0 select_band1=0 select_band2=0 select_band3=0

* All four ports move together at one AC volt, so the current of each port source is the row sum
* of the nodal admittance matrix there: the shunt part that the coupling adds at that port.
Vsupply vdd 0 {vdd}
Vrange range 0 {vdd*select_range}
Vband0 band0 0 {vdd*select_band0}
Vband1 band1 0 {vdd*select_band1}
Vband2 band2 0 {vdd*select_band2}
Vband3 band3 0 {vdd*select_band3}
Vrfin rfin 0 dc 0 ac 1
Vn1 n1 0 dc 0 ac 1
Vn2 n2 0 dc 0 ac 1
Vrfout rfout 0 dc 0 ac 1
Xdut rfin n1 n2 rfout range band0 band1 band2 band3 vdd vdd 0 coupling

.control
set num_threads=1
set numdgt=10
echo "coupling_load settings" > loads.txt

* every code of the low range at a 0.6 GHz LO, then of the high range at 1.0 GHz
foreach level 0 1
  if $level = 0
    let lo = 0.6e9
    set range_name = lo
  else
    let lo = 1.0e9
    set range_name = hi
  end
  let code = 0
  while code < 16
    let bit0 = code - 2*floor(code/2)
    let bit1 = floor(code/2) - 2*floor(code/4)
    let bit2 = floor(code/4) - 2*floor(code/8)
    let bit3 = floor(code/8)
    alterparam select_range = $level
    alterparam select_band0 = $&bit0
    alterparam select_band1 = $&bit1
    alterparam select_band2 = $&bit2
    alterparam select_band3 = $&bit3
    reset

    * supply, then the drop of each section node below the select that is high while it is off
    op
    let high = v(vdd)
    let low0 = v(band0) + v(range) - v(band0)*v(range)/high
    let low1 = v(band1) + v(range) - v(band1)*v(range)/high
    let low2 = v(band2) + v(range) - v(band2)*v(range)/high
    let low3 = v(band3) + v(range) - v(band3)*v(range)/high
    let d1r = v(range) - v(xdut.p1r)
    let d2r = v(range) - v(xdut.p2r)
    let d0a = v(range) - v(xdut.p0a)
    let d0b = v(range) - v(xdut.p0b)
    let d1c0 = v(band0) - v(xdut.p1c0)
    let d1c1 = v(band1) - v(xdut.p1c1)
    let d1c2 = v(band2) - v(xdut.p1c2)
    let d1c3 = v(band3) - v(xdut.p1c3)
    let d2c0 = v(band0) - v(xdut.p2c0)
    let d2c1 = v(band1) - v(xdut.p2c1)
    let d2c2 = v(band2) - v(xdut.p2c2)
    let d2c3 = v(band3) - v(xdut.p2c3)
    let d1l0 = low0 - v(xdut.p1l0)
    let d1l1 = low1 - v(xdut.p1l1)
    let d1l2 = low2 - v(xdut.p1l2)
    let d1l3 = low3 - v(xdut.p1l3)
    let d2l0 = low0 - v(xdut.p2l0)
    let d2l1 = low1 - v(xdut.p2l1)
    let d2l2 = low2 - v(xdut.p2l2)
    let d2l3 = low3 - v(xdut.p2l3)
    echo "bias $range_name $&code $&high $&d1r $&d2r $&d0a $&d0b $&d1c0 $&d1c1 $&d1c2 $&d1c3 $&d2c0 $&d2c1 $&d2c2 $&d2c3 $&d1l0 $&d1l1 $&d1l2 $&d1l3 $&d2l0 $&d2l1 $&d2l2 $&d2l3" >> loads.txt

    * admittance into N1 and N2 at the range's reference LO
    ac lin 1 $&lo $&lo
    let freq = real(frequency)
    let g1 = real(-i(vn1))
    let b1 = imag(-i(vn1))
    let g2 = real(-i(vn2))
    let b2 = imag(-i(vn2))
    echo "load $range_name $&code $&freq $&g1 $&b1 $&g2 $&b2" >> loads.txt
    let code = code + 1
  end
end
echo "coupling_load done" >> loads.txt
.endc
.end
