* Divider ratio and current
.include @header@
.include @netlist@

* output held at 1.8 V, fb unloaded as the amplifier's gate leaves it
voutput vout 0 1.8
xdivider vout fb 0 krest_divider

.control
set num_threads=1
op
let divider_ratio = v(fb) / v(vout)
let divider_current_ua = -i(voutput) * 1e6
print divider_ratio divider_current_ua
.endc
.end
