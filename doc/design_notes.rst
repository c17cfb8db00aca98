Design notes
============

Each note records a failure met while the regulator was built, with its
cause and its fix. Figures name the bench and corner that gave them.

1. Sense current in the amplifier's sinks
-----------------------------------------

The first amplifier mirrored 1/50 of sense_amp into each NMOS sink, as the
plan asked, to raise the cascodes' transconductance with the load. In a
0 to 50 mA load step at the typical corner the output then wandered between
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
stepping and source stepping both reach them.

Every whole-regulator deck now guesses the divider's inner nodes, the pass
gate and amp_out, checks fb after the operating point, retries with source
stepping alone, and prints no figure where neither attempt gives a valid
state, so the row fails instead of reading a false figure. Later analyses
in a deck start from the valid solution. The regulation bench steps its
load finely in one DC sweep, so that each point starts from the last.

3. Underdamped local loop through Cc
------------------------------------

Without the sense share the cascode carries a static 100 nA, and the pole
gm_c/Cc of the Cc path sits near 55 kHz for 10 pF. At 1 mA and above the
local loop crosses unity far above it, as two integrators. The stability
bench at the typical corner and 10 mOhm reads 19.8 degrees at 1 mA, 10.9 at
10 mA and 10.6 at 50 mA. A 10 mA step from 50 mA, run once at the typical
corner with an earlier cut of the buffer, rang at about 525 kHz and lost
about half its amplitude each half period. The fix needs a Cc path whose
bandwidth follows the load while the mirror's current stays static. It is
open, and the stability and load-step rows that miss are pending.

4. Amplifier gain at the fast corner
------------------------------------

The no-load gain is 55.8 dB at the typical corner and 55.2 dB at the slow
one, but 41.1 dB at the fast corner (ff, 70 C). It misses the 54 dB floor
that the light-load margin and the 0.5 % gain share of the error budget
assume. The regulation error at the fast corner is still 0.26 %. The cause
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
