* Loop stability of the extracted macro by Tian's method
.include @header@
.include @netlist@

* supply, reference and load
vsupply vin_source 0 {vdd}
rsupply vin_source vin 0.1
vreference vref_source 0 1.2
rreference vref_source vref 10k
xdut vin vout pass_drain vref 0 krest_idle_open
iload vout 0 {iload}
cload vout esr_node 1u
resr esr_node 0 {esr}

* probe between the pass drain and vout
vprobe_out vout pass_drain dc 0 ac 0
iprobe_out 0 vout dc 0 ac 0

* guess fb, the pass gate, the amplifier's nodes and the divider's inner
* nets, because res_xhigh_po has false operating points of kilovolts that a
* poor first guess can fall into
.nodeset v(vout)=1.8 v(xdut.xcore_fb)=1.2 v(xdut.gate)={vdd - 0.9} v(xdut.xcore_amp_out)={vdd - 2.0} v(xdut.xcore_xamp_damp)={vdd - 1.2}
@divider@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* operating point, by a transient from the full supply from 10 mA up, as in
* the stability bench of the leaves
if @iload[dc] >= 10m
  optran 0 0 0 1u 2m 0
end
op
if abs(v(xdut.xcore_fb) - 1.2) > 0.1
  echo "operating point: false state, retrying with source stepping"
  option noopiter gminsteps=0
  op
  option noopiter=0
end
if abs(v(xdut.xcore_fb) - 1.2) > 0.1
  echo "operating point: no valid state found"
  quit 1
end

* state that the loop analysis sees
let op_fb_v = v(xdut.xcore_fb)
let op_gate_v = v(xdut.gate)
let op_supply_ua = -i(vsupply) * 1e6
let op_pass_ua = -i(vprobe_out) * 1e6
print op_fb_v op_gate_v op_supply_ua op_pass_ua

* voltage then current injection at vout, 50 points a decade
alter vprobe_out acmag = 1
ac dec 50 0.001 1g
let forward = v(vout)
let back = v(pass_drain)
set voltage_plot = $curplot
alter vprobe_out acmag = 0
alter iprobe_out acmag = 1
ac dec 50 0.001 1g
let probe_current = i(vprobe_out)
let tv = -{$voltage_plot}.back / {$voltage_plot}.forward
let ti = probe_current / (1 - probe_current)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop_vout.dat loop_re loop_im
.endc
.end
