* Dropout at full load

* The regulator starts at 3.6 V, takes 50 mA from 1.0 ms, and its supply
* falls to vdd from 1.5 ms. A transient is used because operating points
* of this circuit can land on false states of res_xhigh_po at kilovolts.
.include cells/krest_idle.spice

* supply, reference and load
vsupply vin_source 0 pwl(0 0 100u 3.6 1.5m 3.6 1.6m {vdd})
rsupply vin_source vin 0.1
vreference vref_source 0 1.2
rreference vref_source vref 10k
xdut vin vout vref 0 krest_idle
iload vout 0 pwl(0 0 1m 0 1.1m 50m)
cload vout esr_node 1u
resr esr_node 0 0.1

.save v(vout) v(xdut.gate)

.control
set num_threads=1
tran 200n 2m uic
meas tran vout_high find v(vout) at=1.499m
meas tran vout_low find v(vout) at=1.999m
meas tran gate_v find v(xdut.gate) at=1.999m

* the droop means nothing unless the output regulates at 3.6 V first
if abs(vout_high - 1.8) > 0.09
  echo "dropout: output not regulated at 3.6 V, no figure"
  quit 1
end
let droop_mv = (vout_high - vout_low) * 1000
print droop_mv
.endc
.end
