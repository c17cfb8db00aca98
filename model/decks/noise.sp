* Output noise at 10 mA
.include @header@
.include @netlist@
.include @root@/cells/krest_idle.spice

* supply, reference and 10 mA load, as the stability bench has them
vsupply vin_source 0 {vdd}
rsupply vin_source vin 0.1
vreference vref_source 0 dc 1.2 ac 1
rreference vref_source vref 10k
xdut vin vout vref 0 krest_idle
iload vout 0 10m
cload vout esr_node 1u
resr esr_node 0 0.1

* current injected across each res_xhigh_po, one at a time, for its transfer to vout
@injections@

* lone copies of each resistor geometry, for its resistance at this corner
@copies@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point by a transient from the full supply, because gmin
* stepping at 10 mA overflows res_xhigh_po and ngspice counts that as an error
optran 0 0 0 1u 2m 0
op
if abs(v(xdut.xcore.fb) - 1.2) > 0.1
  echo "operating point: no valid state found"
  quit 1
end
let op_fb_v = v(xdut.xcore.fb)
let op_gate_v = v(xdut.gate)
let op_supply_ua = -i(vsupply) * 1e6
print op_fb_v op_gate_v op_supply_ua
@resistances@

* device noise; res_xhigh_po adds none here
noise v(vout) vreference dec 20 10 100k
setplot noise1
wrdata noise_density.dat onoise_spectrum

* transfer from each resistor to vout
alter vreference acmag = 0
@transfers@
.endc
.end
