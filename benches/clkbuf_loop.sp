clkbuf_loop

.include $ROOT/benches/stimulus.sp

* supply
Vdd vdd 0 {vdd}

* whole buffer at rest, for its bias point
Xquiet qp qn 0 benchclock fclk=2e9 amp=0
Xbuf qp qn vdd ck ckb vdd 0 clkbuf
Cck ck 0 30f
Cckb ckb 0 30f

* one side with its bias loop opened between X and the inverter gate;
* the inductor closes the loop at DC, so the operating point is the self-bias point
Xclock ckp ckn 0 benchclock fclk=2e9 amp=0
Xside ckp x g out vdd 0 0 vdd vdd 0 clkside
Lbreak x g 1e6
Cinject drive g 1e6
Vinject drive 0 dc 0 ac 1

* replica of the inverter gate, which the break takes off X (same size as in clkside)
XMgn echo x 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMgp echo x vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* divider clock load on the side's output (estimate)
Cload out 0 30f

.control
set num_threads=1
op
let bias = v(xbuf.xp)
let offset = 1e3*(v(xbuf.xp) - v(x))
echo "bias_v = $&bias"
echo "bias of the opened side differs by $&offset mV"
ac dec 50 1e6 1e11
let loop = -v(x)/v(g)
let mag = db(loop)
let phase = 180*cph(loop)/pi
meas ac dc_gain find mag at=1e6 > /dev/null
meas ac fc when mag=0 fall=1 > /dev/null
meas ac phase_c find phase at=fc > /dev/null
let pm = 180 + phase_c
echo "loop_gain_db = $&dc_gain"
echo "pm_deg = $&pm"
echo "unity loop gain at $&fc Hz"
.endc
.end
