* Start-up waveform on a 100 us supply ramp
.include cells/krest_idle.spice
.param rload=1e9 ramp=100u

* supply ramp, reference present from the start
vsupply vin_source 0 pwl(0 0 {ramp} {vdd})
rsupply vin_source vin 0.1
vreference vref_source 0 1.2
rreference vref_source vref 10k
xdut vin vout vref 0 krest_idle
rl vout 0 {rload}
cload vout esr_node 1u
resr esr_node 0 0.1

.save v(vin) v(vout)

* every node starts at 0 V, so the bias must leave its zero-current state
.tran 100n {ramp + 1.4m} uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let peak = vecmax(v(vout))
let final = v(vout)[length(v(vout)) - 1]
let overshoot_pct = (peak - final) / final * 100

* last sample outside 1.8 V plus or minus 5 %
let outside = abs(v(vout) - 1.8) gt 0.09
let settle_us = vecmax(time * outside) * 1e6
print settle_us overshoot_pct final
wrdata startup.dat v(vin) v(vout)
.endc
.end
