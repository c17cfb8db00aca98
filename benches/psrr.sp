* Supply rejection at 10 mA
.include cells/krest_idle.spice

* supply with ac, reference and 10 mA load
vsupply vin_source 0 dc {vdd} ac 1
rsupply vin_source vin 0.1
vreference vref_source 0 1.2
rreference vref_source vref 10k
xdut vin vout vref 0 krest_idle
iload vout 0 10m
cload vout esr_node 1u
resr esr_node 0 0.1

* guess the divider's labelled inner nets and the pass gate, because res_xhigh_po
* has false operating points of kilovolts that a poor first guess can fall into
.nodeset v(vout)=1.8 v(xdut.xcore.fb)=1.2 v(xdut.gate)={vdd - 0.9} v(xdut.xcore.amp_out)={vdd - 2.0} v(xdut.xcore.xamp.damp)={vdd - 1.2}
+ v(xdut.xcore.xdivider.u1)=1.5 v(xdut.xcore.xdivider.l1)=0.9 v(xdut.xcore.xdivider.l2)=0.6 v(xdut.xcore.xdivider.l3)=0.3

.control
set num_threads=1

* operating point by a transient from the full supply, because gmin
* stepping at 10 mA overflows res_xhigh_po and ngspice counts that as an error
optran 0 0 0 1u 2m 0
op
if abs(v(xdut.xcore.fb) - 1.2) > 0.1
  echo "operating point: no valid state found"
  quit 1
end

* state that the analysis uses
let op_fb_v = v(xdut.xcore.fb)
let op_gate_v = v(xdut.gate)
let op_supply_ua = -i(vsupply) * 1e6
print op_fb_v op_gate_v op_supply_ua
ac lin 1 1k 1k
let psrr_1khz_db = -db(v(vout) / v(vin_source))
print psrr_1khz_db
.endc
.end
