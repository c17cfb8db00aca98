* Ground current against load
.include cells/krest_idle.spice

.param iload=0

* supply ramp, reference, load after start-up
vsupply vin_source 0 pwl(0 0 100u {vdd})
rsupply vin_source vin 0.1
vreference vref_source 0 1.2
rreference vref_source vref 10k
xdut vin vout_pin vref 0 krest_idle
iload vout 0 pwl(0 0 1m 0 1.1m {iload})
cload vout esr_node 1u
resr esr_node 0 0.1

* The output current is read at the regulator's pin, ahead of the load and
* its capacitor, so that an output still drifting after start-up does not
* count its capacitor's current as ground current.
voutput vout_pin vout 0

.save i(vsupply) i(voutput) v(vout)

.control
set num_threads=1

* Start-up runs from 0 V on a 100 us ramp with the load applied from 1 ms,
* and the average is taken over the tenth millisecond. At no load the
* start-up overshoot decays only through the divider, and a 3 ms run read
* 2% below the value settled at 20 ms.
tran 1u 10m uic
meas tran supply_current avg i(vsupply) from=9m to=10m
meas tran output_current avg i(voutput) from=9m to=10m
meas tran output_voltage avg v(vout) from=9m to=10m
let ignd_ua = (-supply_current - output_current) * 1e6
let iout_ma = output_current * 1e3
let vout_v = output_voltage
print ignd_ua vout_v iout_ma
.endc
.end
