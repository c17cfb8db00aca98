* Load burst of 20 full-load pulses
.include cells/krest_idle.spice
.param esr=0.01

* The regulator starts from 0 V at no load and settles until the burst
* starts. Each pulse rises to 50 mA in 1 us, is 50 us wide at half height
* and falls in 1 us, and a pulse starts every 200 us.
* Start the burst at 12 ms, because the no-load output still falls by 0.1
* to 0.2 mV/ms until 9 ms at the slow corner and 300 mOhm.
.param start=12m period=200u pulses=20
.csparam start={start}
.csparam period={period}
.csparam pulses={pulses}

* supply ramp, reference and load
vsupply vin_source 0 pwl(0 0 100u {vdd})
rsupply vin_source vin 0.1
vreference vref_source 0 1.2
rreference vref_source vref 10k
xdut vin vout vref 0 krest_idle
iload vout 0 pulse(0 50m {start} 1u 1u 49u {period} {pulses})
cload vout esr_node 1u
resr esr_node 0 {esr}

.save v(vout)

.control
set num_threads=1

* start-up from 0 V on a 100 us ramp, then the burst and one more no-load
* interval. The run goes 10 us past the last reading, since a reading at the
* very end of a run can fall outside it by rounding.
* Hold the step to 20 ns, because the guard discharges the output in steps
* whose timing moves with a coarser one. At the slow corner and 10 mOhm the
* walk read 9.34 mV at 10 ns, 9.27 mV at 20 ns, and 9.47 to 9.56 mV at 40,
* 50, 100 and 200 ns.
let stop = start + pulses * period + 10u
tran 20n $&stop 0 20n uic

* output and schedule for benches/load_burst.py, which reads the output at
* the start of the burst, where each next pulse starts and one period after
* the last
wrdata load_burst_vout.dat v(vout)
echo "$&start $&period $&pulses" > load_burst_schedule.dat
.endc
.end
