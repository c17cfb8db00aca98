* Load step 0 to 50 mA and back
.include cells/krest_idle.spice
.param esr=0.01

* supply ramp, reference and load
* The load dwells 1.2 ms at 50 mA, so that the release starts from the
* settled level and the settling after the step is read up to 1 ms.
vsupply vin_source 0 pwl(0 0 100u {vdd})
rsupply vin_source vin 0.1
vreference vref_source 0 1.2
rreference vref_source vref 10k
xdut vin vout vref 0 krest_idle
iload vout 0 pwl(0 0 1.2m 0 1.201m 50m 2.4m 50m 2.401m 0)
cload vout esr_node 1u
resr esr_node 0 {esr}

.save v(vout)

.control
set num_threads=1

* start-up from 0 V on a 100 us ramp, step at 1.2 ms, release at 2.4 ms
tran 20n 3.4m uic

* undershoot and ringing after the step, from the level at its start
meas tran before_up find v(vout) at=1.2m
meas tran lowest min v(vout) from=1.2m to=2.4m
meas tran ring_peak max v(vout) from=1.2m to=1.3m
let undershoot_mv = (before_up - lowest) * 1000
let load_step_ring_mv = (ring_peak - before_up) * 1000

* settling: the last time outside 18 mV of the level 1 ms after the step
meas tran settled find v(vout) at=2.2m
let stepped = (time ge 1.2m) * (time le 2.2m)
let outside = (abs(v(vout) - settled) gt 0.018) * stepped
let load_step_settle_us = (vecmax(time * outside) - 1.2m) * 1e6
if load_step_settle_us < 0
  let load_step_settle_us = 0
end

* overshoot after the release, and the distance left from the no-load level 1 ms later
meas tran before_down find v(vout) at=2.4m
meas tran highest max v(vout) from=2.4m to=3.4m
meas tran released find v(vout) at=3.4m
let overshoot_mv = (highest - before_down) * 1000
let release_left_mv = abs(released - before_up) * 1000

print before_up settled before_down released
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"
echo "load_step_ring_mv = $&load_step_ring_mv"
echo "load_step_settle_us = $&load_step_settle_us"
echo "release_left_mv = $&release_left_mv"
.endc
.end
