Design review
=============

The plan of Kresta-idle was reviewed three times by reading it against the
specification. Each finding below was worked through by hand or by a short
simulation before it was entered. Rows R1 to R7, N1 and N2 come from the
first review, rows C1 to C5 from the second, and rows F1 to F6 from the
review of the second frequency plan. Rows D1 to D5 come from the
datasheet's runs (``make datasheet``) on the circuit with the drawn blocks
extracted, rows G1 to G5 from the review of the third version of the
plan (recovery, supply edges and the drawn remainder), rows P1 to P6
from the drawing of the pass device, the divider and the macro, and rows V1
to V3 from the minor findings of the fifth version's review that the
repairs of the drawn macro cover, row X1 from a crossing of the
specification's ranges on the macro's extraction, rows X2 and X3 from
the datasheet's conditions, and row L1 from a check of the layouts
against a kit rule that signoff's drc does not hold. A row whose
covering run is not met yet is listed in ``signoff/pending`` with its
figure. Figures below without another source come from the sign-off runs
of ``signoff/krest_idle.toml`` that ``.ci/run`` made on a clean clone, at
commit 69fe365 for the rows up to G3 and at commit 5d34738, with all five
leaves extracted, for rows G4, G5 and P1 to P6. Rows V1 to V3 and X1 cite
the runs of ``signoff/krest_idle.toml``, ``signoff/krest_pass.toml`` and
``signoff/krest_idle_macro.toml`` that ``.ci/run`` made on a clean clone at
commit 2d44420, all of which passed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - With an NMOS input pair, Cc ran to a folding node near vin and had
       to charge to vin minus 2 V through 150 nA, so a 100 us ramp to
       3.6 V overshot to about 3 V.
     - Serious
     - PMOS input pair folded into NMOS sinks. Cc runs from vout to the
       output-side NMOS folding node near 0.45 V and holds about 1.35 V
       at every supply, so an empty Cc acts as a soft start.
     - Rows startup_settling and startup_overshoot at both loads and
       every corner. The 10 ms ramp is ``make ramp-10ms``, recorded in
       ``doc/runs.rst``. With the supply hold-off it leaves the output
       within 6 mV of 1.8 V at no load (design notes 8 and 17).
   * - R2
     - Above gm_c/Cc the path vout, Cc, cascode, amp_out, buffer, pass
       closes a local loop with two integrators, which rings at mid and
       full load.
     - Serious
     - Confirmed in simulation (design note 3). The plan's fix, sense
       current in both sinks, fails as C1 shows. Cd on amp_out through a
       follower whose conductance tracks the load damps the loop. With
       the drawn blocks extracted and the wiring of the undrawn leaves
       estimated, every point has 50.2 degrees or more, least at 3 uA
       (design notes 11 to 18 and 24).
     - Rows phase_margin and phase_margin_gate at 24 points per corner,
       and the load_step rows at 10 mOhm.
   * - R3
     - The light-load margin holds only for a no-load amplifier gain of
       54 to 62 dB with C_amp near 0.1 pF.
     - Serious
     - The mirror load is not cascoded and two 20 um sections set the
       gain. The stability bench prints the gain as ``amp_gain_db`` at
       every point, the no-load gain at iload 0.
     - Row phase_margin at 0, 1 and 3 uA, figure stability.amp_gain_db.
   * - R4
     - Sized for a 1.2 V gate, the pass needed 1.33 V at ss, 0 C and
       3.0 V, above the buffer's floor once body effect was counted.
     - Serious
     - The follower's n-well is tied to its source. The pass is 8 mm at
       0.5 um and carries 50 mA at ss, 0 C and 3.0 V with its gate near
       1.63 V, above the buffer's floor (design notes 5 and 14).
     - Row dropout, figures dropout.gate_v and buffer_floor.floor_v.
   * - R5
     - Weak-inversion sinks and mirrors would add 1.9 % of output error
       at 3 sigma.
     - Minor
     - Sinks and mirror run in strong inversion with 20 um and 40 um
       channels.
     - Row accuracy, 30 samples at three corners.
   * - R6
     - The folding-node pole was only twice the crossover with an NMOS
       pair.
     - Minor
     - Fixed by the PMOS pair of R1 with NMOS cascodes.
     - Row phase_margin.
   * - R7
     - A transient regulation bench would take about 40 minutes of the
       CI time.
     - Minor
     - The regulation bench visits all 15 line and load points in one
       7 ms transient from 0 V, about 17 s of CPU a run. It is not a DC
       sweep, because of the false states of design note 2.
     - The CI time that ``.ci/run`` prints.
   * - N1
     - Amplifier offset alone breaking 3 %.
     - Not adopted
     - The estimate used an older mismatch figure. The kit's combined
       models give 8.2 mV um and 12 mV um, so the input pair's 320 um2
       gives 0.65 mV.
     - Row accuracy.
   * - N2
     - res_xhigh_po has a temperature coefficient that ngspice drops.
     - Not adopted
     - The simulated drift is stated beside the drift from the model's
       tc1. It is not a circuit fault.
     - Row bias_startup at the fast corner, and the datasheet's plot of
       the core current against temperature with and without tc1.
   * - C1
     - Sense current in the sinks flows through the PMOS mirror, so the
       gain falls at full load and the mirror's mismatch and drain
       voltage difference exceed what the 100 nA pair can steer.
     - Serious
     - Confirmed with a stand-in buffer (design note 1). With 1/50 of the
       sense current in each sink the regulator lost regulation at 50 mA in a transient and had a
       latched DC state with the pass fully on. The share was removed.
       The suggested regulated cascode was analysed and not built: its
       own loop has the pole gm_c/Cc, so it cannot lower the folding
       node's impedance above that frequency. With the damping in place
       sense_amp sets only the follower's tail, at most one bias unit,
       and no share reaches the sinks or the mirror.
     - Design note 1, rows regulation, accuracy, accuracy_high,
       accuracy_low and short_recovery.
   * - C2
     - The loop through sense_amp, the sinks and the mirror bypasses
       vout, so a probe at vout cannot see it.
     - Serious
     - Confirmed with the stand-in buffer while the share was in: the
       gate probe read -22 to -40
       degrees at 1 and 10 mA where the vout probe read 80 to 108. The
       share is removed, and the gate probe stays as a row of its own.
     - Row phase_margin_gate.
   * - C3
     - Whole-circuit rows run on the schematic leaves, and drawn leaves
       lose their estimated wire loads.
     - Serious
     - The amplifier, buffer and bias are drawn. Each has its layout key
       in ``signoff/krest_idle.toml``, so every whole-circuit bench
       simulates its extracted netlist and a missing layout fails the
       run. Their ``* wire loads`` lines are gone. The pass device and
       divider stay schematic with their estimated loads.
     - Every whole-circuit row, whose figures name the netlist that made
       them. Layout fault layout_bias_injector_open.
   * - C4
     - A 3-sigma of an error magnitude folds negative errors onto
       positive ones and passes a spread beyond 3 %.
     - Serious
     - The regulation bench prints the signed highest and lowest error,
       held to plus and minus 3 % at 3 sigma by rows of the project's
       own.
     - Rows accuracy_high and accuracy_low.
   * - C5
     - At 300 mOhm the ESR zero lies below the full-load crossover, so
       the pass-gate pole must sit near 40 MHz.
     - Serious
     - Not fixed in the buffer. Its gate pole is 18 MHz at 50 mA with the
       8 mm pass. The damping holds the full-load crossover at 250 kHz
       or less, so the pole need no longer sit near 40 MHz. The
       full-load margin at 300 mOhm reads 78.1 degrees or more at the
       three corners and 81.8 degrees or more at the crossings of
       ``doc/runs.rst``.
     - Row phase_margin at 300 mOhm, figure buffer_step.gate_pole_mhz.
   * - F1
     - Load-dependent bias of the amplifier (the plan's mechanism (a)) needs
       a cascode share near load/1700, leaves weak inversion long before
       50 mA and still gives about 21 degrees there.
     - Serious
     - Not used. The amplifier's tail, sinks and mirror stay static.
     - Rows phase_margin and phase_margin_gate at 24 points and every
       corner.
   * - F2
     - A sense share in devices sized for 0.1 to 0.2 uA carries 25 to 100
       times their current, and the regulator latches with vout at vin.
     - Serious
     - No share in static devices. sense_amp sets only the damping
       follower's tail, clamped at one bias unit.
     - Rows regulation and dropout at every corner, row short_recovery.
   * - F3
     - With damping on amp_out, amp_out's 170 nA cannot move Cd, so
       start-up ends with vout at vin and the 50 to 0 mA step overshoots.
     - Serious
     - Confirmed with ideal elements (design note 11). The damping current
       is clamped below the amplifier's own drive, a pull-up boost and a
       linear pull-down boost drive amp_out during large moves and are
       idle in regulation, and a current limit keeps a short from
       saturating the loop (design notes 11 to 16).
     - Rows startup_settling and startup_overshoot at both loads, rows
       undershoot and overshoot at both ESRs, row short_recovery at both
       loads, all at every corner.
   * - F4
     - A load-dependent share moves the DC gain and offset with the load
       and costs about 3 % of output error at 50 mA.
     - Serious
     - Not used. The damping has no DC path to amp_out. The replica
       cascodes that the boosts sense take a tenth of each folding node's
       current in matched pairs.
     - Rows accuracy, accuracy_high and accuracy_low, 30 samples at three
       corners.
   * - F5
     - A tail share removes the Cc soft start, so the pass runs to its own
       limit in start-up.
     - Serious
     - The tail stays static. The pull-down boost senses the two cascode
       currents, which the soft start keeps equal, so it stays idle then.
     - Rows startup_settling and startup_overshoot at both loads and
       every corner.
   * - F6
     - A transient operating point with a supply ramp left a 50 mA load
       unapplied while fb read 1.2 V, and the margin read 44 degrees
       instead of 8.
     - Minor
     - The stability, noise and PSRR benches use the transient operating
       point without a ramp from 10 mA up and the ordinary one with node
       guesses below, and print fb, the pass gate and the supply current
       of the state that they analyse.
     - Figures op_fb_v, op_gate_v and op_supply_ua of benches stability,
       noise and psrr at every point.
   * - D1
     - A supply step from 3.0 to 5.0 V in 1 us at no load lifted vout by
       225 mV at the typical corner, and vout stayed near 2.03 V, because
       only the divider discharges the 1 uF capacitor. At 10 mA the step
       was 241 mV.
     - Serious
     - Fixed by the supply-edge couplings and the overshoot guard of G1
       and G3 (design notes 26 and 27).
     - Rows line_rise_mv, line_dip_mv and line_left_mv at every corner,
       and the datasheet run line_step at no load and 10 mA.
   * - D2
     - After a 0 to 50 mA step at 10 mOhm, vout rang near 300 kHz for
       about 40 us, with its first peak 70 mV above the level before the
       step. The overshoot row judges the 50 to 0 mA step only.
     - Serious
     - Fixed by the floating restoring drive of G2 (design notes 28 and
       29). vout no longer returns above its level at the step at any
       corner or ESR.
     - Rows load_step_ring_mv and load_step_settle_us at both ESR limits
       and every corner, and the datasheet run load_step_wave.
   * - D3
     - The quiescent bench averaged the supply current 2 to 3 ms after
       start-up, while the output capacitor still fed the divider, and
       read 0.70 uA against 0.95 uA settled.
     - Minor
     - The bench averages over the tenth millisecond and subtracts the
       current at the output pin (design note 20).
     - Row ground_current, and the datasheet's ground current curve.
   * - D4
     - At the slow corner and 50 mA the output leaves regulation near a
       2.80 V supply and falls towards 0 V instead of following the
       supply.
     - Minor
     - None. The bench's load is an ideal 50 mA current sink, which
       holds its current whatever vout, so once the pass cannot carry
       50 mA the output must collapse. The datasheet run adds a 36 Ohm
       resistive load to tell that part apart. With it the output falls
       20 mV below its level at 3.6 V at 2.64 V (typical) and 2.80 V
       (slow), as with 50 mA, and then falls to about 0.3 V near 2.2 V
       instead of following the supply, so the sink is not the whole
       cause, and what turns the pass off there is not isolated. The
       supply lies below the specification's 3.0 V minimum there, and
       the datasheet states the supply at which the output falls 20 mV
       with both loads.
     - Datasheet run dropout_curve at the slow and typical corners, with
       the current sinks and with 36 Ohm.
   * - D5
     - At 3 mA the stability bench's operating point prints a singular
       matrix at the divider and falls back to gmin stepping.
     - Minor
     - None needed. The state that it reaches regulates, and the bench
       prints fb (1.1994 V at the typical corner) for every point.
     - Figure stability.op_fb_v at 3 mA.
   * - G1
     - After a 50 to 0 mA release or a 3.0 to 5.0 V step at no load,
       vout sat 40 to 200 mV high with the pass off, and a guard driven
       by the pull-up boost would see a rising output, not a high one.
     - Serious
     - An NMOS guard of 150 um discharges vout with 1.05 to 2.1 mA. The
       plan's threshold from the replica ratio was simulated and not
       built: a ratio of 1.2 is 46 mV at vout, not 21 mV, and the ratio
       spreads 23 % at 3 sigma in regulation. The guard reads amp_out
       against vin instead, where the mirror compares both branches at
       the amplifier's full gain (design note 26). It adds 4.4 nA at no
       load, and 1 ms after the release vout is at most 2.0 mV from its
       earlier level.
     - Rows release_left_mv and line_left_mv at every corner,
       ground_current, accuracy, accuracy_high and accuracy_low with 30
       samples, startup and short_recovery.
   * - G2
     - The damping follower's 40 nA clamp let Cd drop out in the full
       swing after the 0 to 50 mA step, so vout rang, and Cd's charge
       then held fb 37 mV low for over 100 us.
     - Serious
     - The currents into amp_out showed Cd carrying the follower's
       clamped tail (design note 28). The plan's drive to ground raised
       the undershoot to 255 mV in an ideal trial, so the drive floats
       across Cd: it pushes about sense_amp / 50 into the damp node and
       pulls 0.83 of it from amp_out, switched by a pair of its own
       (design note 29). The settling is at most 34.5 us and the
       undershoot at most 87.3 mV.
     - Rows load_step_ring_mv and load_step_settle_us at both ESR limits,
       undershoot, overshoot, startup and short_recovery, every corner.
   * - G3
     - A capacitor into an unbiased diode has a dead zone, and falling
       edges were not handled.
     - Serious
     - The main cause was vcasn moving 130 mV on each edge, so the
       cascode gates now see it through an 8 us low-pass. A detector
       biased at 2.5 nA on a 0.25 pF gate capacitor, with its standing
       copies cancelled, lifts amp_out 1 to 1 on rising edges and pulls
       it down 1 to 4 on falling ones, its node clamped near 0.3 V inside
       a ring of p-tap (design note 27).
     - Rows line_rise_mv and line_dip_mv at no load and 10 mA, every
       corner, and the stability rows at 72 points.
   * - G4
     - The least margin, 46.7 degrees at 10 uA, was smaller than drawing
       the pass and divider will cost.
     - Serious
     - The top loaded the gate with 0.5 pF and fb with 0.2 pF, and the
       damping follower's tail became sense_amp / 100 (design note 24).
       On the drawn pass the light-load sense current fell and the least
       margin with it (row P3), so the tail is now sense_amp / 54
       (design note 36). The least margin over the 72 points is then
       51.1 degrees at vout and 48.3 degrees at the gate probe, both at
       the typical corner and 3 uA.
     - Rows phase_margin and phase_margin_gate at 72 points on the five
       extracted leaves in the sign-off run.
   * - G5
     - An extracted divider drawn in many segments would defeat the
       operating-point nodesets of the light-load benches.
     - Serious
     - Each unit is one straight bar with its ends labelled, and Magic
       extracts one device a unit with the inner nets u1, l1, l2 and l3.
       The nodesets now name those nets, since the heads inside the
       schematic's units that they named before are gone (design note 38).
     - Stability at 72 valued points, noise and psrr at three corners, on
       the drawn divider in the sign-off run.
   * - P1
     - Each sense current is 1/1000 of the pass current only with its
       drain at vout. In the regulator the sense drains sit 0.8 to 1.1 V
       further from vin, and the ratio reads 0.70 to 0.91.
     - Moderate
     - Each receiving block holds its sense drain at vout's level, and
       the ratios read 0.999 to 1.002 at 1 and 50 mA at every corner
       (design notes 34 and 40).
     - Rows ratio_buffer and ratio_amp of ``signoff/krest_pass.toml``, with
       the drain levels that the regulator gives at each corner.
   * - P2
     - 2000 fingers of 4 x 0.5 um leak 368 nA at the fast corner with the
       gate at the buffer's highest level, more than the divider draws,
       so the output sat 5 mV high at no load with no loop gain.
     - Serious
     - The fingers are drawn at L = 0.55 um, which leaks 128 nA there
       (design note 35).
     - Row phase_margin at the fast corner and no load, which reads no
       value while the loop has no gain, and row ground_current.
   * - P3
     - The drawn pass gives less sense current at light load than the
       schematic did, so the damping tail fell and the least margin with
       it, to 41.8 degrees at 3 uA.
     - Serious
     - The follower's tail is sense_amp / 54 instead of / 100 (design
       note 36).
     - Rows phase_margin and phase_margin_gate at 72 points.
   * - P4
     - The gate and vout of the drawn array carry more wiring than the
       top's estimate: about 1.05 pF from the gate to vin and 0.42 pF to
       vout, against 0.5 pF on the gate.
     - Moderate
     - The estimate is gone from the top, and every whole-circuit bench
       simulates the extracted array with its fingers merged (design
       note 37). The wiring between leaves measures 11 to 39 fF a net in
       the macro's extraction (design note 39).
     - Every whole-circuit row, and row macro_regulation of
       ``signoff/krest_idle_macro.toml`` on the extracted macro.
   * - P5
     - The divider's ratio sets the output, and its units are 414 um long
       bars whose mismatch the accuracy budget allows 0.5 % of.
     - Moderate
     - Six equal bars interleaved L U L L U L about the centre, a dummy
       at each end. The 3-sigma error is -0.18 to +0.26 % at every corner
       (design note 38).
     - Row divider_ratio of ``signoff/krest_divider.toml``, 30 samples at
       every corner.
   * - P6
     - The top's wire loads are ideal capacitors, which the macro's LVS
       against the top refuses.
     - Minor
     - They are removed now that the wiring between leaves is drawn and
       extracted (design note 39).
     - LVS of ``signoff/krest_idle_macro.toml``.
   * - V1
     - Holding the sense drains at vout takes each sense current down to
       its share, up to 1/0.7 less than before. Every figure scaled by a
       sense current moves with it: the damping tail and the light-load
       margin (39.6 degrees at 3 uA with an ideal holder), the buffer's
       pull-up at 50 mA, and the current limit's trip, which would rise
       towards 290 mA and near the metal's 0.35 A at 70 C.
     - Serious
     - The damping follower's tail is 6.5 um wide instead of 2.8 um, and
       the limit's chain is four devices instead of six, so that it trips
       at 184 to 228 mA at 5.0 V over the corners. The holders' draw is
       tied to the pass drain, so that the loop break at vout sees it on
       the pass side (design notes 40 and 42).
     - Rows phase_margin and phase_margin_gate at 72 points (least 55.0
       and 71.0 degrees), load_step's rows, short_recovery, and
       limit_trip_ma and limit_collapsed_ma at every corner.
   * - V2
     - The amplifier's no-load gain reads 52.9 dB at the slow corner and
       41.5 dB at the fast one, below the plan's window of 54 to 62 dB.
     - Minor
     - None needed. At the fast corner the output cascode's impact
       ionisation and the mirror's output device near saturation lower
       the output resistance, and at the slow corner the pair's
       transconductance is lower. The output error that the gain leaves is
       at most 0.27 %, within its 0.5 % share of the error budget (design
       note 41).
     - The model's gain and offset at every corner (row model_agreement's
       bench), and rows regulation and accuracy.
   * - V3
     - The no-load budget must count the sense drain holders, which are
       new devices in the amplifier and the buffer.
     - Minor
     - None needed. Each holder's reference draws a quarter of its sense
       current, which is some 0.05 nA at no load, and the no-load ground
       current reads 0.969 uA at the typical corner against 2 uA.
     - Row ground_current, and macro_ground_current of
       ``signoff/krest_idle_macro.toml`` at every corner.
   * - X1
     - With slow devices at 3.0 V and 70 C the macro's margin read
       44.4 degrees at 2 uA, where the damping tail is weakest.
     - Minor
     - A 70 to 140 pA tail floor (design note 46).
     - Row macro_phase_margin_slow_hot, and ``make crossings``.
   * - X2
     - The undershoot rows step the load 1.1 ms after start-up, while the
       damp node, with a tail of 70 to 140 pA at no load, still drifts for
       some 30 ms, from 4.48 V to 3.94 V at the fast corner on the five
       leaves. Stepped from the no-load operating point, the macro's
       extraction dips 90.9 mV at the fast corner and 10 mOhm, against
       72.3 mV in its row.
     - Minor
     - None, since the dip stays inside 150 mV. The datasheet names the
       step's start and says that a step after a long idle dips further.
     - Rows undershoot and macro_undershoot cover the step 1.1 ms after
       start-up. No row steps from the operating point. The figures
       of the failing case come from ``signoff sim`` runs at commit
       6dafece of two decks that the project does not keep, one that
       idles 30 ms at no load on the five leaves and one that steps the
       macro's extraction from the operating point.
   * - X3
     - The 50 mA line-step figures of the datasheet come from the five
       leaf extractions. On the macro's extraction, at the slow corner,
       the output dips 103.6 mV at 50 mA, against 68 mV on the leaves.
     - Minor
     - None, since the dip stays inside 150 mV. The datasheet says that
       its figures are on the leaves and that the macro dips further.
     - No row covers the line step at 50 mA. The macro's figure comes
       from one ``signoff sim`` run at commit 6dafece of
       ``benches/line_step.sp`` on the macro's extraction, and the
       leaves' figure from the datasheet's run at commit 2d44420.
   * - L1
     - The buffer's guard rings leave the tap at seven outer corners
       outside nsdm and psdm, 0.125 um squares against the kit's rule
       n/psdm.9, and the macro holds the same seven. Neither of signoff's
       rule decks reports them.
     - Major
     - The ring script orders each side's box before it grows the
       implant (design note 47).
     - ``make implants`` in ``.ci/run`` checks all five leaves and the
       macro, and the fault ``layout_buffer_ring_implant_short`` of
       ``signoff/krest_buffer.toml`` plants the unordered ring.
