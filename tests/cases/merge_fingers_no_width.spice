* merge_fingers test array with a device that has no width
.subckt array vin gate vout
X0 vout gate vin vin sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=5 as=2 ps=6 l=0.5
X1 vout gate vin vin sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=5 as=2 ps=6 l=0.5
.ends array
