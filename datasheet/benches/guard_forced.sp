* Guard current with the output forced high
.include cells/krest_idle.spice

* supply ramp and reference, vout held by a source at 1.8 V, then 1.85 V
* and 2.0 V, above regulation, as an outside source would hold it
vsupply vin_source 0 pwl(0 0 100u {vdd})
rsupply vin_source vin 0.1
vreference vref_source 0 1.2
rreference vref_source vref 10k
xdut vin vout vref 0 krest_idle
vforce vout 0 pwl(0 1.8 2m 1.8 2.01m 1.85 3m 1.85 3.01m 2.0 4m 2.0)

.save i(vforce) i(vsupply)

.control
set num_threads=1
tran 1u 4m uic

* current that the regulator's output sinks, and its supply current, over
* the last 0.2 ms of each level above regulation
meas tran forced_low avg i(vforce) from=2.8m to=3m
meas tran forced_high avg i(vforce) from=3.8m to=4m
meas tran supply_high avg i(vsupply) from=3.8m to=4m
let sink_1v85_ma = -forced_low * 1e3
let sink_2v0_ma = -forced_high * 1e3
let supply_2v0_ua = -supply_high * 1e6
print sink_1v85_ma sink_2v0_ma supply_2v0_ua
.endc
.end
