* Dropout at full load
.include cells/krest_idle.spice

* supply, reference and load
* step -1 to 0 ramps the supply and the load from zero to 3.6 V and 50 mA,
* 0 to 1 moves the supply from 3.6 V to vdd
vstep step 0 -1
bsupply vin_source 0 v = (v(step) < 0) ? 3.6 * (v(step) + 1) : 3.6 + ({vdd} - 3.6) * v(step)
rsupply vin_source vin 0.1
vreference vref_source 0 1.2
rreference vref_source vref 10k
xdut vin vout vref 0 krest_idle
bload vout 0 i = (v(step) < 0) ? 50m * (v(step) + 1) : 50m
cload vout esr_node 1u
resr esr_node 0 0.1

.control
set num_threads=1

* the sweep starts at 0 V, where the operating point is trivial, and each
* point starts from the last
dc vstep -1 1 0.01
let last = length(v(vout)) - 1
let droop_mv = (v(vout)[100] - v(vout)[last]) * 1000
let gate_v = v(xdut.gate)[last]
print droop_mv gate_v
.endc
.end
