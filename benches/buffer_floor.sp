* Buffer gate floor
* The lowest level that the buffer can pull the pass gate to, with amp_out
* at 0.3 V through 1 kOhm and the pass as load, from an operating point.
* Keep this copy out of the step bench, because beside the copy under test
* it held the transient's time step, and a run at the fast corner took 12
* to 15 min instead of 2 s.

* supply
vsup vin 0 {vdd}

* amp_out at its lowest
vfloor floor_drive 0 0.3
rfloor floor_drive floor_amp 1k
ibias_floor vin floor_bias 20n

* buffer under test and its load
xbuf_floor vin 0 floor_amp floor_gate floor_sense floor_bias floor_vout krest_buffer
xpass_floor vin floor_gate floor_vout floor_sense floor_amp_sense krest_pass
xamp_diode_floor floor_amp_sense floor_amp_sense 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
vfloor_hold floor_vout 0 1.8

.control
set num_threads=1
echo "buffer_floor: operating point"
op
let floor_v = v(floor_gate)
print floor_v
.endc
.end
