* merge_fingers test array with a garbled device
.subckt array vin gate vout
X0 vout gate vin vin sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=5 as=2 ps=6 w=four l=0.5
.ends array
