* Output noise at 10 mA
.include cells/krest_idle.spice

* supply, reference and 10 mA load
vsupply vin_source 0 {vdd}
rsupply vin_source vin 0.1
vreference vref_source 0 dc 1.2 ac 1
rreference vref_source vref 10k
xdut vin vout vref 0 krest_idle
iload vout 0 10m
cload vout esr_node 1u
resr esr_node 0 0.1

* guess the divider and the pass gate, because res_xhigh_po has false
* operating points of kilovolts that a poor first guess can fall into
.nodeset v(vout)=1.8 v(xdut.xcore.fb)=1.2 v(xdut.gate)={vdd - 0.9} v(xdut.xcore.amp_out)={vdd - 2.0} v(xdut.xcore.xamp.damp)={vdd - 1.2}
+ v(xdut.xcore.xdivider.xr1.t1)=1.8 v(xdut.xcore.xdivider.xr1.t2)=1.5
+ v(xdut.xcore.xdivider.xr2.t1)=1.5 v(xdut.xcore.xdivider.xr2.t2)=1.2
+ v(xdut.xcore.xdivider.xr3.t1)=1.2 v(xdut.xcore.xdivider.xr3.t2)=0.9
+ v(xdut.xcore.xdivider.xr4.t1)=0.9 v(xdut.xcore.xdivider.xr4.t2)=0.6
+ v(xdut.xcore.xdivider.xr5.t1)=0.6 v(xdut.xcore.xdivider.xr5.t2)=0.3
+ v(xdut.xcore.xdivider.xr6.t1)=0.3 v(xdut.xcore.xdivider.xr6.t2)=0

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

* the reference resistor is a bench part, so its noise is left in and stated
noise v(vout) vreference dec 20 10 100k
print onoise_total
let vn_uvrms = onoise_total * 1e6
print vn_uvrms
echo "note: res_xhigh_po makes no thermal noise in .noise, so vn_uvrms leaves out the divider's and the bias resistor's noise"

setplot noise1
wrdata noise_density.dat onoise_spectrum
.endc
.end
