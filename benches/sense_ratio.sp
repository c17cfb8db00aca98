Sense ratio of the drawn pass device
* Pass current over 1000 times each sense current, with vout held at 1.8 V,
* the pass carrying {iload} and each sense drain at its level in the regulator.
* An ideal amplifier sets the gate so that the pass takes exactly the load.

* sense drain levels in the regulator at tt, 10 mOhm, read at the operating
* point of benches/stability.sp with the pass drawn at L = 0.5 um: 0.756 V and
* 0.706 V at 1 mA, 1.022 V and 0.921 V at 50 mA (sense_amp, sense_buffer)
.param amp_level = {iload > 10m ? 1.022 : 0.756}
.param buffer_level = {iload > 10m ? 0.921 : 0.706}

* supply and pass device
vsupply vin 0 {vdd}
xpass vin gate drain sense_buffer sense_amp krest_pass
vpass drain vout 0

* load and output loop: the gate moves until vout sits at 1.8 V, so that the
* pass carries all of iload
iload vout 0 {iload}
bloop gate 0 v = max(0, min({vdd}, {vdd} - 1.2 + 1e4 * (v(vout) - 1.8)))

* sense drains held at their levels
vsense_buffer sense_buffer 0 {buffer_level}
vsense_amp sense_amp 0 {amp_level}

.nodeset v(vout)=1.8 v(gate)={vdd - 1.1}

.control
set num_threads=1
echo "sense_ratio: operating point"
op
let vout_v = v(vout)
let gate_v = v(gate)
let pass_ma = i(vpass) * 1e3
let amp_drain_v = v(sense_amp)
let buffer_drain_v = v(sense_buffer)
let ratio_buffer = i(vpass) / (1000 * i(vsense_buffer))
let ratio_amp = i(vpass) / (1000 * i(vsense_amp))
print vout_v gate_v pass_ma amp_drain_v buffer_drain_v
print ratio_buffer ratio_amp
.endc
.end
