* Line step 3.0 V to 5.0 V and back
.include cells/krest_idle.spice
.param iload=0.01 esr=0.01
.param low=3.0 high=5.0

* supply steps with 1 us edges from a settled start at 3.0 V, whatever the corner's vdd
vsupply vin_source 0 pwl(0 {low} 100u {low} 101u {high} 600u {high} 601u {low})
rsupply vin_source vin 0.1
vreference vref_source 0 1.2
rreference vref_source vref 10k
xdut vin vout vref 0 krest_idle
iload vout 0 {iload}
cload vout esr_node 1u
resr esr_node 0 {esr}

* guess the divider's labelled inner nets and the pass gate, because res_xhigh_po
* has false operating points of kilovolts that a poor first guess can fall into
.nodeset v(vout)=1.8 v(xdut.xcore.fb)=1.2 v(xdut.gate)={low - 0.9} v(xdut.xcore.amp_out)={low - 2.0} v(xdut.xcore.xamp.damp)={low - 1.2}
+ v(xdut.xcore.xdivider.u1)=1.5 v(xdut.xcore.xdivider.l1)=0.9 v(xdut.xcore.xdivider.l2)=0.6 v(xdut.xcore.xdivider.l3)=0.3

.save v(vin) v(vout)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The transient starts from the operating point at 3.0 V, so the output is
* settled before the first step. From 10 mA up that point is found by a
* transient from the full supply, because gmin stepping there overflows
* res_xhigh_po; below, the guesses above are used.
if @iload[dc] >= 10m
  optran 0 0 0 1u 2m 0
end
tran 20n 1.1m
let start_v = v(vout)[0]
print start_v
if abs(start_v - 1.8) > 0.15
  echo "operating point: no valid state found"
  quit 1
end

* peak after the rise, dip after the fall
meas tran before_rise find v(vout) at=99u
meas tran highest max v(vout) from=100u to=600u
meas tran before_fall find v(vout) at=599u
meas tran lowest min v(vout) from=600u to=1.1m
let line_overshoot_mv = (highest - before_rise) * 1000
let line_undershoot_mv = (before_fall - lowest) * 1000
print line_overshoot_mv line_undershoot_mv
wrdata line_step.dat v(vin) v(vout)
.endc
.end
