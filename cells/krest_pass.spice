* Pass device and sense devices

* Every finger is 4 um wide at L = 0.55 um, in the middle of the kit's 3 to
* 7 um and 0.5 to 0.6 um bins, so that pass and sense sit in one bin and their
* ratio takes no error from the binning. At L = 0.5 um this narrow bin leaked
* 368 nA at the fast corner with the gate at the buffer's highest level, more
* than the divider draws, and held the output high at no load. Junction areas
* are per finger as drawn.
* The copies of an m share one mismatch draw here, while the extracted array
* has one draw for each finger.

.subckt krest_pass vin gate vout sense_buffer sense_amp
* pass, 2000 fingers, 8 mm, 50 mA at ss 0 C 3.0 V with its gate near 1.65 V
xp vout gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.55 m=2000 ad=0.58 as=0.58 pd=4.29 ps=4.29
* sense for the buffer, 2 fingers, 1/1000 of the pass
xsb sense_buffer gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.55 m=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
* sense for the amplifier, 2 fingers, 1/1000 of the pass
xsa sense_amp gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.55 m=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
* off dummies beyond the sense drains, gate on vin
xdb sense_buffer vin vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.55 m=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xda sense_amp vin vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.55 m=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
.ends krest_pass
