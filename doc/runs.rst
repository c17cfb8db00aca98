Recorded runs
=============

Runs too long for CI are make targets. Their results are recorded here,
misses included. Every figure below comes from ``make ramp-10ms`` and
``make crossings`` at commit f2f3b80, with the five leaves simulated from
their extracted layouts and the pass device's fingers merged. The two
targets ran one after the other while ``make datasheet`` shared the
machine, and neither met a time limit.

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
     - 6498 us
     - 0.90 %
     - 1.8011 V
   * - ss, 3.0 V, 0 C
     - 8168 us
     - 0.66 %
     - 1.8016 V
   * - ff, 5.0 V, 70 C
     - 4465 us
     - 1.04 %
     - 1.8044 V

The output enters the band while the supply is still rising, so the
settling time measures the ramp, and the start-up settling row is missed
by design here. The supply hold-off in the amplifier keeps the pass off
until the input pair has headroom, so the output ends within 5 mV of
1.8 V at every corner. Before the hold-off it ended 43 to 57 mV high
(design notes 8 and 17). The overshoot reads 0.66 to 1.04 % where it read
0.03 to 0.09 % before the guard, because the output peaks some
millivolts high at the end of the soft start and the guard brings it
back (design note 31). It read 0.44 to 0.74 % before the pass device and
divider were drawn.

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
     - 0.24 %
     - 89.2 deg
     - 68.5 deg
     - 85.1 deg
     - 45.5 dB
   * - ff, 3.0 V, 0 C
     - 0.21 %
     - 76.4 deg
     - 71.0 deg
     - 90.3 deg
     - 54.3 dB

Every figure meets its row. The probe at the pass gate reads 76.4 deg or
more at the same points.
