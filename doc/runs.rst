Recorded runs
=============

Runs too long for CI are make targets. Their results are recorded here,
misses included. Every figure is from the schematic netlist.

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
     - 5555 us
     - 0.07 %
     - 1.843 V
   * - ss, 3.0 V, 0 C
     - 7238 us
     - 0.04 %
     - 1.857 V
   * - ff, 5.0 V, 70 C
     - 3646 us
     - 0.11 %
     - 1.842 V

The output enters the band while the supply is still rising, so the settling
time measures the ramp. The output does not overshoot its final value, but
that final value is 43 to 57 mV above 1.8 V. At no load only the divider
can pull vout down once the amplifier wakes up, so the excess decays over
seconds. At the slow corner it is 3.2 % and misses the accuracy limit while
it lasts (design note 8).
