* Error amplifier

.subckt krest_amp vin gnd vref fb vout amp_out sense_amp amp_source amp_sink vcasn
* tail bias diode, receives amp_sink
xtd amp_sink amp_sink vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=1.2 as=1.2 pd=5.2 ps=5.2
* tail, 2.5 x diode for 100 nA
xtail tail amp_sink vin vin sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=3 as=3 pd=11.2 ps=11.2

* input pair, weak inversion, 320 um2 each for 0.65 mV sigma, wells at the tail
xin1 fold_diode fb tail tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 ad=24 as=24 pd=81.2 ps=81.2
xin2 fold_out vref tail tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 ad=24 as=24 pd=81.2 ps=81.2

* sink bias diode, receives amp_source
xsd amp_source amp_source gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.3 as=0.3 pd=2.2 ps=2.2
* sinks, 4 units each for about 170 nA, strong inversion near 0.18 V overdrive
xs1a fold_diode amp_source gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.3 as=0.3 pd=2.2 ps=2.2
xs1b fold_diode amp_source gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.3 as=0.3 pd=2.2 ps=2.2
xs1c fold_diode amp_source gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.3 as=0.3 pd=2.2 ps=2.2
xs1d fold_diode amp_source gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.3 as=0.3 pd=2.2 ps=2.2
xs2a fold_out amp_source gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.3 as=0.3 pd=2.2 ps=2.2
xs2b fold_out amp_source gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.3 as=0.3 pd=2.2 ps=2.2
xs2c fold_out amp_source gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.3 as=0.3 pd=2.2 ps=2.2
xs2d fold_out amp_source gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.3 as=0.3 pd=2.2 ps=2.2

* sense_amp receiver only. It biases nothing, because a sense share in the
* sinks flows through the uncascoded mirror and upsets it at full load.
xsense sense_amp sense_amp gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=25 l=20 ad=15 as=15 pd=51.2 ps=51.2

* cascodes
xc1 mirror vcasn fold_diode gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xc2 amp_out vcasn fold_out gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2

* mirror load, uncascoded, two 20 um sections set the gain
xm1a mirror mirror mirror_mid vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=1.2 as=1.2 pd=5.2 ps=5.2
xm1b mirror_mid mirror vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=1.2 as=1.2 pd=5.2 ps=5.2
xm2a amp_out mirror out_mid vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=1.2 as=1.2 pd=5.2 ps=5.2
xm2b out_mid mirror vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=1.2 as=1.2 pd=5.2 ps=5.2

* compensation, 70 x 70 um MIM near 10 pF, top plate on the folding node
xcc fold_out vout sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* wire loads
cw1 amp_out gnd 15f
cw2 fold_out gnd 10f
cw3 fold_diode gnd 10f
cw4 mirror gnd 10f
.ends krest_amp
