* Output divider

* 2.4 MOhm over 4.8 MOhm gives 1.8 V from 1.2 V and draws 0.25 uA. Each unit
* is its own instance, because copies made with m share one mismatch draw.
.subckt krest_divider vout fb gnd
* upper leg, 2 units of 1.2 MOhm, 0.69 x 414 um at about 2 kOhm/sq
xr1 vout u1 gnd sky130_fd_pr__res_xhigh_po w=0.69 l=414
xr2 u1 fb gnd sky130_fd_pr__res_xhigh_po w=0.69 l=414
* lower leg, 4 units
xr3 fb l1 gnd sky130_fd_pr__res_xhigh_po w=0.69 l=414
xr4 l1 l2 gnd sky130_fd_pr__res_xhigh_po w=0.69 l=414
xr5 l2 l3 gnd sky130_fd_pr__res_xhigh_po w=0.69 l=414
xr6 l3 gnd gnd sky130_fd_pr__res_xhigh_po w=0.69 l=414
* feedforward, 3 pF, zero near 22 kHz; it lifts the light-load margin of the extracted loop
xcff vout fb sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
.ends krest_divider
