Recorded runs
=============

Runs too long for CI are make targets. Their results are recorded here,
misses included. Every figure below comes from ``make ramp-10ms`` and
``make crossings`` at commit 2d44420, with the five leaves simulated from
their extracted layouts and the pass device's fingers merged, and the
macro from its own extraction where the table says so. The two targets
ran one after the other while ``make datasheet`` shared the machine, and
neither met a time limit.

10 ms supply ramp
-----------------

``make ramp-10ms`` runs the start-up bench with the supply ramping from 0 V
to vdd in 10 ms instead of 100 us, at no load, and reads vout 1.4 ms after
the end of the ramp.

.. list-table::
   :header-rows: 1

   * - Corner
     - Time into the 5 % band
     - Overshoot above the final value
     - vout at the end
   * - tt, 3.6 V, 27 C
     - 6495 us
     - 1.30 %
     - 1.8013 V
   * - ss, 3.0 V, 0 C
     - 8161 us
     - 1.13 %
     - 1.8003 V
   * - ff, 5.0 V, 70 C
     - 4466 us
     - 1.46 %
     - 1.8046 V

The output enters the band while the supply is still rising, so the
settling time measures the ramp, and the start-up settling row is missed
by design here. The supply hold-off in the amplifier keeps the pass off
until the input pair has headroom, so the output ends within 5 mV of
1.8 V at every corner (design notes 8 and 17). At the end of the soft
start the output peaks 1.1 to 1.5 % above its final value, and the guard
brings it back (design notes 31 and 46).

Crossings
---------

``make crossings`` runs the regulation bench and the stability bench at no
load and 50 mA, at both ESR limits, where the specification's ranges cross:
slow devices at 5.0 V and 70 C, and fast devices at 3.0 V and 0 C.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Output error
     - Margin at vout, no load
     - Margin at vout, 50 mA, 10 mOhm
     - Margin at vout, 50 mA, 300 mOhm
     - No-load amplifier gain
   * - ss, 5.0 V, 70 C
     - 0.26 %
     - 84.2 deg
     - 69.3 deg
     - 85.3 deg
     - 45.5 dB
   * - ff, 3.0 V, 0 C
     - 0.20 %
     - 77.6 deg
     - 71.9 deg
     - 90.6 deg
     - 54.3 dB

Every figure meets its row. The probe at the pass gate reads 77.6 deg or
more at the same points.

The target also runs the light loads with slow devices and passives at
3.0 V and 70 C, where the margin is least, on the five leaves with both
probes and on the macro's own extraction with the probe at vout
(bench ``macro_stability``). The table gives the least margin over both
ESR limits at each load.

.. list-table::
   :header-rows: 1

   * - Load
     - Leaves, probe at vout
     - Leaves, probe at the gate
     - Macro, probe at vout
   * - 0
     - 83.0 deg
     - 82.9 deg
     - 82.5 deg
   * - 1 uA
     - 74.2 deg
     - 72.5 deg
     - 72.1 deg
   * - 1.5 uA
     - 71.5 deg
     - 68.6 deg
     - 69.1 deg
   * - 1.75 uA
     - not run
     - not run
     - 68.2 deg
   * - 2 uA
     - 70.1 deg
     - 66.2 deg
     - 67.5 deg
   * - 2.25 uA
     - not run
     - not run
     - 67.2 deg
   * - 2.5 uA
     - 69.7 deg
     - 64.9 deg
     - 67.1 deg
   * - 3 uA
     - 70.0 deg
     - 64.5 deg
     - 67.3 deg
   * - 4 uA
     - 71.9 deg
     - 65.2 deg
     - 69.1 deg

Every figure meets the 45 deg of the stability rows and of the macro's
row macro_phase_margin_slow_hot (design note 46).
