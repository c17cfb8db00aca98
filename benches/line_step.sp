* Line step 3.0 V to 5.0 V and back
.include cells/krest_idle.spice
.param iload=0 esr=0.01

* supply from 0 V to 3.0 V, up to 5.0 V at 1.2 ms and back at 2.4 ms,
* 1 us edges, whatever the corner's vdd
vsupply vin_source 0 pwl(0 0 100u 3.0 1.2m 3.0 1.201m 5.0 2.4m 5.0 2.401m 3.0)
rsupply vin_source vin 0.1
vreference vref_source 0 1.2
rreference vref_source vref 10k
xdut vin vout vref 0 krest_idle
* load applied once the output has started, so that it cannot pull vout below ground
iload vout 0 pwl(0 0 0.6m 0 0.7m {iload})
cload vout esr_node 1u
resr esr_node 0 {esr}

.save v(vout)

.control
set num_threads=1

* start-up, then both edges
tran 20n 2.9m uic

* peak above and dip below the level before each edge
meas tran before_rise find v(vout) at=1.2m
meas tran rise_peak max v(vout) from=1.2m to=2.4m
meas tran rise_low min v(vout) from=1.2m to=2.4m
meas tran before_fall find v(vout) at=2.4m
meas tran fall_peak max v(vout) from=2.4m to=2.9m
meas tran fall_low min v(vout) from=2.4m to=2.9m
let line_rise_mv = (rise_peak - before_rise) * 1000
if (fall_peak - before_fall) * 1000 > line_rise_mv
  let line_rise_mv = (fall_peak - before_fall) * 1000
end
let line_dip_mv = (before_fall - fall_low) * 1000
if (before_rise - rise_low) * 1000 > line_dip_mv
  let line_dip_mv = (before_rise - rise_low) * 1000
end

* what is left 1 ms after the rising edge
meas tran after_rise find v(vout) at=2.2m
let line_left_mv = abs(after_rise - before_rise) * 1000

print before_rise rise_peak rise_low after_rise before_fall fall_peak fall_low
echo "line_rise_mv = $&line_rise_mv"
echo "line_left_mv = $&line_left_mv"
echo "line_dip_mv = $&line_dip_mv"
.endc
.end
