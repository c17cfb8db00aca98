* Pass device and sense devices

.subckt krest_pass vin gate vout sense_buffer sense_amp
* pass, 8 x 1000/0.5, 50 mA at ss 0 C 3.0 V with its gate near 1.65 V
xp1 vout gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=290 as=290 pd=1058 ps=1058
xp2 vout gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=290 as=290 pd=1058 ps=1058
xp3 vout gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=290 as=290 pd=1058 ps=1058
xp4 vout gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=290 as=290 pd=1058 ps=1058
xp5 vout gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=290 as=290 pd=1058 ps=1058
xp6 vout gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=290 as=290 pd=1058 ps=1058
xp7 vout gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=290 as=290 pd=1058 ps=1058
xp8 vout gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=290 as=290 pd=1058 ps=1058
* sense for the buffer, 1/1000 of the pass
xsb sense_buffer gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* sense for the amplifier, 1/1000 of the pass
xsa sense_amp gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends krest_pass
