* Current limit
.include cells/krest_idle.spice

* supply ramp, reference and load
* The supply ramps to 5.0 V at every corner, where the pass has the most
* drive and the short current is highest. At 3.0 V and the slow corner the
* pass runs out of gate drive near 105 mA, before the limit acts.
* The load ramps at 0.2 mA/us from 1.2 ms, slow against the loop, and is
* scaled down once vout falls below 0.5 V so that it cannot drive vout
* negative after the limit has tripped.
vsupply vin_source 0 pwl(0 0 100u 5.0)
rsupply vin_source vin 0.1
vreference vref_source 0 1.2
rreference vref_source vref 10k
xdut vin vout vref 0 krest_idle
bload vout 0 i = (time > 1.2m ? min(0.5, (time - 1.2m) * 200) : 0) * min(1, max(v(vout), 0) / 0.5)
cload vout esr_node 1u
resr esr_node 0 0.1

.save v(vout) i(vsupply)

.control
set num_threads=1
tran 100n 3.8m 0 1u uic

* trip: the load at which vout has fallen 5 % below 1.8 V
meas tran trip_time when v(vout)=1.71 fall=1 from=1.2m
let limit_trip_ma = (trip_time - 1.2m) * 200 * 1e3

* supply current with the output collapsed, averaged over 1 ms, and its peak
* The limit can relax in bursts once the output has collapsed, so the
* average, which heats the metal, is the figure, and the peak is printed.
meas tran supply_average avg i(vsupply) from=2.7m to=3.7m
meas tran supply_lowest min i(vsupply) from=1.2m to=3.8m
meas tran vout_end find v(vout) at=3.7m
let limit_collapsed_ma = -supply_average * 1e3
let supply_peak_ma = -supply_lowest * 1e3
print limit_trip_ma limit_collapsed_ma supply_peak_ma vout_end
.endc
.end
