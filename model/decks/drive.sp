* Drive that the buffer and pass need
.include @header@
.include @netlist@

* amp_out is swept and vout held at 1.8 V, so that the pass current is read
* against the amplifier's output. The amplifier's bias lines end in sources
* at their usual levels, which leaves the bias core alone, and the
* amplifier's sense drain is held at vout, as its holder does in the
* regulator.
vsupply vin 0 3.6
vdrive amp_out 0 1.6
voutput vout 0 1.8
vsense_amp sense_amp 0 1.8
vamp_source amp_source 0 0.8
vamp_sink vin amp_sink 1.0
xbias vin 0 vcasn amp_source amp_sink buffer_source krest_bias
xbuffer vin 0 amp_out gate sense_buffer buffer_source vout krest_buffer
xpass vin gate vout sense_buffer sense_amp krest_pass

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@sweeps@
.endc
.end
