* merge_fingers test array, extracted by Magic
.subckt array vin gate vout sense
X0 vout gate vin vin sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=5 as=2 ps=6 w=4 l=0.5
X1 vin gate vout vin sky130_fd_pr__pfet_g5v0d10v5 ad=0.5 pd=4 as=1 ps=5
+ w=4 l=0.5
X2 vout gate vin vin sky130_fd_pr__pfet_g5v0d10v5 ad=2.5 pd=9 as=3 ps=7 w=4 l=0.5
X3 sense gate vin vin sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=5 as=2 ps=6 w=4 l=0.5
X4 vout gate vin vin sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=5 as=2 ps=6 w=8 l=0.5
X5 vin vin vin vin sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=5 as=1 ps=5 w=4 l=0.5
X6 vin vin vin vin sky130_fd_pr__pfet_g5v0d10v5 ad=3 pd=7 as=0.003k ps=7000m w=4 l=0.5
X7 vout vin sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Cw0 gate vout 1.5e-14
Cw1 gate vin 2.0e-15
.ends array
