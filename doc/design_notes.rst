Design notes
============

Each note records a failure met while the regulator was built, with its
cause and its fix. Figures name the bench and corner that gave them.

1. Sense current in the amplifier's sinks
-----------------------------------------

The first amplifier mirrored 1/50 of sense_amp into each NMOS sink, as the
plan asked, to raise the cascodes' transconductance with the load. These
runs were made before the buffer existed, with a scratch stand-in (a PMOS
follower with an ideal pull-up) and ideal bias currents. In a 0 to 50 mA
load step at the typical corner the output then wandered between
1.831 V and 1.857 V at full load instead of settling, and DC sweeps found a
second state with the pass fully on. The extra cascode current flows through
the uncascoded PMOS mirror, whose drain voltages differ by up to 2 V, and the
resulting error exceeds the 100 nA that the input pair can steer. With the
pass fully on, the large sense current also starves the mirror's diode and
holds amp_out low.

The share was removed. sense_amp now ends in an NMOS diode inside the
amplifier that sets the tail of the damping follower (note 11), which has
no DC path to amp_out. The local loop through Cc was underdamped at high
load until then (note 3).

2. False operating points of res_xhigh_po
-----------------------------------------

Operating points of the whole regulator landed now and then on states with
fb at several kilovolts and the pass fully on. The kit's res_xhigh_po body
resistance grows with its own voltage, so its current saturates near 2 mA
and a node between two units has solutions far from the physical one. Gmin
stepping and source stepping both reach them, and the same deck gave a
false state in one run and the right one in the next. ngspice also prints
an error each time an iteration overflows the resistor's expression, and
such a run gives no figure.

The regulation, dropout, quiescent and load-step benches are therefore
transients that start from 0 V with a supply ramp, like the start-up bench,
so that no operating point is needed (note 9). The stability, noise and
PSRR benches need an operating point. They guess the divider's inner nodes,
the pass gate and amp_out, check fb afterwards, retry with source stepping
alone, and print no figure where neither attempt gives a valid state.

3. Underdamped local loop through Cc
------------------------------------

Without the sense share the cascode carries a static 100 nA, and the pole
gm_c/Cc of the Cc path sits near 55 kHz for 10 pF. At 1 mA and above the
local loop crosses unity far above it, as two integrators. A sign-off run
without the feedforward capacitor of note 10 read 22.3 degrees at 1 mA, 11.8 at 10 mA and 10.9 at 50 mA at the typical
corner with 10 mOhm of ESR. A 10 mA step from 50 mA, run once at the typical
corner with an earlier cut of the buffer, rang at about 525 kHz and lost
about half its amplitude each half period. The fix needs a Cc path whose
bandwidth follows the load while the mirror's current stays static. Notes
11 to 17 build it as load-tracking damping of amp_out.

4. Amplifier gain at the fast corner
------------------------------------

The no-load gain in the sign-off run is 55.8 dB at the typical corner and
54.5 dB at the slow one, but 41.6 dB at the fast corner (ff, 70 C). It misses the 54 dB floor
that the light-load margin and the 0.5 % gain share of the error budget
assume. The regulation error at the fast corner is still 0.32 %. With the
damping of note 11 the light-load margin no longer depends on this gain
(89 degrees or more below 30 uA at the fast corner). A mirror of three
20 um sections lowered the fast-corner gain to 37.6 dB, and sections three
times as wide gave 42.9 dB there but 51.0 dB at the typical corner, so the
cause is not isolated and the item stays listed.

5. Pass device width
--------------------

The plan estimated 8 mm for the pass. A 2 mm device measured at ss, 0 C and
3.0 V needs its gate at 1.22 V for 50 mA, so 6 mm was chosen first. The
damping needed more gate margin at the slow corner (note 14), so the pass
is now 8 mm. The figures below are those of the 6 mm device. The dropout
bench at the slow corner puts the gate at 1.57 V at 50 mA, 0.21 V above the
buffer's floor of 1.36 V, and the gate measures 4.9 pF near off and about
7 pF at 50 mA.

6. Buffer pole and input capacitance
------------------------------------

The buffer's gate pole was 83 kHz at no load and 23 MHz at 50 mA with the
6 mm pass, against aims of 100 kHz and 40 MHz. With the 8 mm pass it is
61 kHz and 18 MHz at the typical corner. The damped loop crosses over at
250 kHz or less at full load, so the gate pole lies far above it. The dynamic pull-up is only 0.7 times the sense
current because a larger one lowers the floor margin, and the 80 um
follower that sets the floor adds about 97 fF at amp_out at no load.

7. Attempts on the phase margin
-------------------------------

Three versions of the compensation were simulated at the typical corner
with 10 mOhm of ESR, and none met 45 degrees at every load. The fourth,
the load-tracking damping of notes 11 to 17, meets it at every point.

.. list-table::
   :header-rows: 1

   * - Version
     - Margin at vout
     - Result
   * - 1/50 of sense_amp in each sink, Cc 10 pF, first-cut buffer
     - 59 to 108 degrees from 10 uA to 10 mA
     - The gate probe read -22 and -40 degrees at 1 and 10 mA, and the
       output lost regulation at 50 mA (note 1)
   * - No sense share, Cc 10 pF
     - 44.8 at 10 uA, 39.6 at 100 uA, 19.8 at 1 mA, 10.9 at 10 mA, 10.6 at
       50 mA
     - Underdamped local loop (note 3)
   * - No sense share, Cc 15 pF, a 15 pF damping capacitor on amp_out
       through an NMOS switch driven by the sense_amp diode
     - 50.7 at 10 uA, 13.2 at 1 mA, 7.3 at 10 mA
     - The switch never turned on, because amp_out sits above its gate.
       The larger Cc helps light load and hurts the local loop
   * - No sense share, Cc 10 pF, Cd 5 pF through an NMOS follower whose
       tail is sense_amp / 300, slew boosts (notes 11 to 17)
     - 55 or more at every load, ESR and corner
     - Met. The lowest point is the typical corner at 10 uA and 10 mOhm

8. Output left high by a slow supply ramp
-----------------------------------------

With a 10 ms supply ramp at no load the output ends 43 mV (typical) to
57 mV (slow corner) above 1.8 V and decays only through the divider. While
the supply is below about 2.5 V the input pair is starved and the pass is
not held off, and with a slow ramp Cc carries too little current to hold
it off either, so vout follows vin past 1.8 V. The 100 us ramp of the
specification does not show it. Note 17 adds a hold-off in the amplifier.

9. Simulator settings of the sign-off
-------------------------------------

signoff runs ngspice in HSPICE compatibility mode, as the kit recommends.
In that mode DC sweeps of the whole regulator need gmin stepping at nearly
every point, and gmin stepping reaches the false states of note 2. The
regulation, dropout, quiescent and load-step benches are therefore
transients that start from 0 V. The stability, noise and PSRR benches still
need an operating point. From 10 mA up they now find it by a transient
from the full supply (``optran 0 0 0 1u 2m 0`` before ``op``). Below
10 mA the ordinary operating point is used, with a guess for the damping
node as well (note 11). Without that guess the fast corner at 300 uA gave
no figure. Every such bench prints fb, the pass gate and the supply
current of the state that it analyses.

10. Feedforward capacitor of the divider
----------------------------------------

The divider carries a feedforward MIM across its upper leg. The stability
bench was run at the typical corner with 1, 3 and 10 pF. Larger values add
1 to 3 degrees of margin between 1 and 30 uA but take 3 to 4 degrees at
50 mA, where the margin is already lowest (10.9 degrees without it, 7.8
with 1 pF, 6.7 with 10 pF at 10 mOhm). 1 pF was kept then. With the
damping in place and the blocks extracted, 3 pF is used (note 18).

11. Load-tracking damping with ideal elements
---------------------------------------------

Before the damping went into transistors it was tried in a scratch copy at
the typical corner, with an ideal conductance G_d in series with Cd from
amp_out to 1.2 V, set by the sense current and limited to 0.07 V times
G_d. With Cd of 15 pF the stability bench at 10 mOhm read as follows.

.. list-table::
   :header-rows: 1

   * - G_d per ampere of load
     - 50 mA
     - 10 mA
     - 1 mA
     - 300 uA
     - 30 uA
   * - 0.01 mS/A
     - 89.7
     - 59.5
     - 41.9
     - 47.3
     - 55.2
   * - 0.02 mS/A
     - 107.2
     - 88.5
     - 62.6
     - 62.3
     - 63.1
   * - 0.05 mS/A
     - 93.9
     - 123.0
     - 123.3
     - 116.1
     - 85.3
   * - 0.3 mS/A
     - 59.8
     - 57.8
     - 49.4
     - 58.5
     - 89.5

With 0.05 mS/A and no clamp on the damping current, start-up at no load
ended at 2.19 V and stayed there, and the 0 to 50 mA step undershot by
382 mV. During start-up the pass is fully on, so the damping current
reached 0.3 uA, more than the amplifier's 100 nA, and held amp_out near
its own level. Clamping the damping current at 60 nA, below the
amplifier's drive, gave a clean start-up (1.8027 V) and steps of 62 mV
under and 47 mV over. The circuit therefore keeps 0.05 mS/A and clamps
the follower's tail at one bias unit.

12. First damping follower in transistors
-----------------------------------------

The first follower was a PMOS pair copying vref, with a tail of sense_amp
/ 300 clamped near 40 nA, and Cd of 15 pF. At the typical corner every
stability point read 80 degrees or more. The 0 to 50 mA step then
undershot by 105 mV, and vout stayed about 115 mV low for 100 us. Cause:
amp_out falls by about 1.7 V in the step and carries the damping node with
it, and the follower then restores that node through Cd, pulling amp_out
up with its whole clamped current against the amplifier's 90 nA. The
restoring charge is Cd times the step of amp_out. Fix: a pull-down boost
(note 13), Cd reduced to 5 pF, and the 8 mm pass of note 14.

13. Slew boosts
---------------

A pull-up boost fires when the output-side cascode carries less than a
third of its regulated current, which happens when Cc pushes fold_out up
during a fast rise of vout. It needs no standing current beyond 10 nA.

The first pull-down boost switched 0.5 uA onto amp_out when the output-side
cascode carried 1.25 times the diode side's current. In start-up the
output then oscillated between 1.85 V and 2.12 V at 36 Ohm, and at no load
the regulator latched with vout at vin. Cause: the boost pulled amp_out
below fold_out, the output cascode conducted backwards, and its replica,
which senses that current, fed the boost further. Fix: the boost became
linear (the excess current amplified ten times, no switch), and its
output device returns through a diode that keeps amp_out above the
folding node. That diode alone cut the boost to 5 pA at the slow corner,
because it lifted the output device's source but not its reference's, so
the reference now has a diode in the same ratio. During the soft start
both cascodes carry the same current, so the pull-down boost stays idle.

14. Headroom at the slow corner
-------------------------------

With the damping in place, the 0 to 50 mA step at the slow corner left
vout 80 mV low 200 us after the step. amp_out sat at 0.63 V, where the
output cascode leaves saturation, with the gate at 1.63 V, and the 6 mm
pass needed a lower gate while the follower's restoring current was
still flowing. A tail clamp three times lower gave 54 degrees at 50 mA
and still left vout 43 mV low. The pass is now 8 mm (gate 1.63 V at
50 mA in the dropout bench, droop 0.7 mV), and Cd is 5 pF, so the
restoring charge is a third. After both the step left vout 6 mV low
after 200 us at the slow corner.

15. Line steps with the damping follower
----------------------------------------

The regulation bench then read 7.2 % at the typical corner and 8.8 % at
the fast one. During the 3.6 to 5.0 V supply ramp at no load vout rose to
1.93 V. The PMOS follower's output sits on a p+ drain in a well tied to
its tail near 2.2 V, so the damping node could not rise above about
2.8 V, and Cd then loaded amp_out while amp_out followed vin. Fix: an
NMOS follower that copies the tail bias line, which sits 1.2 V below vin
and so moves with vin as amp_out does at light load. The regulation error
fell to 0.35 % at the typical corner and 0.41 % at the fast one.

16. Release from a short at the fast corner
-------------------------------------------

The short-recovery bench holds vout at 0 V through 1 Ohm. At the fast
corner the fully-on pass drove 1.36 A, so vout only fell to 1.36 V, and on
release it reached 4.5 V before the loop could turn the pass off, then
stayed there, since only the divider discharges it at no load. Fix: a
current limit in the amplifier. Above about 200 mA a copy of sense_amp
outweighs one bias unit and opens the pull-up boost's source onto amp_out.
The short current is now 0.14 to 0.28 A, and vout returns within 5 % in
105 to 360 us at every corner and both loads.

17. Hold-off on a slow supply ramp
----------------------------------

With the damping in place a 10 ms ramp left vout 66 mV high at the fast
corner, where the pass conducts from about 1.5 V of supply while the
amplifier is still starved. A replica of the tail and one input device,
loaded by two thirds of its current, now tells when the pair has
headroom. Until then an NMOS follower lifts amp_out, so that the pass
stays off. With half the current as the load the replica released at
2.06 V and vout still ended 21 mV high. With two thirds, vout ends within
5 mV of 1.8 V at every corner (doc/runs.rst).

18. Extraction of the drawn blocks
----------------------------------

With the amplifier, buffer and bias simulated from their layouts and Cff
at 1 pF, the least margin fell to 45.3 degrees at 10 uA, at the typical
corner. The extracted damping node carries about 80 fF of wiring, and
Magic counts the wiring over each MIM as well, so the extracted
capacitors read about 4 % above their drawn values. Cd at 2.5 pF and Cc at
15 pF were tried and not adopted. Cff at 3 pF moves the divider's zero to about 22 kHz and
lifts the least margin to 46.7 degrees at 10 uA. At the typical corner and
100 uA the ordinary operating point of the extracted circuit first landed
on a false state, so the stability bench retries with source stepping when
fb is more than 100 mV from 1.2 V.

19. Circuit faults once the blocks are drawn
--------------------------------------------

A fault patched into the bias schematic no longer reached any
whole-circuit bench once the bias was simulated from its layout. Circuit
faults therefore sit in the pass device and the divider, which stay
schematic, and a layout fault covers the drawn bias. The sense fault, an
amplifier sense device ten times too wide, first aimed at the dropout row.
There it gave a small droop, because the current limit held the output low
at 3.6 V as well. The dropout bench now gives no figure unless the output
regulates at 3.6 V first, and the fault aims at the typical regulation row,
which it misses because the limited output cannot carry 50 mA.

20. Ground current read too early
---------------------------------

The quiescent bench averaged the supply current from 2 to 3 ms after
start-up. The start-up overshoot then still decays through the divider,
so the pass is off, the output capacitor feeds the divider, and the bench
read 0.70 uA against 0.95 uA settled at 20 ms. The bench now averages over
the tenth millisecond and subtracts the current at the regulator's output
pin, so that the capacitor's current does not count. It reads 0.947 uA at
the typical corner.

21. Model of the output error
-----------------------------

The model breaks the loop at amp_out. The buffer and pass are swept
against amp_out with vout held at 1.8 V, which gives the drive that each
line and load point needs. The amplifier is then held at that drive by a
test servo on fb, which gives its input error there. A plain sweep of fb
spent most of its points with amp_out railed and took about a minute a
sweep under the sign-off's simulator settings, against 10 s for all 15
points with the servo. The whole circuit's DC output comes from operating
points. The first try had no output capacitor, and the transient
operating point from 10 mA up then did not finish, because the loop
without its capacitor is not stable. The capacitor sets no DC level and is
now in the deck. The amplifier's error did not move by 0.1 uV between no
sense current and the full-load one, as the damping has no DC path to
amp_out. Model and circuit agree within 3 uV at the typical corner.

22. Noise of the poly resistors
-------------------------------

The noise model injects a current across each res_xhigh_po unit in turn,
22 in all (six divider units and the bias resistor's 16 extracted
segments), and weights its transfer to vout by 4kT/R. R comes from a lone
copy of each geometry at the same corner (1.31 MOhm a divider unit at the
typical corner). At 10 Hz the resistors give 255 nV/rtHz at vout, close
to the 245 nV/rtHz that the divider's Thevenin resistance predicts. From
10 Hz to 100 kHz they add 89 uVrms to the devices' 168 uVrms, so the
output noise is 190 uVrms at 10 mA at the typical corner.


23. Line step with an ideal supply coupling
-------------------------------------------

A supply step from 3.0 to 5.0 V in 1 us lifts vout 225 mV at no load
(design review D1), because amp_out, and with it the pass gate, stays
behind the supply while the pass turns on. In a scratch copy an ideal
2 pF capacitor from vin to amp_out was tried at the typical corner. The
step then lifted vout 6.2 mV at no load and 163 mV at 10 mA instead of
241 mV. But amp_out sees the capacitor as a load to AC ground, and the
margin fell to 16.5 degrees at 10 uA and 36.6 degrees at no load. A
coupling that acts only on large supply edges, through a threshold, would
be needed. Note 27 builds it.

24. Light-load margin with the expected wiring of the pass and divider
----------------------------------------------------------------------

The wire loads of the top now carry the wiring expected once the pass and
divider are drawn, 0.5 pF on the gate for a route across 8 mm of fingers
and 0.2 pF on fb for the divider's poly and its route. With them the
least margin at vout fell from 46.7 to 46.2 degrees, at the typical corner
and 10 uA. Three attempts were simulated with the amplifier extracted
(the first with its layout, the others with its extracted netlist edited
in a scratch copy).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Least margin at the typical corner, 10 mOhm
     - Result
   * - Cff 6 pF instead of 3 pF
     - 47.4 degrees at 10 uA, 56.4 at 30 uA (57.4 before), 69.7 at
       100 uA (73.8 before)
     - Not adopted. The lead moves with the zero, but the crossover moves
       with it, and the margin above 30 uA falls
   * - Ideal floor of 0.3, 1 and 5 nA in the damping follower's tail
     - 0.3 nA gave 62 degrees at no load and 79 or more from 1 uA to
       1 mA. 5 nA gave 25.6 degrees at no load and 19.1 at 1 uA
     - Not built. A fixed damping conductance at no load pairs the
       amplifier pole with the output pole, and a sub-nanoampere floor
       would not hold its value over the corners
   * - Follower tail sense_amp / 30, and sense_amp / 100, both still
       clamped at one bias unit
     - / 30 gave 49.5 degrees at 300 uA. / 100 gave 59.0 degrees or more
       at all 72 points of the three corners (least at the typical corner,
       3 uA, probe at the gate)
     - / 100 adopted. The damping conductance is about 0.15 mS per ampere
       up to 4 mA, where the clamp takes over as before

With the guard, the supply-edge couplings and the restoring drive of
notes 26 to 29 drawn as well, the sign-off run reads 50.2 degrees at the
gate probe and 51.5 degrees at vout, both at the typical corner, 3 uA and
10 mOhm, the least of the 72 points.

25. Supply rejection at 1 kHz
-----------------------------

The stretch row psrr read 39.6 dB at the slow corner. At 1 kHz and 10 mA
the rejection is the loop gain, and the amplifier's pole there sits near
80 Hz, set by its 365 MOhm output resistance and Cd, which the damping
follower holds to an AC ground at that frequency. Each attempt below is a
run of the psrr bench at the slow corner with the amplifier's extracted
netlist edited in a scratch copy.

.. list-table::
   :header-rows: 1

   * - Attempt
     - psrr at the slow corner
     - Result
   * - Follower tail sense_amp / 100 (note 24)
     - 39.5 dB
     - The tail is clamped at 10 mA either way
   * - Cd 4 pF instead of 5 pF, with the tail of note 24
     - 40.8 dB
     - Adopted. The margin at 50 mA and 10 mOhm moved from 64.1 to 63.4
       degrees at the typical corner

With every block of notes 26 to 29 in place the sign-off run reads
40.6 dB at the slow corner.

26. Overshoot guard
-------------------

The plan's guard compares the pair's two folded branches by level through
their replicas and fires above a ratio that mismatch of the replicas
cannot reach in regulation. An ideal 1.5 mA sink, switched when the ratio
of replica_diode over replica_out passed 1.10, left 12.4 mV after the
release at the typical corner and 2.1 mV after the supply step, but it sat
at its threshold after the step and sank 0.75 mA for about 1 ms while the
pass sourced it. With vout forced from outside the ratio rises only 0.41 %
per mV at vout, so a ratio of 1.2 is 46 mV at vout, not the 21 mV that the
plan estimated from a 100 nA tail (the tail carries 80 nA at the typical
corner). Eight mismatch samples put the ratio in regulation between 0.908
and 1.088, about 23 % at 3 sigma or 55 mV at vout. Each replica shares its
gate and source with a cascode in weak inversion, and even replicas of
infinite area leave the cascodes' own 4 % sigma, so no threshold within the
27 mV that the release may leave is safe. A guard that fired in regulation
would draw its whole current for good.

The guard therefore reads amp_out against vin. At the mirror's output the
two branches are already compared at the amplifier's full gain, with only
the mirror's offset, and amp_out comes within 0.5 V of vin only once the
diode side outweighs the output side with the pass off. An ideal sink
switched there left 0.9 mV after the release and 4.1 mV after the step.
In regulation at no load amp_out sits 1.02 V below vin at the typical
corner, 1.33 V at the slow one and only 0.58 V at the fast one, where the
pass must be nearly off. A long PMOS needs 0.8 to 1.0 V to carry a few
nanoamperes and would fire in regulation at the fast corner, so the
detector is a short 4/0.55 device against a sink of a quarter of
copy_diode (3.8 nA). It trips about 0.46 V below vin at the fast corner.
It then switches a 4.4 uA source into a 1 to 300 mirror whose output,
15 fingers of 10 um at 0.7 um, draws 1.35 mA from vout held at 1.85 V and
1.36 mA at 2.0 V at the typical corner, 1.05 mA at the slow corner and
2.06 mA at the fast one (bench guard_forced of the datasheet). Near its threshold it discharges in bursts of 1 to
6 mV about 20 us apart, through Cc into amp_out, and settles within
100 us. It adds 4.4 nA to the ground current at the typical corner
(0.953 uA in all) and stays below 22 nA through the soft start. On the
falling supply edge it fires for 5 to 10 us while amp_out lags vin.

27. Supply edges
----------------

A supply step from 3.0 to 5.0 V in 1 us lifted vout 218 mV at no load and
163 mV at 10 mA on the schematic amplifier, and the falling edge dipped it
70 mV at 10 mA. In a scratch copy an ideal 0.25 pF capacitor fed a 0 V
source whose current, less a 25 nA threshold, went into amp_out through
two B sources, with one gain for rising and one for falling edges. At
gains of 10 and 10 the rise at 10 mA fell to 39 mV, but the falling edge
lifted vout 658 mV at no load, since amp_out has only about 0.12 pF to
nodes that do not follow vin. 4.75 uA slewed it at 40 V/us to 0.14 V,
the gate followed and the pass turned fully on. Gains of 1 and 0.5 left
127 mV at 10 mA. Current probes then showed the main cause. A 2 V/us
edge moves vcasn by up to 130 mV, and amp_source by 50 mV, so the output
cascode drives fold_out against Cc. xc2's current rose from 119 nA to
718 nA on the rising edge and fell to zero on the falling one. An ideal
low-pass (10 MOhm, 1 pF) on the four cascode gates alone left 63 mV and
40 mV, and with detector gains of 1 and 0.25 it left 19 mV and 35 mV
with no overshoot after the fall.

The transistor version keeps both. The cascode and replica gates see
vcasn through a PMOS pseudo-resistor of about 2.5 MOhm in a well of its
own and 3 pF of NMOS gate, a time constant near 8 us. A first cut with
8 MOhm and 1 pF cost 1.2 degrees at 10 uA, because the resistance
multiplies xc2's gate-drain capacitance into about 60 fF at amp_out. The
detector is a 5/17 PMOS gate of about 0.25 pF from vin into a node held
between two diodes at 2.5 nA. A rising edge adds to the lower diode's
current, whose copy less one bias unit (so that the mirror is off at
rest) lifts amp_out 1 to 1. A falling edge adds to the upper diode's
current through a clamp device that keeps the node near 0.3 V, whose copy
less one bias unit pulls amp_out down 1 to 4, since a falling amp_out
that outruns the supply takes the gate below its level and turns the
pass fully on. The replica that biases the clamp first drew 20 nA
instead of 10 nA, because a single 0.5/20 PMOS carries twice its
width's share in the kit's model, so it is two devices in series. The
couplings add 16.9 nA to the ground current at the typical corner. With
the amplifier extracted the line rows read 4.1 mV up and 14.9 mV down at
no load and 21.1 mV up and 39.5 mV down at 10 mA at the typical corner.

At 50 mA, outside the rows, the rising edge leaves vout 52 mV low on the
schematic amplifier. There the buffer's 35 uA pull-up carries the gate
up by itself, and the 1 to 1 lift pushes amp_out about 0.7 V further than
it needs, so the pass turns off briefly. With the amplifier extracted the
line bench at 50 mA reads 47 mV (typical) and 51 mV (slow) below the level
before the rising edge and 69 mV and 71 mV after the falling one, within
the 150 mV that the rows allow at 10 mA. The line bench judges the peak
above and the dip below the level before each edge, so that a coupling
that overshoots after the falling edge, or dips after the rising one,
is caught.

28. What held fb low after the full-load step
---------------------------------------------

After the 0 to 50 mA step vout crept back for 300 us while amp_out and the
gate stayed within 1 mV of their final levels. The device currents into
amp_out during that tail show the cause. Cd carries the damping
follower's whole clamped tail into amp_out, 32 nA at the typical corner
and 26 nA at the slow one, and the amplifier must sink it. 30 us after the
step the output cascode carried 138 nA against the mirror's 109 nA, which
needs fb 41 mV low, while the pull-down boost took only 3 to 10 nA. The
charge is Cd times the distance between amp_out during the soft start,
which Cd remembers since the follower has no tail at no load, and amp_out
at 50 mA, about 0.4 V at the typical corner and 0.5 V at the slow one, or
1.6 to 2 pC.

29. Restoring drive of the damp node
------------------------------------

The plan's drive pushes or pulls the damp node with about 1 uA once it is
more than 100 mV from the follower's target. With ideal sources scaled by
the load in a scratch copy at the typical corner, it removed the ring but
raised the undershoot from 55 mV to 255 mV and the release overshoot from
37 mV to 165 mV, and left vout 33 mV high after start-up. A drive to
ground pulls amp_out towards the level it had at the last load, so every
step has to pass Cd's charge through amp_out within microseconds, and
the pull-down boost reaches only 0.1 to 0.3 uA, late. A target shifted by
0.45 V did no better, because the memory is set during the soft start.
A floating drive, which pulls from amp_out what it pushes into the damp
node, recharges Cd without loading amp_out, and the settling fell to
9 us. A grounded share of 0.1 uA on top removed the ring with the
undershoot unchanged (0.3 uA raised it to 104 mV).

In transistors the first comparator copied the follower's own branch and
never tripped in the first swing, since at no load the follower's nodes
sit at their zero-current levels and its 40 nA tail needs about 1.5 us to
slew them, so the ring grew to 67 mV. The comparator now has a pair of
its own at sense_amp / 50, which wakes within 0.1 us and trips once the
target side carries 0.8 of its tail. A push mirror of 72 um2 lagged the
sense-scaled pull, which then dragged amp_out to 0.42 V and raised the
sense current, and the ring came back at 24 mV, so the push mirror is
6/3. Without a hold-down the comparator's output floated to 1.09 V at no
load and the no-load gain fell from 54.55 to 54.15 dB, so one bias unit
holds it down below about 10 mA. The drive pushes about sense_amp / 50
into the damp node and pulls 0.83 of it from amp_out. It draws no
current worth counting at no load and about 1.5 uA at 50 mA. On the
schematic amplifier the ring row read 0 mV and the settling 5.5 to 30 us
over the corners and both ESR limits, while the undershoot rose by 16 mV
at the typical corner and the margin fell about 3 degrees at 10 uA,
probably through the 10 to 15 fF that the pair's gate and the push drain
add to the damp node.

30. Output noise with the cascode gates filtered
------------------------------------------------

With the supply-edge couplings in place the noise figure at 10 mA fell
from 190 to 108 uVrms at the typical corner, the devices' share from
168 to 101 uVrms and the resistors' from 89 to 38 uVrms. The density is
unchanged below 1 kHz and falls from 756 to 553 nV/rtHz at 10 kHz and
from 543 to 215 nV/rtHz at 30 kHz. A drop like this can come from a
fully-on NMOS with negative thermal noise (tool notes), so the parts were
taken out one at a time on the schematic amplifier. A MIM in place of the
filter's NMOS gate capacitors gave 107.9 uVrms, and removing the
detector's output devices gave 108.5 uVrms. Returning the cascode gates
to vcasn and removing the filter gave 187.6 uVrms again. Before the
filter the four cascode gates shared vcasn, which the bias holds through
about 1 MOhm with little capacitance, so the gate capacitances of xc1 and
xc2 coupled amp_out and the folding nodes through it, and the loop's
response rose between 10 and 100 kHz. 3 pF on the gates removes that
path. The lower figure is the circuit's, not an artefact of the model.

31. Start-up peak with the stronger light-load damping
------------------------------------------------------

With the follower's tail at sense_amp / 100 (note 24) the soft start ends
with vout 9 mV above 1.8 V at no load at the typical corner, against
2.7 mV before, and it stayed there since only the divider discharged it
(sense_amp / 200 gave 4.7 mV and a least margin of 52.9 degrees). At the
end of the soft start the pass carries the capacitor's 7.5 mA, so the
follower's tail is at its clamp, and amp_out must drag Cd with it to
turn the pass off. The overshoot guard of note 26 now brings the output
back. In the sign-off run at no load the output peaks 9.5 mV (typical),
6.8 mV (slow) and 12.6 mV (fast) above its value 1.4 ms after the ramp,
which lies within 5.2 mV of 1.8 V at every corner, so the start-up
overshoot row reads 0.70 % at most instead of 0.014 %.

32. Time of the regulation deck
-------------------------------

The regulation deck held its step to 200 ns over a 7.05 ms transient, and
one run took 93 s with the drawn amplifier, so the 93 runs of the accuracy
rows filled most of the sign-off's time. Every reading ends a 200 us dwell,
so the step is now limited to 1 us. At the three corners without mismatch
the highest and lowest readings moved by under 0.1 mV, and a run fell to
19 s (``signoff sim`` of the deck at each corner, before and after).

33. Drawing the pass device
---------------------------

The pass is 2000 fingers of 4 um and each sense device 2 such fingers, so
that every finger sits in the middle of one bin of the kit's model. The
schematic's 100 um fingers and 8 um sense devices sat in different bins,
which alone gave a sense ratio of 0.81 at 1 mA and 0.96 at 50 mA with the
drains held at vout (typical corner). The array is 15 rows of fingers at
0.79 um pitch, the sense group ABBA in the middle of the middle row, each
sense finger with its own drain and an off dummy beyond it, and a dummy
at every row's end. Magic's full rules first reported 1177 latch-up
errors (LU.3, p-diffusion more than 15 um from an n-tap) with a ring
alone, so an n-tap bar now runs along every row, which raised the row
pitch from 5 to 6 um. LVS needed the off dummies beside the sense drains
in the schematic. vin and vout are sized for 0.35 A by the current
densities of the kit's technology LEF (the script's header lists them);
the worst met3 strap carries 9.3 mA against 13.6 mA.

34. Sense ratio at the regulator's drain levels
-----------------------------------------------

The pass's own row holds each sense current to 1/1000 of the pass current
within 10 %, since the buffer's pull-up, the damping tail, the restoring
drive and the current limit are all sized on that ratio. With vout at
1.8 V and each sense drain at its level in the regulator (0.7 to 1.0 V)
the drawn array reads 0.70 to 0.91: each sense finger carries up to 1.4
times its share, because its drain sits 0.8 to 1.1 V further from vin than
the pass's and the short fingers' output conductance turns that into
current. At L = 0.5 um the figures were 0.27 to 0.88, and with the drains
held at vout the drawn array gave 1.000 at every corner and load, so the
error is the circuit's, not the drawing's. The whole circuit is
simulated with these very currents, and its rows hold. Holding each sense
drain at vout would need a cascode driven by an amplifier in each
receiving block. The row stayed open until note 40 held the drains.

35. Off leakage of the narrow fingers
-------------------------------------

With the pass drawn at L = 0.5 um, the stability bench at the fast corner
and no load found no loop gain: vout sat at 1.8054 V with the gate at
4.756 V, the highest level the buffer reaches, 0.24 V below vin, and the
ground current rose to 1.43 uA. At that gate level, 70 C and the fast
models, 2000 fingers of 4 x 0.5 um leak 368 nA, more than the 250 nA that
the divider draws, while the schematic's 100 um fingers leaked 132 nA.
L = 0.55 um, still in the middle of the bin, leaks 128 nA (0.58 um gave
97 nA, 0.7 um 42 nA), and the loop keeps its gain at no load. The
figures come from a scratch deck of 2000 fingers at the fast corner.

36. Light-load margin on the drawn pass
---------------------------------------

The least margin fell from 51.5 degrees (schematic pass with 0.5 pF of
expected gate wiring) to 47.4 degrees with the pass drawn at L = 0.5 um,
and to 41.8 degrees at L = 0.55 um, at the typical corner, 3 uA and
10 mOhm. Below a few milliamperes the damping follower's tail is
sense_amp / 100 (note 24), and the drawn pass gives less sense current
than the schematic did at light load, so the damping fell with it. An
ideal extra 4 pF or 7 pF across the divider's upper leg gave 43.5 and
44.5 degrees. The tail's width was then raised on the extracted circuit
(21 points at 10 mOhm, three corners).

.. list-table::
   :header-rows: 1

   * - Follower tail
     - Least margin, vout and gate probes
     - Result
   * - sense_amp / 71
     - 45.0 and 44.7 degrees, typical corner, 3 uA
     - Not adopted
   * - sense_amp / 58
     - 49.3 and 47.2 degrees, typical corner, 3 uA
     - Not adopted
   * - sense_amp / 50
     - 54.0 and 52.1 degrees, typical corner, 3 uA; 67.2 at 1 mA, fast
     - Not adopted, its width sits on a bin edge of the kit
   * - sense_amp / 43
     - Operating points failed at 30 uA (typical) and 100 uA (slow)
     - Not adopted
   * - sense_amp / 54
     - 51.1 and 48.3 degrees at all 72 points, typical corner, 3 uA
     - Adopted

37. Simulating 2000 extracted fingers
-------------------------------------

Magic extracts every finger of the drawn pass as a device. With the 2040
devices of the pass, one regulation run at the typical corner took 18 min
against 93 s for the schematic (both with the 200 ns step of note 32),
and a stability point 2.6 to 8.4 min against 14 s. The configurations now
simulate Magic's extraction with each set of parallel fingers (one model,
w and l, gate, bulk and source and drain pair) merged into one device of
m fingers by ``layout/merge_fingers.py``, which ``make layout`` runs after
``signoff extract``. m multiplies a kit device exactly in ngspice: two
fingers and one device of m = 2 gave the same current to every printed
digit. The merged device also gets mult = m, which the kit's models divide
their mismatch by, so that its spread is that of the sum of m fingers.
Capacitors pass through unchanged, so the wiring that Magic extracted is
all kept. The pass's own configuration simulates the unmerged extraction.
Two first tries of the merge failed. Magic writes some areas with a scale
suffix (1.27965k), which the merge first refused as no number, so it now
reads SPICE's suffixes. And ``signoff extract`` on the macro's configuration
wrote the merged file named by its ``extracted`` key instead of Magic's
netlist, so the merge met devices already multiplied and stopped; the
Makefile now extracts the macro with that key set empty through
``-D macro_netlist=``.

38. Drawing the divider
-----------------------

Each unit is one straight bar of 0.69 x 414 um with its ends labelled, in
the order dummy, L, U, L, L, U, L, dummy, and Magic extracts one device a
unit with the inner nets named u1, l1, l2 and l3. The benches' nodesets
named the heads inside each schematic unit (xr1.t1 and so on), which the
extracted units no longer have, so ngspice ignored them with a warning. The
nodesets now name the labelled inner nets, and the light-load points gave
the same figures on both views (96.50 against 96.43 degrees at 100 uA,
typical corner). The ring's li first left 0.12 um gaps at its corners
(li.3), and a row of 30 samples ran at the typical corner only until the
row named its corners. The ratio's 3-sigma error is -0.18 to +0.26 % at
every corner against 0.5 %.

39. Wire loads once the macro is drawn
--------------------------------------

The top's wire loads were ideal capacitors, and the macro's LVS against
the top refuses ideal elements, so they are gone from the top now that the
wiring between leaves is drawn. The macro's extraction, compared with the
five leaves' own, puts 39 fF on the gate, 11 fF on fb, 21 fF on amp_out,
28 and 33 fF on the two sense lines and at most 39 fF on any bias line
between leaves, against the 10 to 20 fF that the top carried for them.
The estimated 0.5 pF on the gate and 0.2 pF on fb are replaced by the
drawn pass (about 1.05 pF from the gate to vin and 0.42 pF to vout) and the
drawn divider (0.16 pF on fb, 0.13 pF of it to vout at the capacitor's
edge). The
macro's own row simulates the whole extraction at every corner.

40. Sense drains held at vout
-----------------------------

Each receiving block now holds its sense drain at vout's level with a
holder of its own, and the sense current passes through the holder into the
block's diode. The first holder was an NMOS follower whose gate sat one
threshold above vout. Its body effect moved with the supply, so the drain
sat at 1.92 to 2.08 V over the corners instead of 1.8 V. The holder as
built compares the drain with vout and drives its pass device, and the
sense bench reads the drain levels within 10 mV of vout at 1 and 50 mA at
every corner. With the drains held the ratios read 0.999 to 1.002.

Each sense finger then carries its share and no more, so every current
sized on the old excess fell with it. An ideal holder at the typical corner
dropped the least margin from 51.1 and 48.3 degrees (vout and gate probes)
to 39.6 and 41.0 degrees at 3 uA, since the damping follower's tail is a
fraction of sense_amp. The tail's width was raised again on the holders in
transistors, typical corner, 3 uA and 10 mOhm.

.. list-table::
   :header-rows: 1

   * - Follower tail width
     - Least margin, vout and gate probes
   * - 2.8 um
     - 39.6 and 41.0 degrees
   * - 3.8 um
     - 43.2 and 42.8 degrees
   * - 4.3 um
     - 45.7 and 44.2 degrees
   * - 5.5 um
     - 52.6 and 48.5 degrees
   * - 6.5 um
     - 59.1 and 52.5 degrees, adopted

The current limit moved the other way, as note 42 describes.

Once both holders were drawn, the stability bench read a loop gain of
-2200 at DC at every point with the probe at vout, while the probe at the
gate read +17000 at the typical corner and 3 uA. Each holder's reference
draws a quarter of its sense current from the level it holds, 1/4000 of
the pass current in all. Tied to vout, that draw sat on the load side of
the bench's break, where only the divider and the ideal load hold vout at
DC, and it closed a positive loop there. Moving only the buffer's holder
to the pass drain still read -5200. With both holders on the pass drain
the probe at vout read +17000 as the gate did. The amplifier's holder
therefore has a port of its own, vout_sense, and the top ties both holders
to the pass drain. In the delivered regulator both are the same net, so
only the loop analyses see the change. The extracted circuit then gave
58.0 and 52.0 degrees at the typical corner, 3 uA and 10 mOhm.

41. Amplifier gain at the fast and slow corners
-----------------------------------------------

The plan asked for 54 to 62 dB of no-load gain at every corner, and the
amplifier gives 41.5 dB at the fast corner and 52.9 dB at the slow one.
The devices' regions at the no-load operating points show two causes.

At the fast corner regulation holds amp_out only 0.588 V below vin,
because the pass leaks 128 nA there (note 35) and the loop must turn it
further off. The conductance at amp_out rises to 8.10 nS against 1.30 nS
at the typical corner and 1.18 nS at the slow one. Of that, 58 % is impact
ionisation in the output cascode, whose substrate current is 2.19 nA of
its 165 nA at 3.88 V across it, and 42 % is the output-side mirror device,
which sits at 0.466 V from source to drain against 0.300 V of saturation
voltage and so has little output resistance left.

At the slow corner the output resistance is as at tt, but the input
pair's transconductance is 0.59 uS against 0.77 uS, since each side carries
28 nA and the pair leaves weak inversion less far than at tt.

The finite gain leaves an error at fb, which the stability bench reads as
the offset between fb and vref at no load. It is largest at the fast
corner, 3.3 mV at fb, or 0.27 % of the output, within the 0.5 % share of
the error budget that the plan gives the gain. So the gain is reported at
every corner in the datasheet and is no longer held to the window.

42. Current limit with the drains held
--------------------------------------

The current limit turns the pass off through a chain of devices that the
amplifier's sense current drives. With each sense finger carrying 1.4 times
its share, the chain of six devices tripped near 200 mA. With the drains
held each finger gives up to 1/0.7 less current, which the plan put at
about 290 mA of trip, and near 350 mA at 70 C, the 0.35 A that the metal
is sized for. The chain was shortened to four devices, and the fast corner
(ff, 70 C) now trips at 227 mA. The limit bench ramps the supply to 5.0 V at every corner,
because the pass has the most drive there and the short current is the
highest. At 3.0 V and the slow corner the pass runs out of gate drive near
105 mA, before the limit acts, so that case says nothing of the limit.

.. list-table::
   :header-rows: 1

   * - Corner at 5.0 V
     - Trip
     - Average once collapsed
   * - Typical
     - 198.6 mA
     - 200.8 mA
   * - Slow
     - 184.1 mA
     - 185.1 mA
   * - Fast
     - 227.8 mA
     - 228.7 mA

The table comes from rows limit_trip_ma and limit_collapsed_ma on the
five extracted leaves, in the sign-off run at commit 363e204. Once the output has collapsed into a short the loop
relaxes in bursts, and with the amplifier and the buffer as schematics the
supply current peaked at 766 to 828 mA for a few nanoseconds each time,
with an RMS current of 254 mA at the fast corner. The metal's 0.35 A is a
limit on the average current, which stays below 230 mA.

43. Undershoot after the full-load step
---------------------------------------

The undershoot row grew from about 80 to 98 mV at the slow corner and
10 mOhm while the leaves were repaired and drawn, and to 103 mV once the
sense drains were held. The load-step bench was run at each commit that
changed a cell, all blocks as schematics, slow corner, 10 mOhm.

.. list-table::
   :header-rows: 1

   * - Change
     - Undershoot
   * - Before the repairs of the third version
     - 55.6 mV
   * - Wiring loads on the gate and fb
     - 55.8 mV
   * - Damping follower's tail at sense_amp / 100, Cd at 4 pF
     - 70.7 mV
   * - Overshoot guard
     - 65.7 mV
   * - Supply-edge couplings
     - 65.9 mV
   * - Floating restoring drive, pull at 0.83 of the push
     - 80.0 mV
   * - Pass device drawn at 4 x 0.55 um fingers
     - 84.3 mV
   * - Sense drains held at vout
     - 88.7 mV

The damping follower's tail sets the light-load margin, so its share is
not given back. The restoring drive's share comes from what its push and
pull leave over. A probe source in series with each device on amp_out
and with the push into the damp node gave the charges from the step to the
lowest output, on the schematics at the slow corner and 10 mOhm.

.. list-table::
   :header-rows: 1

   * - Charge into the node, pC
     - Pull 0.83
     - Pull 0.92
     - Drive off
   * - Push into damp
     - 2.36
     - 2.51
     - 0.00
   * - Cd into amp_out
     - 2.46
     - 2.59
     - 1.95
   * - Pull sink from amp_out
     - -1.87
     - -2.22
     - 0.00
   * - Output cascode xc2 from amp_out
     - -1.16
     - -0.93
     - -7.11
   * - Mirror xm2a into amp_out
     - 0.50
     - 0.49
     - 5.26
   * - Time of the lowest output after the step
     - 5.8 us
     - 5.5 us
     - past 60 us
   * - Undershoot
     - 88.7 mV
     - 62.2 mV
     - 79.1 mV

With a pull of 0.83 the push that Cd carries into amp_out exceeds the pull
by 0.59 pC before the lowest output, and the amplifier has to sink it
through its output cascode, which needs fb further below vref. The output
falls for 0.3 us longer and 26 mV further. With the pull at 0.92 the
excess is 0.38 pC. Without the drive Cd holds fb low for the whole window
(note 28), and the output is still falling at 60 us. The pull sink was
widened from 2.0 to 2.2 um, 0.92 of the push. On the schematic amplifier
pulls of 0.96 and 1.0 rang 12.0 and 19.0 mV at the fast corner and
300 mOhm against 7.3 mV at 0.92, since the drive then takes more from
amp_out than Cd gives it, so 0.92 was kept.

On the five extracted leaves the undershoot row reads as below, before
the change with the drains held and after it in the sign-off run at
commit 363e204. The ring row reads 0 mV at every point in both.

.. list-table::
   :header-rows: 1

   * - Corner, 10 and 300 mOhm
     - Pull 0.83
     - Pull 0.92
   * - Typical
     - not run
     - 77.7 and 72.4 mV
   * - Slow
     - 103.2 and 100.5 mV
     - 74.9 and 65.1 mV
   * - Fast
     - not run
     - 69.5 and 64.7 mV

44. Output walk over a load burst
---------------------------------

After each release of a 0 to 50 mA pulse the output rises some 60 mV, and
only the overshoot guard and the divider bring it down again. The guard
sinks about 1 to 2 mA once amp_out nears vin and stops near its threshold,
a few millivolts above regulation. With pulses 50 us wide every 200 us,
each next pulse can start while the output is still above its no-load
level, and the row load_burst_walk_mv reads the largest distance of the
output from its no-load level at the start of each pulse and one period
after the last, against 9 mV.

The first bench started the regulator on a 100 us supply ramp and began
the burst 1.2 ms later. After a start-up the guard leaves the output a few
millivolts above its DC level for milliseconds, so the level before the
burst was itself high and moved with the corner. The bench now starts from
the no-load operating point with the supply up and begins the burst two
periods later. The DC level is the lowest level that the output settles to
at no load, so the walk read from it is not smaller than from a level left
by a start-up. At the slow corner and 10 mOhm, with the pull at 0.83 of the
push, the walk read 5.35 mV from the start-up and 6.85 mV from the
operating point.

The bench holds the transient step to 20 ns, because the guard discharges
the output in steps whose timing moves with a coarser one (the deck gives
the figures). With the pull at 0.92 (note 43) the walk reads as below, on
the five extracted leaves.

.. list-table::
   :header-rows: 1

   * - Corner
     - 10 mOhm
     - 300 mOhm
   * - Typical
     - 2.55 mV
     - 2.75 mV
   * - Slow
     - 5.52 mV
     - 7.55 mV
   * - Fast
     - 0.63 mV
     - 0.75 mV

The figures come from the sign-off run at commit 363e204. The slow corner
at 300 mOhm keeps 1.45 mV of the 9 mV, and nothing in the circuit was
changed for this row.

45. Run time of the buffer step bench
-------------------------------------

The buffer step bench carried a second buffer and pass with amp_out at
0.3 V, whose operating point gives the gate floor. With that copy at
0.3 V during the transient its pass carried amperes, and with its amp_out
at vin the holders' nodes floated, and each held the transient's time
step down. Moved to the level of the copy under test, it still held the
step at the fast corner: one of the six runs took 12 to 15 min, at no
load in one sign-off run and at 50 mA in another, against 2 to 20 s for
the rest. Run alone, the fast corner's deck at no load took 10 s and
the one at 50 mA ran over 5 min, when it was stopped. Without the copy the fast corner's run at 50 mA takes 2 s, and the
six runs of ``signoff/krest_buffer.toml`` take 16 s together. The floor
is now read by a bench of its own, ``benches/buffer_floor.sp``, which only
solves the operating point. The gate overshoot at the fast corner and
50 mA reads 0.277 % without the copy against 0.291 % with it, since the
copy's nodes changed the transient's time steps.

46. Light-load margin with slow devices at 3.0 V and 70 C
----------------------------------------------------------

The stability rows run at the three sign-off corners, and the crossings
target ran the slow devices only at 5.0 V and 70 C, at no load and 50 mA.
With slow devices and passives at 3.0 V and 70 C, the macro's own
extraction read the least margin near 2 uA. The bench ``macro_stability``
opens the loop at vout in a copy of the macro's netlist, with the pass
drain and both sense drain holders' references on the driver side. The
five leaf extractions without the wiring between them read 46.0 degrees at
2 uA and 10 mOhm.

.. list-table::
   :header-rows: 1

   * - Load, 10 mOhm
     - Margin on the macro before
     - Margin with the tail floor
   * - 0
     - 80.1 degrees
     - 82.5 degrees
   * - 1 uA
     - 50.0 degrees
     - 72.1 degrees
   * - 1.5 uA
     - 45.5 degrees
     - 69.1 degrees
   * - 2 uA
     - 44.4 degrees
     - 67.5 degrees
   * - 2.5 uA
     - 45.4 degrees
     - 67.1 degrees
   * - 4 uA
     - 53.0 degrees
     - 69.1 degrees

Near 2 uA the damping follower's tail, sense_amp / 23, carries about
53 pA, and the damping is then too weak for the crossover near 1.3 kHz.
Just above the crossover the loop's phase fell to about -150 degrees
near 3 kHz. A wider tail mirror helps there but costs margin from 30 uA to
1 mA, where the tail already has more than the loop wants. On the macro
at 2 uA, 7.5, 8.5 and 10.5 um in place of 6.5 um gave 46.8, 49.2 and
54.3 degrees. On the five leaves at the sign-off corners, 8.5 um took the
margin at the fast corner and 300 uA from 56.8 to 48.7 degrees, and
9.5 um to 45.9 degrees, so neither was kept.

The load dependence that the loop wants is a floor under the
proportional tail. An ideal current from the tail's clamp node to ground,
in a scratch copy of the macro's netlist at the slow devices, 3.0 V and
70 C, gave the least margin from 1 to 4 uA as below, while the margins at
100 uA to 1 mA at the three sign-off corners moved by less than
1.5 degrees.

.. list-table::
   :header-rows: 1

   * - Ideal floor
     - Least margin, 1 to 4 uA
     - Margin at no load
   * - 30 pA
     - 57.3 degrees
     - 83.3 degrees
   * - 60 pA
     - 64.9 degrees
     - 82.9 degrees
   * - 120 pA
     - 73.1 degrees
     - 78.1 degrees

In transistors the floor is a 0.5/20 um NMOS whose gate sits on the edge
detector's replica bias, 8/3 um at about 10 nA, so that it copies about
1/107 of it. It carries 69 pA at the slow devices and 70 C, 74 pA at the
slow corner, 99 pA at the typical corner and 137 pA at the fast one. A
1/10 um copy carried 270 pA and took the no-load margin at the slow
devices and 70 C to 62.7 degrees, and a 0.5/10 um copy failed to find an
operating point at the typical corner and 300 uA. The floor drains from
the node between the tail mirror and its clamp, so the clamp still bounds
the whole tail in a short or a start-up. The figures with the floor in the
table above come from ``signoff sim`` of ``macro_stability`` with the
amplifier redrawn.

Before the floor, ``signoff sim`` of the stability bench read
102.6 degrees at the typical corner and 300 uA, from an operating point at which the amplifier's gain
read 21.5 dB against 54.7 dB at the loads beside it. The macro's own
extraction read 57.1 degrees at that point, and with the floor the leaves
read 57.2 degrees with the usual gain.

In the sign-off run at commit 2d44420, with the floor, the load-step,
line-step, load-burst and start-up rows moved by less than 1.3 mV or
1.3 us from the run before at every corner, short_recovery by up to
12 us (224 us at the typical corner against 214 us), the current limit's
rows by up to 1.3 mA and the regulation rows by up to 0.02 %. The
accuracy rows moved by up to 0.15 % (accuracy_high from 1.56 to 1.71 %
at the slow corner), within the
spread of a 3-sigma figure from 30 samples. The model's largest
difference from the whole circuit rose from 0.008 to 0.070 mV at the
fast corner, at 5.0 V and 1 uA and above, and its cause was not traced.
With a 10 ms supply ramp at no load (``make ramp-10ms`` at the same
commit) the output now peaks 1.13 to 1.46 % above its final value at the
end of the soft start, against 0.66 to 1.04 % before, and still ends
within 5 mV of 1.8 V.

47. Tap corners outside the implant
-----------------------------------

The buffer's guard rings left the tap at seven outer ring corners outside
nsdm and psdm, a 0.125 um square at each, against the kit's rule
n/psdm.9 that all diffusion and tap lie under an implant. The macro holds
the same seven through its buffer. The ring script drew each side's
implant by growing the side's box by the implant margin, and a side drawn
westward or southward had its first x or y above its second, so the
growth shrank that implant along its length instead. Where two such sides
meet, neither implant reached the corner. The script now orders each
side's box before it draws the implant, which adds 0.44 um2 of implant at
those corners and changes no other layer.

The kit's KLayout deck has no rule n/psdm.9 and Magic's rules did not
report the corners, so signoff's drc passed both layouts.
``layout/implants.py`` merges diff and tap under each drawn block's top
cell, takes away nsdm and psdm and lists every piece left. ``make
implants`` runs it on the five leaves and the macro, and ``.ci/run`` runs
that target. ``signoff/krest_buffer.toml`` plants the unordered ring as a
fault, which the check reports with seven pieces.
