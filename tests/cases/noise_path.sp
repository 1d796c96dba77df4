* Ideal path for the noise extraction tests
.temp 27

* path held on: 3 ohm switch, 150 pF baseband capacitor with 100 kohm across it, 0.5 pF at the node
* The 1 Gohm leak gives the node with every path off some noise, which the gain check needs.
V1 p1 0 dc 0 ac 1
R1 p1 on 50 noisy=0
Cnode1 on 0 0.5p
Rleak1 on 0 1g
Rswitch on b 3
Cbase b 0 150p
Rbase b 0 100k

* every path off
V2 p2 0 dc 0 ac 1
R2 p2 off 50 noisy=0
Cnode2 off 0 0.5p
Rleak2 off 0 1g

* reference resistor
Vref pref 0 dc 0 ac 1
Rport pref ref 50 noisy=0
Rref ref 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
op
noise v(on) v1 lin 20 1e6 20e6
setplot previous
wrdata noise_path_on_noise.txt onoise_spectrum inoise_spectrum
noise v(off) v2 lin 20 1e6 20e6
setplot previous
wrdata noise_path_off_noise.txt onoise_spectrum inoise_spectrum
noise v(ref) vref lin 20 1e6 20e6
setplot previous
wrdata noise_ref.txt onoise_spectrum inoise_spectrum
alter @v2[acmag]=0
ac lin 20 1e6 20e6
wrdata noise_path_on_ac.txt v(on)
alter @v1[acmag]=0
alter @v2[acmag]=1
ac lin 20 1e6 20e6
wrdata noise_path_off_ac.txt v(off)
.endc
.end
