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
amplifier and biases nothing. The local loop through Cc is therefore
underdamped at high load (note 3).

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
bandwidth follows the load while the mirror's current stays static. It is
open, and the two stability rows are pending. The load-step rows are met.

4. Amplifier gain at the fast corner
------------------------------------

The no-load gain in the sign-off run is 55.8 dB at the typical corner and
54.5 dB at the slow one, but 41.6 dB at the fast corner (ff, 70 C). It misses the 54 dB floor
that the light-load margin and the 0.5 % gain share of the error budget
assume. The regulation error at the fast corner is still 0.32 %. The cause
and the fix are open.

5. Pass device width
--------------------

The plan estimated 8 mm for the pass. A 2 mm device measured at ss, 0 C and
3.0 V needs its gate at 1.22 V for 50 mA, so 6 mm was chosen. The dropout
bench at the slow corner puts the gate at 1.57 V at 50 mA, 0.21 V above the
buffer's floor of 1.36 V, and the gate measures 4.9 pF near off and about
7 pF at 50 mA.

6. Buffer pole and input capacitance
------------------------------------

The buffer's gate pole is 83 kHz at no load and 23 MHz at 50 mA, against
aims of 100 kHz and 40 MHz. The dynamic pull-up is only 0.7 times the sense
current because a larger one lowers the floor margin, and the 80 um
follower that sets the floor adds about 97 fF at amp_out at no load.

7. Attempts on the phase margin
-------------------------------

Three versions of the compensation were simulated at the typical corner
with 10 mOhm of ESR. None meets 45 degrees at every load, so the stability
and load-step rows stay open.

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

8. Output left high by a slow supply ramp
-----------------------------------------

With a 10 ms supply ramp at no load the output ends 43 mV (typical) to
57 mV (slow corner) above 1.8 V and decays only through the divider. While
the supply is below about 2.5 V the input pair is starved and the pass is
not held off, and with a slow ramp Cc carries too little current to hold
it off either, so vout follows vin past 1.8 V. The 100 us ramp of the
specification does not show it. The fix is open: the pass gate must be held
high until the amplifier has headroom, for example by a supply detector on
the bias block.

9. Simulator settings of the sign-off
-------------------------------------

signoff runs ngspice in HSPICE compatibility mode, as the kit recommends.
In that mode DC sweeps of the whole regulator need gmin stepping at nearly
every point, and gmin stepping reaches the false states of note 2. The
regulation, dropout, quiescent and load-step benches are therefore
transients that start from 0 V. The stability, noise and PSRR benches still
need an operating point, and at some load points none is found without
ngspice errors, so those points give no figure.

10. Feedforward capacitor of the divider
----------------------------------------

The divider carries a feedforward MIM across its upper leg. The stability
bench was run at the typical corner with 1, 3 and 10 pF. Larger values add
1 to 3 degrees of margin between 1 and 30 uA but take 3 to 4 degrees at
50 mA, where the margin is already lowest (10.9 degrees without it, 7.8
with 1 pF, 6.7 with 10 pF at 10 mOhm). 1 pF was kept, and its value is to
be chosen again with the compensation.
