* Regulation over line and load
.include cells/krest_idle.spice

* The regulator starts from 0 V and visits every load in rising order. At
* each load the supply ramps from 3.0 V to vdd and to 5.0 V and back, in
* 100 us ramps with 200 us dwells, and vout is read at the end of each
* dwell. A transient is used because operating points of this circuit can
* land on false states of res_xhigh_po at kilovolts. At light load only the
* divider pulls vout down, so a reading after a supply rise can sit a few
* mV high, and that error is counted.
.param ramp=100u dwell=200u
.param level={ramp + dwell}
.param start=1m
.param block={4 * level}

* supply sequence for each load: 3.0 V, vdd, 5.0 V, back to 3.0 V
vsupply vin_source 0 pwl(0 0 100u 3.0
+ {start + 0*block + 1*level} 3.0 {start + 0*block + 1*level + ramp} {vdd}
+ {start + 0*block + 2*level} {vdd} {start + 0*block + 2*level + ramp} 5.0
+ {start + 0*block + 3*level} 5.0 {start + 0*block + 3*level + ramp} 3.0
+ {start + 1*block + 1*level} 3.0 {start + 1*block + 1*level + ramp} {vdd}
+ {start + 1*block + 2*level} {vdd} {start + 1*block + 2*level + ramp} 5.0
+ {start + 1*block + 3*level} 5.0 {start + 1*block + 3*level + ramp} 3.0
+ {start + 2*block + 1*level} 3.0 {start + 2*block + 1*level + ramp} {vdd}
+ {start + 2*block + 2*level} {vdd} {start + 2*block + 2*level + ramp} 5.0
+ {start + 2*block + 3*level} 5.0 {start + 2*block + 3*level + ramp} 3.0
+ {start + 3*block + 1*level} 3.0 {start + 3*block + 1*level + ramp} {vdd}
+ {start + 3*block + 2*level} {vdd} {start + 3*block + 2*level + ramp} 5.0
+ {start + 3*block + 3*level} 5.0 {start + 3*block + 3*level + ramp} 3.0
+ {start + 4*block + 1*level} 3.0 {start + 4*block + 1*level + ramp} {vdd}
+ {start + 4*block + 2*level} {vdd} {start + 4*block + 2*level + ramp} 5.0
+ {start + 4*block + 3*level} 5.0 {start + 4*block + 3*level + ramp} 3.0)
rsupply vin_source vin 0.1
vreference vref_source 0 1.2
rreference vref_source vref 10k
xdut vin vout vref 0 krest_idle
cload vout esr 1u
resr esr 0 0.1

* loads 0, 1 uA, 1 mA, 10 mA and 50 mA, each rising over one ramp
iload vout 0 pwl(0 0
+ {start + 1*block} 0 {start + 1*block + ramp} 1u
+ {start + 2*block} 1u {start + 2*block + ramp} 1m
+ {start + 3*block} 1m {start + 3*block + ramp} 10m
+ {start + 4*block} 10m {start + 4*block + ramp} 50m)

.save v(vout) v(timing_start) v(timing_level) v(timing_block)

* the sequence's timing, carried to the control section so that it is set once
vtiming_start timing_start 0 {start}
vtiming_level timing_level 0 {level}
vtiming_block timing_block 0 {block}

.control
set num_threads=1
* The step is limited to 1 us, not 200 ns, since each reading ends a 200 us dwell.
* The nominal readings moved by under 0.1 mV at the three corners, and a run fell
* from 93 s to 19 s.
tran 200n 7.05m 0 1u uic

* readings at the end of each dwell: 3.0 V, vdd and 5.0 V at each load
let start = v(timing_start)[0]
let level = v(timing_level)[0]
let block = v(timing_block)[0]
let worst = 0
let highest = -100
let lowest = 100
let load_step = 0
while load_step < 5
  let supply_step = 1
  while supply_step < 4
    let moment = start + load_step * block + supply_step * level - 1u
    meas tran reading find v(vout) at=$&moment
    let error = (reading - 1.8) / 1.8 * 100
    let worst = max(worst, abs(error))
    let highest = max(highest, error)
    let lowest = min(lowest, error)
    let supply_step = supply_step + 1
  end
  let load_step = load_step + 1
end
let error_pct = worst
let error_high_pct = highest
let error_low_pct = lowest
print error_pct error_high_pct error_low_pct
.endc
.end
