* Load burst of 20 full-load pulses
.include cells/krest_idle.spice
.param esr=0.01

* The regulator starts from its no-load operating point with the supply
* up, and the burst starts two periods later. Each pulse rises to 50 mA in
* 1 us, is 50 us wide at half height and falls in 1 us, and a pulse starts
* every 200 us.
* Start from the operating point, not from a supply ramp, because after a
* start-up the guard leaves the output a few millivolts above its DC level
* for milliseconds, which took a 12 ms wait at the slow corner and 300 mOhm
* and four times the run time. The DC level is the lowest that the output
* settles to at no load, so the walk read from it is not smaller than from a
* level left by a start-up.
.param start=400u period=200u pulses=20
.csparam start={start}
.csparam period={period}
.csparam pulses={pulses}

* supply, reference and load
vsupply vin_source 0 {vdd}
rsupply vin_source vin 0.1
vreference vref_source 0 1.2
rreference vref_source vref 10k
xdut vin vout vref 0 krest_idle
iload vout 0 pulse(0 50m {start} 1u 1u 49u {period} {pulses})
cload vout esr_node 1u
resr esr_node 0 {esr}

* guess the divider's labelled inner nets and the pass gate, because res_xhigh_po
* has false operating points of kilovolts that a poor first guess can fall into
.nodeset v(vout)=1.8 v(xdut.xcore.fb)=1.2 v(xdut.gate)={vdd - 0.9} v(xdut.xcore.amp_out)={vdd - 2.0} v(xdut.xcore.xamp.damp)={vdd - 1.2}
+ v(xdut.xcore.xdivider.u1)=1.5 v(xdut.xcore.xdivider.l1)=0.9 v(xdut.xcore.xdivider.l2)=0.6 v(xdut.xcore.xdivider.l3)=0.3

.save v(vout) v(xdut.xcore.fb)

.control
set num_threads=1

* operating point
op
if abs(v(xdut.xcore.fb) - 1.2) > 0.1
  echo "operating point: no valid state found"
  quit 1
end

* two no-load periods, the burst and one more no-load interval. The run
* goes 10 us past the last reading, since a reading at the very end of a
* run can fall outside it by rounding.
* Hold the step to 20 ns, because the guard discharges the output in steps
* whose timing moves with a coarser one. On an earlier circuit, at the slow
* corner and 10 mOhm, the walk read 9.34 mV at 10 ns, 9.27 mV at 20 ns, and
* 9.47 to 9.56 mV at 40, 50, 100 and 200 ns.
let stop = start + pulses * period + 10u
tran 20n $&stop 0 20n

* output and schedule for benches/load_burst.py, which reads the output at
* the start of the burst, where each next pulse starts and one period after
* the last
wrdata load_burst_vout.dat v(vout)
echo "$&start $&period $&pulses" > load_burst_schedule.dat
.endc
.end
