* Output against supply near dropout

* The regulator starts at vdd, takes its load from 1.0 ms, and its supply
* falls from vdd to 2.0 V between 1.5 ms and 9.5 ms. The datasheet runs it
* with vdd set to 3.6 V at every corner. A transient is used because
* operating points of this circuit can land on false states of res_xhigh_po
* at kilovolts. From 3.6 V the ramp falls 0.2 V/ms, slow enough that the
* output capacitor's current stays near 0.2 mA.
.include cells/krest_idle.spice

.param iload=0.05 rload=1e9

* supply, reference and load
vsupply vin_source 0 pwl(0 0 100u {vdd} 1.5m {vdd} 9.5m 2.0)
rsupply vin_source vin 0.1
vreference vref_source 0 1.2
rreference vref_source vref 10k
xdut vin vout vref 0 krest_idle

* The load holds its current down to 0.1 V and falls to zero at 0 V, as an
* electronic load does, so that the output does not swing below ground once
* the regulator has dropped out.
bload vout 0 i={iload} * min(max((time - 1m) / 0.1m, 0), 1) * min(max(v(vout) / 0.1, 0), 1)
* A resistive load instead (iload=0, rload=36) tells the sink's own part in
* the collapse below dropout from the regulator's.
rl vout 0 {rload}
cload vout esr_node 1u
resr esr_node 0 0.1

.save v(vin) v(vout)

.control
set num_threads=1

* keep only the ramp and the 0.1 ms before it
tran 1u 9.5m 1.4m uic
meas tran vout_high find v(vout) at=1.499m
meas tran vout_end find v(vout) at=9.5m

* the figure means nothing unless the output regulates at vdd first
if abs(vout_high - 1.8) > 0.09
  echo "dropout: output not regulated at vdd, no figure"
  quit 1
end

* the output must fall through the threshold before the ramp ends
let threshold = vout_high - 0.02
if vout_end > threshold
  echo "dropout: output still within 20 mV at 2.0 V, no figure"
  quit 1
end

* supply at the first crossing, 20 mV below the output at vdd
meas tran vin_dropout find v(vin) when v(vout)=$&threshold fall=1
let dropout_mv = (vin_dropout - threshold) * 1000
print vout_high threshold dropout_mv

* curve for the datasheet, supply at the regulator's pin
set wr_singlescale
set wr_vecnames
wrdata dropout.dat v(vin) v(vout)
.endc
.end
