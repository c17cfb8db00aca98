Error amplifier gain at 1 mA of load
* The amplifier alone, biased by the bias block, with vout held at 1.8 V
* and sense_amp fed the 1 uA share of 1 mA of load. A servo sets fb so that
* amp_out sits at vdd - 1.6 V, the level it takes at 1 mA of load; its 1 F
* capacitor freezes it in .ac, so the gain read at 1 Hz is the amplifier's.

* supply and bias block
vsupply vin 0 {vdd}
xbias vin 0 vcasn amp_source amp_sink buffer_source krest_bias
* buffer_source receiver
xbuffer_receiver buffer_source buffer_source 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* amplifier under test
vreference vref_source 0 1.2
rreference vref_source vref 10k
xdut vin 0 vref fb vout vout amp_out sense_amp amp_source amp_sink vcasn krest_amp
vout_hold vout 0 1.8
isense vin sense_amp 1u
cbuffer amp_out 0 100f

* servo on fb, frozen after the operating point
bservo servo 0 v = 1.2 - max(-0.3, min(0.3, 2*(v(amp_out) - ({vdd} - 1.6))))
rservo servo hold 1meg
cservo hold 0 1
vdrive drive hold dc 0 ac 1
rdrive drive fb 10k

.nodeset v(amp_out)={vdd - 1.6} v(fb)=1.2 v(xdut.damp)={vdd - 1.2}

.control
set num_threads=1
save amp_out fb vsupply#branch
echo "amp_gain: operating point"
op
let amp_out_v = v(amp_out)
let fb_v = v(fb)
let supply_ua = -i(vsupply) * 1e6
print amp_out_v fb_v supply_ua
echo "amp_gain: gain from fb to amp_out"
ac dec 10 1 1meg
let amp_gain_db = db(mag(v(amp_out) / v(fb))[0])
print amp_gain_db
.endc
.end
