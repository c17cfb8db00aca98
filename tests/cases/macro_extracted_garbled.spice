* Extracted macro with a pass device line cut short
.subckt krest_idle vin vout vref gnd
X0 vin gate vout sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 as=0.58 pd=4.29 ps=4.29 w=4 l=0.55 m=2000 mult=2000
X13 vin gate xcore_sense_amp vin sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 as=0.58 pd=4.29 ps=4.29 w=4 l=0.55 m=2 mult=2
X28 gnd xcore_xamp_guard_gate vout gnd sky130_fd_pr__nfet_g5v0d10v5 ad=2.9 as=2.9 pd=20.58 ps=20.58 w=10 l=0.7 m=15 mult=15
X91 vout xcore_xbuffer_sense_hold xcore_xbuffer_sense_hold vout sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 as=0.58
+ pd=4.29 ps=4.29 w=4 l=1.2 m=2 mult=2
X118 xcore_xamp_fold_out vout sky130_fd_pr__cap_mim_m3_1 l=70 w=70
X1493 vout xcore_xamp_sense_hold xcore_xamp_sense_hold vout sky130_fd_pr__pfet_g5v0d10v5 ad=1.16 as=1.16 pd=8.58 ps=8.58 w=4 l=1.2 m=2 mult=2
X36 net_47 vout gnd sky130_fd_pr__res_xhigh_po_0p69 l=200
X591 net_47 xcore_fb gnd sky130_fd_pr__res_xhigh_po_0p69 l=600
X313 net_48 xcore_fb gnd sky130_fd_pr__res_xhigh_po_0p69 l=414
X355 net_48 net_50 gnd sky130_fd_pr__res_xhigh_po_0p69 l=414
X2082 net_46 net_50 gnd sky130_fd_pr__res_xhigh_po_0p69 l=414
X339 net_46 gnd gnd sky130_fd_pr__res_xhigh_po_0p69 l=414
X16 gnd gnd gnd sky130_fd_pr__res_xhigh_po_0p69 l=414
X755 net_157 gnd gnd sky130_fd_pr__res_xhigh_po_0p69 l=25.875
X1115 net_157 xcore_xbias_degen gnd sky130_fd_pr__res_xhigh_po_0p69 l=25.875
Cw2 gate vout 4.4717e-13
Cw140 vin vout 2.4839e-12
.ends krest_idle
