* Regulation over line and load
.include cells/krest_idle.spice

* supply, reference and load
* From path -2 to -1 the supply ramps from 0 V to vdd at no load. From 0 the
* path visits 3.0 to 5.0 V in 0.2 V levels and runs the load up and down at
* each level, so that every point starts next to the last.
vpath path 0 -2
bsupply vin_source 0 v = (v(path) < 0) ? {vdd} * (v(path) + 2) : pwl(v(path), 0, 3.0, 0.999, 3.0, 1, 3.2, 1.999, 3.2, 2, 3.4, 2.999, 3.4, 3, 3.6, 3.999, 3.6, 4, 3.8, 4.999, 3.8, 5, 4.0, 5.999, 4.0, 6, 4.2, 6.999, 4.2, 7, 4.4, 7.999, 4.4, 8, 4.6, 8.999, 4.6, 9, 4.8, 9.999, 4.8, 10, 5.0, 10.999, 5.0)
rsupply vin_source vin 0.1
vreference vref_source 0 1.2
rreference vref_source vref 10k
xdut vin vout vref 0 krest_idle

* load index 0 to 4 is 0, 1 uA, 1 mA, 10 mA and 50 mA, logarithmic between
* all but the first two
bindex index 0 v = (v(path) < 0) ? 0 : pwl(v(path), 0, 0, 1, 4, 2, 0, 3, 4, 4, 0, 5, 4, 6, 0, 7, 4, 8, 0, 9, 4, 10, 0, 11, 4)
bload vout 0 i = (v(index) < 1) ? 1u * v(index) : pow(10, pwl(v(index), 1, -6, 2, -3, 3, -2, 4, -1.30103))
cload vout esr 1u
resr esr 0 0.1

.control
set num_threads=1

* the sweep starts at 0 V, where the operating point is trivial, and its steps
* are small enough that no point needs gmin stepping, which can land on a
* false state of res_xhigh_po
dc vpath -2 10.999 0.005
let on_path = v(path) ge 0
let error = on_path * (v(vout) - 1.8) / 1.8 * 100
let fb_wrong = vecmax(on_path * abs(v(xdut.xcore.fb) - 1.2))
if fb_wrong > 0.1
  echo "regulation: fb far from 1.2 V, a false state"
  quit 1
end
let error_pct = vecmax(abs(error))
let error_high_pct = vecmax(error - 1000 * (1 - on_path))
let error_low_pct = vecmin(error + 1000 * (1 - on_path))
let points = mean(on_path) * length(on_path)
print error_pct error_high_pct error_low_pct points
.endc
.end
