* Kresta-idle regulator top

* core with the two loop-break points open: the pass drain (pass_drain
* against vout) and the pass gate (buffer_out against gate)
* The sense drain holders read the pass drain, since each draws a share of
* the pass current from the level that it holds.
.subckt krest_idle_core vin vout pass_drain buffer_out gate vref gnd
xbias vin gnd vcasn amp_source amp_sink buffer_source krest_bias
xamp vin gnd vref fb vout pass_drain amp_out sense_amp amp_source amp_sink vcasn krest_amp
xbuffer vin gnd amp_out buffer_out sense_buffer buffer_source pass_drain krest_buffer
xpass vin gate pass_drain sense_buffer sense_amp krest_pass
xdivider vout fb gnd krest_divider
.ends krest_idle_core

* regulator as delivered, loops closed
.subckt krest_idle vin vout vref gnd
xcore vin vout vout gate gate vref gnd krest_idle_core
.ends krest_idle
