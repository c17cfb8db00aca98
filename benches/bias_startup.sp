Bias start-up from a supply ramp

* supply, 0 to vdd in 100 us through 10 ohm
vsupply supply 0 pwl(0 0 100u {vdd})
rsupply supply vin 10
* ammeter on the block's own supply pin; the pmos load diode draws from vin ahead of it
vmeter vin vin_bias 0
xbias vin_bias 0 vcasn amp_source amp_sink buffer_source krest_bias

* next-stage loads, each behind an ammeter
vmamp amp_source amp_diode 0
xlamp amp_diode amp_diode 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmbuf buffer_source buffer_diode 0
xlbuf buffer_diode buffer_diode 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmsink sink_diode amp_sink 0
xlsink sink_diode sink_diode vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* amplifier cascode at 100 nA
xlcas vin vcasn fold 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
ifold fold 0 100n

* core branch current from a replica of the core resistor at the same voltage
ecore rep 0 xbias.degen 0 1
vcore rep rep_r 0
xrep rep_r 0 0 sky130_fd_pr__res_xhigh_po w=0.69 l=414

.control
set num_threads=1
save i(vcore) i(vmeter) i(vmamp) i(vmbuf) i(vmsink) v(vcasn) v(fold)
echo "ramp of 100 us from 0 V, read at 1 ms"
tran 1u 1m uic
let core = i(vcore)*1e9
let ivin = i(vmeter)*1e9
let amp_src = i(vmamp)*1e9
let buf_src = i(vmbuf)*1e9
let amp_snk = i(vmsink)*1e9
meas tran core_na find core at=1m
meas tran amp_source_na find amp_src at=1m
meas tran amp_sink_na find amp_snk at=1m
meas tran buffer_source_na find buf_src at=1m
meas tran vcasn_v find v(vcasn) at=1m
meas tran vfold_v find v(fold) at=1m
meas tran ivin_na find ivin at=1m
.endc
.end
