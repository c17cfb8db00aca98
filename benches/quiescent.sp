* No-load ground current
.include cells/krest_idle.spice

* supply ramp, reference, no load
vsupply vin_source 0 pwl(0 0 100u {vdd})
rsupply vin_source vin 0.1
vreference vref_source 0 1.2
rreference vref_source vref 10k
xdut vin vout_pin vref 0 krest_idle
cload vout esr_node 1u
resr esr_node 0 0.1

* The output current is read at the regulator's pin, ahead of the capacitor,
* because the start-up overshoot decays only through the divider, and a
* capacitor still feeding the divider would count as less ground current.
voutput vout_pin vout 0

.save i(vsupply) i(voutput) v(vout)

.control
set num_threads=1

* start-up from 0 V on a 100 us ramp, so that no operating point is needed,
* then the average over the tenth millisecond
tran 1u 10m uic
meas tran supply_current avg i(vsupply) from=9m to=10m
meas tran output_current avg i(voutput) from=9m to=10m
meas tran vout_start find v(vout) at=9m
meas tran vout_end find v(vout) at=10m
let ignd_ua = (-supply_current - output_current) * 1e6
let drift_uv = (vout_end - vout_start) * 1e6
print ignd_ua
echo "vout_drift_uv = $&drift_uv"
.endc
.end
