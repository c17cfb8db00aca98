Buffer step at load bias
* 10 mV step into the buffer through 1 kOhm, 10 ns edges, pass as load.
* A log-domain servo sets amp_out at the operating point so that the pass
* carries iload plus the divider's 250 nA; its 1 F capacitor freezes it in
* .ac and .tran, so the servo plays no part in the measured response.
* The gate floor is in benches/buffer_floor.sp.

* supply
vsup vin 0 {vdd}

* servo, frozen after the operating point
bsrv srv 0 v = max(0.2, min({vdd}-0.2, {vdd}-1.3 + 10*ln(max(i(vout_hold),1e-12)/({iload}+250n))))
rsrv srv hold 1meg
csrv hold 0 1

* step source through 1 kOhm, amplifier output node load
vstep drive hold dc 0 ac 1 pwl(0 0 2u 0 2.01u 10m)
rsrc drive amp_out 1k
camp amp_out 0 80f

* buffer under test and its load
ibias vin bias_in 20n
xbuf vin 0 amp_out gate sense_buffer bias_in vout krest_buffer
xpass vin gate vout sense_buffer sense_amp krest_pass
xamp_diode sense_amp sense_amp 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
vout_hold vout 0 1.8

.control
set num_threads=1
save gate
echo "buffer_step: operating point"
op
echo "buffer_step: gate pole"
ac dec 20 1k 1g
meas ac gain_dc find vdb(gate) at=1k
let gain_limit = gain_dc - 3
meas ac f_pole when vdb(gate)=gain_limit fall=1
let gate_pole_mhz = f_pole/1e6
print gate_pole_mhz
echo "buffer_step: step response"
tran 2n 20u 0 10n
meas tran v_before find v(gate) at=1.99u
meas tran v_peak max v(gate) from=2u to=20u
meas tran v_final find v(gate) at=20u
let overshoot_pct = 100*(v_peak-v_final)/(v_final-v_before)
print overshoot_pct
.endc
.end
