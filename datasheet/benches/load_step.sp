* Load step waveform 0 to 50 mA and back
.include cells/krest_idle.spice
.param esr=0.01

* supply ramp, reference and load, with the timing of benches/load_step.sp
vsupply vin_source 0 pwl(0 0 100u {vdd})
rsupply vin_source vin 0.1
vreference vref_source 0 1.2
rreference vref_source vref 10k
xdut vin vout vref 0 krest_idle
vammeter vout load 0
iload load 0 pwl(0 0 1.2m 0 1.201m 50m 2.4m 50m 2.401m 0)
cload vout esr_node 1u
resr esr_node 0 {esr}

.save v(vout) i(vammeter)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* start-up from 0 V on a 100 us ramp, step at 1.2 ms, release at 2.4 ms
tran 20n 3.4m uic
meas tran before_up find v(vout) at=1.2m
meas tran lowest min v(vout) from=1.2m to=2.4m
meas tran before_down find v(vout) at=2.4m
meas tran highest max v(vout) from=2.4m to=3.4m
meas tran released find v(vout) at=3.4m
let undershoot_mv = (before_up - lowest) * 1000
let overshoot_mv = (highest - before_down) * 1000
let release_left_mv = abs(released - before_up) * 1000
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"
echo "release_left_mv = $&release_left_mv"

* load current as the ammeter reads it, in amperes
let load_current = i(vammeter)
wrdata load_step.dat v(vout) load_current
.endc
.end
