* Error amplifier

.subckt krest_amp vin gnd vref fb vout vout_sense amp_out sense_amp amp_source amp_sink vcasn
* tail bias diode, receives amp_sink
xtd amp_sink amp_sink vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=1.2 as=1.2 pd=5.2 ps=5.2
* tail, 2.5 x diode for 100 nA
xtail tail amp_sink vin vin sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=3 as=3 pd=11.2 ps=11.2

* input pair, weak inversion, 320 um2 each for 0.65 mV sigma, wells at the tail
xin1 fold_diode fb tail tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 ad=24 as=24 pd=81.2 ps=81.2
xin2 fold_out vref tail tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 ad=24 as=24 pd=81.2 ps=81.2

* sink bias diode, receives amp_source
xsd amp_source amp_source gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.3 as=0.3 pd=2.2 ps=2.2
* sinks, 4 units each for about 170 nA, strong inversion near 0.18 V overdrive
xs1a fold_diode amp_source gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.3 as=0.3 pd=2.2 ps=2.2
xs1b fold_diode amp_source gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.3 as=0.3 pd=2.2 ps=2.2
xs1c fold_diode amp_source gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.3 as=0.3 pd=2.2 ps=2.2
xs1d fold_diode amp_source gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.3 as=0.3 pd=2.2 ps=2.2
xs2a fold_out amp_source gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.3 as=0.3 pd=2.2 ps=2.2
xs2b fold_out amp_source gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.3 as=0.3 pd=2.2 ps=2.2
xs2c fold_out amp_source gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.3 as=0.3 pd=2.2 ps=2.2
xs2d fold_out amp_source gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.3 as=0.3 pd=2.2 ps=2.2

* cascodes, 9/10 of each folding node's current, 8/4 for matching,
* gates on the filtered bias line (supply edges below)
xc1 mirror edge_cascode_gate fold_diode gnd sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc2 amp_out edge_cascode_gate fold_out gnd sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* replica cascodes, 1/10 of each folding node's current
xr1 replica_diode edge_cascode_gate fold_diode gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr2 replica_out edge_cascode_gate fold_out gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr1 replica_diode replica_diode vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr2 replica_out replica_out vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirror load, uncascoded, two 20 um sections set the gain
xm1a mirror mirror mirror_mid vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=1.2 as=1.2 pd=5.2 ps=5.2
xm1b mirror_mid mirror vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=1.2 as=1.2 pd=5.2 ps=5.2
xm2a amp_out mirror out_mid vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=1.2 as=1.2 pd=5.2 ps=5.2
xm2b out_mid mirror vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=1.2 as=1.2 pd=5.2 ps=5.2

* compensation and soft start, 70 x 70 um MIM near 10 pF, top plate on
* the folding node
xcc fold_out vout sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* damping: Cd from amp_out to a follower whose conductance tracks the load,
* about 0.15 mS per ampere, so that amp_out's impedance above the Cd corner
* falls with the load and the local loop through Cc stays damped
* The follower copies the tail bias line, a quiet node that moves with vin
* as amp_out does, so that line steps leave Cd's voltage alone.
* sense drain holder
* The cascode keeps the sense device's drain at vout, so that it carries
* exactly 1/1000 of the pass current. Its gate sits one Vsg below vout on a
* reference diode fed a quarter of the sense current, at the cascode's
* current density, so both Vsg are equal at every load and nothing is drawn
* at no load. In a short the reference has no headroom, the cascode turns
* fully on and the drain falls to the receiver's level.
* The reference draws its quarter from vout_sense, a port of its own that
* the top ties to the pass drain. On the load side of the stability bench's
* break, this draw of 1/4000 of the pass current closed a positive loop
* through the load's 7 MOhm, and the probe at vout read a loop gain of
* -2200 at DC while the probe at the gate read +17000.
xhold_cascode sense_line sense_hold sense_amp sense_amp sky130_fd_pr__pfet_g5v0d10v5 w=32 l=1.2 nf=8 ad=9.28 as=9.28 pd=36.64 ps=36.64
xhold_reference sense_hold sense_hold vout_sense vout_sense sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1.2 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16
xhold_copy sense_hold sense_line gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* sense receiver, 50 uA at full load
xsense sense_line sense_line gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=46.32 ps=46.32
* follower tail, sense_amp / 23, clamped at one bias unit so that a
* short or start-up cannot make the damping outweigh amp_out's drive;
* from about 10 uA to 2 mA of load the ratio sets the margin.
xdt damp_clamp sense_line gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=6.5 l=7.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
* tail floor, 70 to 140 pA, 1/107 of the edge replica's bias
* Near 2 uA of load sense_amp / 23 alone leaves the damping too weak for
* the crossover, worst with slow devices at 3.0 V and 70 C. The floor lifts
* that margin and adds little to the tail from about 10 uA up, where more
* tail costs margin.
xdamp_floor damp_clamp edge_replica gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdc damp_tail amp_source damp_clamp gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
* pair in weak inversion, so that G_d is the tail over 2 n Ut
xda damp_diode amp_sink damp_tail gnd sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdb damp damp damp_tail gnd sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdpd damp_diode damp_diode vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdpo damp damp_diode vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Cd, 44.7 x 44.7 um MIM near 4 pF, top plate on amp_out; 5 pF held
* the amplifier's pole at 10 mA low enough to cost the 1 kHz rejection
xcd amp_out damp sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7

* restoring drive
* Once damp falls well below the follower's target, push about 1 uA into
* damp and pull 0.92 of it from amp_out, so that Cd recharges in a few
* microseconds without loading amp_out. Keep the pull near 0.92 of the
* push. What is left over crosses Cd into amp_out, where it damps the swing
* of amp_out below its level at the fast corner but holds the gate above its
* level at the slow one. With the amplifier's schematic in the load step,
* a pull of 0.83 gave 89.6 mV of undershoot at slow and 10 mOhm, 0.92 gave
* 63.0 mV, and 0.96 and 1.0 rang 12.0 and 19.0 mV at fast and 300 mOhm
* against 7.3 mV at 0.92. All of it scales with sense_amp, so it is off at
* no load. The comparator has its own pair at sense_amp / 50, because the
* follower's 40 nA nodes start from their no-load levels and wake too late
* for the first swing. It trips once the target side carries 0.8 of the
* tail, some 20 to 40 mV below the target in the step.
* pair, small on damp to keep its load off the node
xrestore_pair_target restore_diode amp_sink restore_source gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrestore_pair_damp vin damp restore_source gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail about sense_amp / 50, threshold 0.8 of it
xrestore_tail restore_source sense_line gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=3.75 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrestore_threshold restore_detect sense_line gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=3.75 ad=0.348 as=0.348 pd=2.98 ps=2.98
* target-side load and its copy, 24 um2 each to hold the ratio
xrestore_diode restore_diode restore_diode vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrestore_copy restore_detect restore_diode vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
* hold-down, one bias unit
* Hold restore_detect down below about 10 mA, since at no load it would
* float up, close the switch and feed the gate back into amp_out.
xrestore_hold restore_detect amp_source gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* switch, off with restore_detect near ground
xrestore_switch restore_common restore_detect gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* push and pull sinks, about sense_amp / 50 and 0.92 of it, 6 um long to match
xrestore_push_sink restore_mirror sense_line restore_common gnd sky130_fd_pr__nfet_g5v0d10v5 w=2.4 l=6 ad=0.696 as=0.696 pd=5.38 ps=5.38
xrestore_pull_sink amp_out sense_line restore_common gnd sky130_fd_pr__nfet_g5v0d10v5 w=2.2 l=6 ad=0.638 as=0.638 pd=4.98 ps=4.98
* push mirror into damp, 1 to 1
* Keep the mirror small: a slow push lets the pull lead, and the pull, being
* sense_amp-scaled, then drags amp_out down and the sense current up.
xrestore_mirror restore_mirror restore_mirror vin vin sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrestore_push damp restore_mirror vin vin sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58

* pull-up boost: fires when the output-side cascode carries less than
* 1/3 of its current in regulation, as when Cc pushes fold_out up
xbc boost_up replica_out vin vin sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbr1 boost_up amp_source br1 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xbr2 br1 amp_source br2 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xbr3 br2 amp_source br3 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xbr4 br3 amp_source gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
* 2 uA source, shared with the current limit
xbl up_limit amp_sink vin vin sky130_fd_pr__pfet_g5v0d10v5 w=24 l=5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xbs amp_out boost_up up_limit vin sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* pull-down boost: the output-side cascode current beyond 1.25 times the
* diode side's, amplified 10 times; during the soft start both are equal
xdc1 copy_diode replica_diode vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn1 copy_diode copy_diode gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn2 boost_down copy_diode gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdc2 boost_down replica_out vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=20 ad=0.46 as=0.46 pd=4.38 ps=4.38
xdd boost_down boost_down down_reference gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrr down_reference down_reference gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
* its return diode keeps amp_out above the folding node, because a cascode
* driven backwards would feed the sensing replica and latch the boost on
xds amp_out boost_down down_return gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdr down_return down_return gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* current limit: above about 200 mA the sense share outweighs one bias
* unit, and the pull-up boost's source lifts amp_out
xlp limit_gate amp_sink vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln1 limit_gate sense_line ln1 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xln2 ln1 sense_line ln2 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xln3 ln2 sense_line ln3 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xln4 ln3 sense_line gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xls amp_out limit_gate up_limit vin sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* supply hold-off: a replica of the tail and of one input device, loaded
* by 2/3 of its current, tells whether the pair has headroom; until it does,
* hold_gate is high and xho lifts amp_out, so that the pass stays off
xhs hold_source amp_sink vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhp hold_sense vref hold_source hold_source sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhn1 hold_sense amp_source hn1 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xhn2 hn1 amp_source hn2 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xhn3 hn2 amp_source gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xhq hold_gate hold_sense gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
xhu1 hold_gate amp_sink hu1 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xhu2 hu1 amp_sink hu2 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xhu3 hu2 amp_sink hu3 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xhu4 hu3 amp_sink vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xho vin hold_gate amp_out gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* overshoot guard
* Read amp_out against vin, not the replica ratio, because the replicas
* spread 23 % at 3 sigma (about 55 mV at vout) and the mirror already
* compares both branches at full gain. amp_out comes within 0.5 V of vin only
* once the diode side outweighs the output side with the pass off, while
* regulation at no load holds it 0.58 V (fast) to 1.3 V (slow) below vin.
* level detector, trips about 0.46 V (fast) to 0.75 V (slow) below vin
* Keep it short-channel, since a long PMOS here needs 0.9 V to carry nanoamperes.
xguard_detect guard_sense amp_out vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.55 ad=1.16 as=1.16 pd=8.58 ps=8.58
* its load, a quarter of copy_diode, 3.8 nA
xguard_sink_a guard_sense copy_diode guard_sink_mid gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xguard_sink_b guard_sink_mid copy_diode gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
* 4.4 uA source, idle until the switch closes
xguard_source guard_limit amp_sink vin vin sky130_fd_pr__pfet_g5v0d10v5 w=30 l=2.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xguard_switch guard_gate guard_sense guard_limit vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror 1 to 300, 1.3 to 2.0 mA from vout
xguard_diode guard_gate guard_gate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.7 ad=0.15 as=0.15 pd=1.58 ps=1.58
xguard vout guard_gate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=150 l=0.7 nf=15 ad=43.5 as=43.5 pd=158.7 ps=158.7

* supply edges
* A 2 V/us supply edge moves vcasn by up to 130 mV, and the output
* cascode then drives fold_out against Cc and pulls amp_out with it.
* The cascode gates therefore see vcasn through a low-pass near 8 us.
* pseudo-resistor near 2.5 MOhm, gate on gnd, own well on vcasn
xedge_filter edge_cascode_gate gnd vcasn vcasn sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
* 3 pF of gate, inverted at the 1.35 V bias line, three strips
xedge_filter_cap_a gnd edge_cascode_gate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=17.5 l=19.5 ad=5.08 as=5.08 pd=35.58 ps=35.58
xedge_filter_cap_b gnd edge_cascode_gate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=17.5 l=19.5 ad=5.08 as=5.08 pd=35.58 ps=35.58
xedge_filter_cap_c gnd edge_cascode_gate gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=17.5 l=19.5 ad=5.08 as=5.08 pd=35.58 ps=35.58

* edge detector
* 0.25 pF from vin into a node held between two diodes at 2.5 nA, so that
* a rising edge adds to the lower diode's current and a falling edge to the
* upper one's. The clamp keeps the node above ground.
* 85 um2 gate near 0.25 pF, inverted at every supply
xedge_cap vin edge_detect vin vin sky130_fd_pr__pfet_g5v0d10v5 w=5 l=17 ad=1.45 as=1.45 pd=10.58 ps=10.58
* clamp bias: replica of the detector stack at 10 nA, 4 x its width
xedge_bias_a edge_bias_mid amp_sink vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xedge_bias_b edge_clamp_bias amp_sink edge_bias_mid vin sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xedge_replica_top edge_clamp_bias edge_clamp_bias edge_replica gnd sky130_fd_pr__nfet_g5v0d10v5 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xedge_replica edge_replica edge_replica gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
* detector stack, 2.5 nA at rest
xedge_fall_diode edge_fall_diode edge_fall_diode vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xedge_clamp edge_fall_diode edge_clamp_bias edge_detect gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xedge_detect edge_detect edge_detect gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* rising edge: copy less one bias unit, 1:1 into amp_out
* The cancel outweighs the 2.5 nA copy, so at rest the mirror is off,
* and it sets the threshold near 0.15 V/us, above the start-up ramp.
xedge_rise_copy edge_rise_mirror edge_detect gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xedge_rise_cancel edge_rise_mirror amp_sink vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xedge_rise_diode edge_rise_mirror edge_rise_mirror vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xedge_rise_out amp_out edge_rise_mirror vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* falling edge: copy less one bias unit, 1:4 out of amp_out
* The gain is a quarter, because a falling amp_out that outruns the supply
* takes the gate below its level and turns the pass fully on.
xedge_fall_copy edge_fall_mirror edge_fall_diode vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xedge_fall_cancel edge_fall_mirror amp_source gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xedge_fall_sink edge_fall_mirror edge_fall_mirror gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xedge_fall_out amp_out edge_fall_mirror gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends krest_amp
