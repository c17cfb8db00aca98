* Beta-multiplier bias

.subckt krest_bias vin gnd vcasn amp_source amp_sink buffer_source

* core nmos pair, 1:4 in weak inversion
* 4/8 units: 1.5 mV sigma vt in the pair, about 3% of core current
xm1 ngate ngate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2a pgate ngate degen gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2b pgate ngate degen gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2c pgate ngate degen gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2d pgate ngate degen gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1.2 MOhm, same unit as the divider: 58 mV / 1.2 M gives 42 nA
xr1 degen gnd gnd sky130_fd_pr__res_xhigh_po w=0.69 l=414

* core pmos mirror, 1:1
* 1/20 keeps the mirror near strong inversion, vsg 1.2 V
xm3 ngate pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4 pgate pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sourced outputs
* copies of xm3, whose drain also sits near 0.8 V, 1% over the output range
xpa amp_source pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* two units in series give half the current
xpb1 buffer_half pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb2 buffer_source pgate buffer_half vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode bias leg
xpc vcasn pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* replica of the amplifier cascode, 4/2 at 100 nA scaled to 40 nA
xcr vcasn vcasn fold_replica gnd sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=2 ad=0.46 as=0.46 pd=3.78 ps=3.78
* triode stack sets the folding node near 0.45 V, 116 um long in all
xcb1 fold_replica vcasn cb1 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcb2 cb1 vcasn cb2 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcb3 cb2 vcasn cb3 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcb4 cb3 vcasn cb4 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcb5 cb4 vcasn cb5 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcb6 cb5 vcasn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sunk output
* copy of xm1, cascoded by a replica device so that its drain sits near 0.45 V
xns sink_tail ngate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnc amp_sink vcasn sink_tail gnd sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=2 ad=0.46 as=0.46 pd=3.78 ps=3.78

* start-up
* kick is high while the core is off and xss then pulls current from
* pgate into ngate. Once the core runs, xsd holds kick at ground, and
* xss sees a negative vgs, so only the leakage of xsl remains (pA).
* pmos leaker, vgs 0, 24x the width of xsd so that kick rests high when off
xsl kick vin vin vin sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 50 fF lifts kick with a fast supply ramp
xsc vin kick sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* detector, a weak copy of xm1
xsd kick ngate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* injector, short for a strong kick
xss pgate kick ngate gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends krest_bias
