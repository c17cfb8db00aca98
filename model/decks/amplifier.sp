* Amplifier transfer with its bias
.include @header@
.include @netlist@

* The amplifier's input error is read at each line and load point, at the
* drive level and the sense current that the buffer and pass need there.
* A test servo sets fb so that amp_out sits at the swept level, because a
* sweep of fb itself would spend most of its points with amp_out railed.
* vout only reaches Cc, so it is held at 1.8 V. buffer_source ends in a
* source near the buffer's receiver diode, which leaves the bias core alone.
vsupply vin 0 3.6
vreference vref 0 1.2
vlevel level 0 2.0
bservo fb 0 v = 1.2 - (v(amp_out) - v(level))
voutput vout 0 1.8
vbuffer_source buffer_source 0 0.6
isense vin sense_amp 0
xbias vin 0 vcasn amp_source amp_sink buffer_source krest_bias
xamp vin 0 vref fb vout vout amp_out sense_amp amp_source amp_sink vcasn krest_amp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@sweeps@
.endc
.end
