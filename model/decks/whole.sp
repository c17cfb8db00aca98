* Whole regulator at DC
.include @header@
.include @netlist@
.include @root@/cells/krest_idle.spice

* supply at @vin@ V without its series resistor, so that the blocks and the
* whole circuit see the same vin; vref direct, as its input draws no current
vsupply vin 0 @vin@
vreference vref 0 1.2
xdut vin vout vref 0 krest_idle
iload vout 0 0

* The output capacitor sets no DC level, but the transient operating point
* from 10 mA up needs it to keep the loop stable.
cload vout esr_node 1u
resr esr_node 0 0.1

* guess the divider's labelled inner nets and the pass gate, because res_xhigh_po
* has false operating points of kilovolts that a poor first guess can fall into
.nodeset v(vout)=1.8 v(xdut.xcore.fb)=1.2 v(xdut.gate)={@vin@ - 0.9} v(xdut.xcore.amp_out)={@vin@ - 2.0} v(xdut.xcore.xamp.damp)={@vin@ - 1.2}
+ v(xdut.xcore.xdivider.u1)=1.5 v(xdut.xcore.xdivider.l1)=0.9 v(xdut.xcore.xdivider.l2)=0.6 v(xdut.xcore.xdivider.l3)=0.3

.control
set num_threads=1
@points@
.endc
.end
