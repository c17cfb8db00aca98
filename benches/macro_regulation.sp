* Regulation of the extracted macro

* The macro as drawn, with the wiring between its leaves extracted, starts
* from 0 V on a 100 us ramp to vdd, is read at no load, takes 50 mA over
* 100 us and is read again. A transient is used because operating points of
* this circuit can land on false states of res_xhigh_po at kilovolts.
vsupply vin_source 0 pwl(0 0 100u {vdd})
rsupply vin_source vin 0.1
vreference vref_source 0 1.2
rreference vref_source vref 10k
xdut vin vout vref 0 krest_idle
iload vout 0 pwl(0 0 1.6m 0 1.7m 50m)
cload vout esr_node 1u
resr esr_node 0 0.1

.save v(vout) i(vsupply)

.control
set num_threads=1
tran 200n 2.4m 0 1u uic
meas tran vout_no_load find v(vout) at=1.5m
meas tran vout_full_load find v(vout) at=2.3m
meas tran supply_full_load_ma avg i(vsupply) from=2.2m to=2.3m
let error_no_load_pct = (vout_no_load - 1.8) / 1.8 * 100
let error_full_load_pct = (vout_full_load - 1.8) / 1.8 * 100
let error_pct = max(abs(error_no_load_pct), abs(error_full_load_pct))
let supply_full_load_ma = -supply_full_load_ma * 1e3
print vout_no_load vout_full_load supply_full_load_ma
print error_no_load_pct error_full_load_pct error_pct
.endc
.end
