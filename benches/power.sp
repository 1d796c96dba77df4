dawnotch supply power at a 1.2 GHz LO
.include $ROOT/benches/stimulus.sp
.include $ROOT/spice/divider.sp
.include $ROOT/spice/core.sp
.include $ROOT/spice/dawnotch.sp

* supply through the resistance of a pad
* The run skips the operating point (uic), which converges only through ngspice's transient
* fallback. VDD starts charged, because a ramp would couple through the pMOS capacitors.
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 0.1
.ic v(vdd)={vdd}

* ports terminated, Lp of the network file at Q 20
Rsource rfin 0 50
Rload rfout 0 50
Llp rfin lpmid 27.7n
Rlp lpmid rfout 10.4

Xclock ckp ckn 0 benchclock fclk=2.4e9 amp=0.6
Vrange range 0 {vdd}
Ven en 0 {vdd}
Xdut rfin rfout ckp ckn range en vdd 0 dawnotch

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(Vsupply) v(vsupply)
tran 2p 60n 0 4p uic

* average over 48 LO periods after start-up
let supply_mw = -v(vsupply)*i(Vsupply)*1e3
meas tran power avg supply_mw from=20n to=60n
echo "power_mw = $&power"
.endc
.end
