Sense ratio of the drawn pass device
* Pass current over 1000 times each sense current, with vout held at 1.8 V,
* the pass carrying {iload} and each sense drain at its level in the regulator.
* An ideal amplifier sets the gate so that the pass takes exactly the load.

* sense drain levels in the regulator, vout plus the holder's offset, read
* at each corner from the whole circuit at 1 mA and 50 mA (10 mOhm), with the
* amplifier and the buffer as schematics and the other leaves extracted
* corner              1 mA amp, buffer      50 mA amp, buffer
* tt, 3.6 V           -0.7, -1.3 mV         +7.4, +7.1 mV
* slow, 3.0 V         +0.7, +0.2 mV         +9.7, +9.9 mV
* fast, 5.0 V         -2.6, -3.3 mV         +4.7, +3.7 mV
.param heavy = {iload > 10m ? 1 : 0}
.param amp_offset = {vdd < 3.3 ? (heavy ? 9.7m : 0.7m) : vdd < 4.3 ? (heavy ? 7.4m : -0.7m) : (heavy ? 4.7m : -2.6m)}
.param buffer_offset = {vdd < 3.3 ? (heavy ? 9.9m : 0.2m) : vdd < 4.3 ? (heavy ? 7.1m : -1.3m) : (heavy ? 3.7m : -3.3m)}
.param amp_level = {1.8 + amp_offset}
.param buffer_level = {1.8 + buffer_offset}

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
