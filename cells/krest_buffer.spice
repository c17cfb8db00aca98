* Dynamically biased pass-gate buffer

* PMOS follower from amp_out to gate with NMOS shunt feedback: the follower's
* drain current develops a voltage on the diode xxd that drives the pull-down
* xxn (ratio 5), which attenuates the output resistance of the follower.
* Pull-up into gate = 14 x (5 nA static + sense_buffer / 20).
* Fingers are 4 um wide and no width or length sits on a bin edge of the kit,
* because some g5v0d10v5 bins there fail BSIM4 parameter checks.

.subckt krest_buffer vin gnd amp_out gate sense_buffer buffer_source vout

* static bias receiver, 20 nA
xnb buffer_source buffer_source gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=16 l=3 nf=4 ad=4.64 as=4.64 pd=18.32 ps=18.32
* static pull-up reference, 5 nA
xnr pbias buffer_source gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* follower drain sink, 2.5 nA, keeps the follower on at no load
xns x buffer_source gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sense drain holder, as the amplifier's: the cascode keeps the drain at
* vout, its gate one Vsg below vout on a reference fed a quarter of the
* sense current at the same density
xhold_cascode sense_line sense_hold sense_buffer sense_buffer sky130_fd_pr__pfet_g5v0d10v5 w=32 l=1.2 nf=8 ad=9.28 as=9.28 pd=36.64 ps=36.64
xhold_reference sense_hold sense_hold vout vout sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1.2 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16
xhold_copy sense_hold sense_line gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1.5 nf=5 ad=5.8 as=5.8 pd=22.9 ps=22.9

* sense receiver, load / 1000, 50 uA at 50 mA
xnd sense_line sense_line gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1.5 nf=20 ad=23.2 as=23.2 pd=91.6 ps=91.6
* dynamic pull-up reference, sense / 20
xnm pbias sense_line gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pull-up mirror, 1 to 14
xpd pbias pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpu gate pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=56 l=1.5 nf=14 ad=16.24 as=16.24 pd=64.12 ps=64.12

* follower, n-well on its source; width sets the floor at ss 0 C
xf x amp_out gate gate sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=84.64 ps=84.64

* shunt feedback, ratio near 5; a larger ratio lowers the floor but rings at no load
xxd x x gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xxn gate x gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58

.ends krest_buffer
