* Loop stability by Tian's method
.include cells/krest_idle.spice
.param esr=0.01 iload=0

* supply, reference and load
vsupply vin_source 0 {vdd}
rsupply vin_source vin 0.1
vreference vref_source 0 1.2
rreference vref_source vref 10k
xdut vin vout pass_drain buffer_out gate vref 0 krest_idle_core
iload vout 0 {iload}
cload vout esr_node 1u
resr esr_node 0 {esr}

* probes at the pass drain and at the pass gate
vprobe_out vout pass_drain dc 0 ac 0
iprobe_out 0 vout dc 0 ac 0
vprobe_gate gate buffer_out dc 0 ac 0
iprobe_gate 0 gate dc 0 ac 0

* guess the divider's labelled inner nets and the pass gate, because res_xhigh_po
* has false operating points of kilovolts that a poor first guess can fall into
.nodeset v(vout)=1.8 v(xdut.fb)=1.2 v(gate)={vdd - 0.9} v(xdut.amp_out)={vdd - 2.0} v(xdut.xamp.damp)={vdd - 1.2}
+ v(xdut.xdivider.u1)=1.5 v(xdut.xdivider.l1)=0.9 v(xdut.xdivider.l2)=0.6 v(xdut.xdivider.l3)=0.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* operating point. From 10 mA up it is found by a transient from the full
* supply, because gmin stepping there overflows res_xhigh_po and ngspice
* counts that as an error; below, the start-up overshoot would still be
* decaying after 2 ms, so the ordinary op with the guesses above is used.
if @iload[dc] >= 10m
  optran 0 0 0 1u 2m 0
end
op
if abs(v(xdut.fb) - 1.2) > 0.1
  echo "operating point: false state, retrying with source stepping"
  option noopiter gminsteps=0
  op
  option noopiter=0
end
if abs(v(xdut.fb) - 1.2) > 0.1
  echo "operating point: no valid state found"
  quit 1
end

* state that the loop analyses
let op_fb_v = v(xdut.fb)
let op_gate_v = v(gate)
let op_supply_ua = -i(vsupply) * 1e6
print op_fb_v op_gate_v op_supply_ua

* voltage then current injection at vout
alter vprobe_out acmag = 1
ac dec 40 0.001 1g
let forward = v(vout)
let back = v(pass_drain)
let amp_gain_db = db(mag(v(xdut.amp_out) / v(xdut.fb))[0])
print amp_gain_db
set voltage_plot = $curplot
alter vprobe_out acmag = 0
alter iprobe_out acmag = 1
ac dec 40 0.001 1g
let probe_current = i(vprobe_out)
alter iprobe_out acmag = 0
let tv = -{$voltage_plot}.back / {$voltage_plot}.forward
let ti = probe_current / (1 - probe_current)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop_vout.dat loop_re loop_im

* voltage then current injection at the gate
alter vprobe_gate acmag = 1
ac dec 40 0.001 1g
let forward = v(gate)
let back = v(buffer_out)
set voltage_plot = $curplot
alter vprobe_gate acmag = 0
alter iprobe_gate acmag = 1
ac dec 40 0.001 1g
let probe_current = i(vprobe_gate)
let tv = -{$voltage_plot}.back / {$voltage_plot}.forward
let ti = probe_current / (1 - probe_current)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop_gate.dat loop_re loop_im
.endc
.end
