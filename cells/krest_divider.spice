* Output divider

.subckt krest_divider vout fb gnd
* upper leg, 2 units of 1.2 MOhm
xr1 vout u1 gnd sky130_fd_pr__res_xhigh_po w=0.69 l=414
xr2 u1 fb gnd sky130_fd_pr__res_xhigh_po w=0.69 l=414
* lower leg, 4 units
xr3 fb l1 gnd sky130_fd_pr__res_xhigh_po w=0.69 l=414
xr4 l1 l2 gnd sky130_fd_pr__res_xhigh_po w=0.69 l=414
xr5 l2 l3 gnd sky130_fd_pr__res_xhigh_po w=0.69 l=414
xr6 l3 gnd gnd sky130_fd_pr__res_xhigh_po w=0.69 l=414
.ends krest_divider
