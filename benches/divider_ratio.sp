Divider ratio

* vout from 0 to 1.8 V in 10 us, then held
vdrive vout 0 pwl(0 0 10u 1.8)
xdivider vout fb 0 krest_divider

* Settle tightly, because the row reads a few hundredths of a percent.
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
save v(vout) v(fb)
* A transient from 0 V needs no operating point. res_xhigh_po has false
* operating points of hundreds of volts, which gmin stepping can reach.
echo "ramp of 10 us from 0 V, read at 300 us"
tran 1u 300u uic
meas tran fb_v find v(fb) at=300u
meas tran vout_v find v(vout) at=300u
meas tran fb_before find v(fb) at=250u
let ratio_error_pct = (fb_v / vout_v * 1.5 - 1) * 100
let fb_drift_uv = (fb_v - fb_before) * 1e6
print ratio_error_pct
echo "fb_drift_uv = $&fb_drift_uv"
.endc
.end
