* Recovery from an output short
.include cells/krest_idle.spice
.param rload=1e9

* supply ramp, reference and load
vsupply vin_source 0 pwl(0 0 100u {vdd})
rsupply vin_source vin 0.1
vreference vref_source 0 1.2
rreference vref_source vref 10k
xdut vin vout vref 0 krest_idle
rl vout 0 {rload}
cload vout esr_node 1u
resr esr_node 0 0.1

* short to 0 V through 1 Ohm from 1.0 ms to 1.2 ms
vshort_drive short_drive 0 pwl(0 0 1m 0 1.0001m 1 1.2m 1 1.2001m 0)
sshort vout short_node short_drive 0 short_switch
vshort short_node 0 0
.model short_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

.save v(vout) i(vshort)

.control
set num_threads=1

* start-up from 0 V, short, release
tran 100n 2.4m uic
meas tran short_current_a avg i(vshort) from=1.1m to=1.2m
meas tran vout_shorted find v(vout) at=1.199m
meas tran vout_released max v(vout) from=1.2m to=2.4m

* last sample outside 1.8 V plus or minus 5 % after the release
let released = time gt 1.2m
let outside = (abs(v(vout) - 1.8) gt 0.09) * released
let recover_us = (vecmax(time * outside) - 1.2m) * 1e6
if recover_us < 0
  let recover_us = 0
end
print recover_us
.endc
.end
