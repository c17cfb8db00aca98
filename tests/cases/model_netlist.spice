* Small hierarchy for the resistor search of the noise model
.subckt leaf_divider top middle gnd
xr1 top inner gnd sky130_fd_pr__res_xhigh_po w=0.69 l=414
xr2 inner middle gnd sky130_fd_pr__res_xhigh_po
+ w=0.69 l=414
xc1 top middle sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends leaf_divider
.subckt leaf_bias vin gnd
X7 net_a degen gnd sky130_fd_pr__res_xhigh_po_0p69 l=25.875
xm1 degen degen gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8
.ends leaf_bias
.subckt krest_idle vin vout vref gnd
xdivider vout fb gnd leaf_divider
xbias vin gnd leaf_bias
.ends krest_idle
