Design review
=============

The plan of rampart-lna was reviewed before any circuit was drawn, by reading
it against the specification and the locked limits and working concrete cases
by hand. A second reading of the plan added DR12, and a review of the revised
plan (push-pull follower, MOS replica biases, drawn core) added DR13 to DR19.
Every finding below was fixed in the plan, and each names the bench or run that
covers it. The last column says whether that run has been made and gives its
figure. For DR1 to DR11, "signoff run" means ``signoff run
signoff/rampart.toml`` of the first cut on its schematic netlists. For DR12 to
DR19, "signoff run" means ``signoff run signoff/rampart.toml`` and "crossings
run" ``signoff run signoff/rampart_crossings.toml`` of the present sources,
with lna_core extracted from its layout.

Severity is *high* where the case breaks a binding limit, *medium* where it
voids a measurement or eats most of a margin, and *low* where it costs a
fraction of a margin.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 14 14

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run made
   * - DR1
     - At ss_cold, sel0 and -24 dBm at 1 GHz the stage's peak signal current
       (gm1 + gm3 times 14.1 mV, about 1.1 mA) exceeded the 0.64 mA left in
       the cascode M2 with vcm at 0.66 V and RD 10 % high, so M2 cut off on
       the peaks and the stage compressed by almost 1 dB.
     - high
     - M2 carries at least 1.3 times the peak signal current at every corner.
       RD is near 270 ohm, so M2 carries about 2.2 mA of M1's 5 mA at tt.
     - p1db at ss_cold; the operating-point figures of the core bench
     - signoff run, schematic: row dr1_m2_current holds 1.38 at ss_cold (2.43 at ff_cold), and p1db reads -18.4 dBm at ss_cold
   * - DR2
     - A short-channel M4 needed about 0.74 V of VGS at ss_cold, which put
       s4 near 0.24 V and pushed the sink M5 into triode at the bottom of the
       swing.
     - high
     - M4 has L of 0.5 um or more, VGS4 stays under 0.55 V at ss_cold and s4
       sits at 0.4 V or more.
     - p1db at ss_cold; core_vgs4_v and core_vs4_v of the core bench
     - signoff run, schematic: VGS4 0.545 V and s4 at 0.409 V at ss_cold (rows dr2_vgs4, dr2_vs4), p1db -18.4 dBm at ss_cold
   * - DR3
     - vcm is made from iref through rppd and moves with the resistor corner.
       At 0.54 V (bcs passives) the room below the output swing fell short,
       and at 0.66 V (wcs) the margin that DR1 needs was gone.
     - medium
     - Every headroom budget is held over the range that vcm reaches, and
       the block benches also run at the crossings. vcm is now vb2 less a
       follower's VGS plus about 100 uA through a short rppd, so only 0.22
       to 0.29 V of it follows the sheet corner (0.578 to 0.680 V over the
       corners and crossings).
     - signoff/rampart_crossings.toml; ``make crossings``; p1db at ss_cold
     - signoff runs at commit 2fd1e89: every headroom row met at the four
       corners and five crossings, p1db -19.37 dBm at ss_cold; the range is
       recorded against the plan's budget in signoff/pending
   * - DR4
     - With the inputs open at ff_cold, high-pass corners of C1, C3 and C4
       only a decade apart left 45 to 51 degrees below the band.
     - medium
     - C4's corner is placed about 30 times below those of C1 and C3.
     - loops, pm_feedback_deg at every corner
     - signoff run, schematic: pm_feedback_deg 66.4 degrees at ss_cold and 69.9 at ff_cold, both crossings of every setting counted
   * - DR5
     - RC carries no DC, so for common mode the output was loaded by RD or
       the ladder alone. The feedback loop's common-mode gain then reached
       1.1 to 1.5 with 50 ohm sources and kept only 32 to 40 degrees with the
       inputs open.
     - high
     - Ccm (cap_cmim) from the midpoint cm to vss makes RC load the common
       mode at RF. The loop bench breaks both C4 paths in phase as well as in
       antiphase and reports the worse.
     - loops, pm_feedback_deg in common mode
     - signoff run, schematic: common-mode feedback loop 67.2 degrees at ss_cold, 70.6 at tt
   * - DR6
     - The first gain chain left out the cascode split, the C1 and C3
       dividers against Miller-multiplied gates and the follower's loading,
       and gave 12 to 16 dB at ss_hot and 2.5 GHz against the 16 dB limit.
     - high
     - Every loss is in the chain. C1, C3 and CF are 10 times the gate
       capacitance they drive, the stage output node carries 100 fF or less,
       and the output follower is an isolated NMOS.
     - ac, gain_max_db at ss_hot
     - signoff run, schematic: gain_max_db 16.68 dB at tt but 15.06 dB at ss_hot, so the row is open; the core side of sp carries about 205 fF against 100 fF
   * - DR7
     - The ladder taps' poles gave 0.8 to 1.8 dB of step error at 2.5 GHz on
       the ss corners.
     - high
     - Each ladder resistor has a capacitor across it in the same ratio, and
       the ladder output node carries 100 fF or less.
     - steps at every corner; steps_mismatch over 30 samples
     - signoff run, schematic: step_error_db 0.70 dB at ss_hot, 0.32 dB worst of 30 samples at tt; the ladder output node carries 79 fF
   * - DR8
     - With the inputs open, the differential loop crossed near 5 GHz with the
       output pole at 4.5 GHz and kept 27 to 34 degrees.
     - high
     - The output, cascode-node and s4 poles together cost at most 45 degrees
       at the crossing. A phase-lead capacitor across R2 is allowed.
     - loops, pm_feedback_deg differential
     - signoff run, schematic: differential loop 66.4 degrees at ss_cold, crossing at 3.2 GHz
   * - DR9
     - A common-mode loop with 35 dB of gain crossed between the pole and
       zero of the ladder coupling capacitor CL and kept 46 to 49 degrees.
     - medium
     - The common-mode loop gain is kept near 20 dB with its dominant pole at
       the OTA output, so it crosses below 3 MHz.
     - loops, pm_cm_deg
     - signoff run, schematic: pm_cm_deg 54.8 degrees at ss_cold, crossing below 0.3 MHz at every corner; the loop gain is 31.8 dB at tt, above the 20 dB aim, and is listed as open
   * - DR10
     - With 50 ohm sources the feedback loop never reaches unity gain, so a
       phase-margin measure failed and voided the run. A gain taken against
       the source voltage read 6 dB low, and a noise figure counting one
       source resistor, or both at 105 C, read 3 dB high or 0.8 dB low.
     - medium
     - Gains are taken at the pins. The noise figure counts both 50 ohm
       resistors at 290 K. A loop that never reaches unity gain reports 180
       degrees with zero crossings.
     - unit tests of the measurements in tests/
     - tests/ run in make check: known-answer tests of the gain, noise figure, loop-gain and margin measures, 180 degrees with no crossing included
   * - DR11
     - The widths that 75 mS of transconductance needs put about 1 pF on each
       pin, which gave S11 of -8.8 dB at 2.5 GHz.
     - medium
     - The pin capacitance stays under 0.7 pF. M3 runs at minimum L and a
       higher overdrive than M1, and most of the transconductance comes from
       M1.
     - ac, s11_worst_db at every corner; core_cin_ff of the core bench
     - signoff run, schematic: row dr11_pin_capacitance holds 571 fF at ss_hot, and s11_worst_db is -11.1 dB at ss_hot
   * - DR12
     - The gain, S11 and noise rows bind with the extracted core, but the
       whole-amplifier benches simulate the netlists built from the
       schematics. Layout that adds 100 fF at sp would cost about 1.2 dB more
       at ss_hot and 2.5 GHz, and gain_max would still pass on the
       schematic.
     - high
     - Once lna_core is drawn, its entry in signoff/rampart.toml takes the
       layout with extracted capacitance, so every whole-amplifier bench
       simulates the extracted core at every corner, and a missing extraction
       fails the run. Until then the layout is an open item in
       signoff/pending.
     - every whole-amplifier row of signoff/rampart.toml and
       signoff/rampart_crossings.toml, through the ``layout`` and
       ``extracted`` keys of lna_core
     - signoff runs of signoff/rampart.toml and signoff/rampart_crossings.toml at commit 2fd1e89, extracted core: every row met at the four corners and five crossings, both SIGNOFF PASS
   * - DR13
     - The push-pull sink M7 saturates near 0.28 V at ss_cold, so an output
       at 0.32 V left 0.04 V. With vbf made by a current through rppd, ss MOS
       with bcs passives at -40 C put the output at 0.22 V and M7 in triode
       before any signal.
     - high
     - vbf comes from a MOS replica of the follower (a copy of M6 over a
       copy of M7 at vbs), so the output sits at M7's saturation voltage plus
       0.1 V or more at every corner and crossing.
     - row dr13_m7_spare (headroom bench) at every corner and crossing; p1db
       at the crossings
     - signoff run and crossings run: dr13_m7_spare 0.140 V worst (ss_cold, ss_bcs_cold)
   * - DR14
     - vb2 came from M2's replica over rppd, so at ss MOS with bcs passives,
       1.08 V and 105 C the cascode node x sat at 0.197 V against M1's
       saturation voltage of 0.212 V.
     - high
     - vb2 comes from M2's replica over a stack of triode NMOS with their
       gates on vb2, so x holds 0.05 V or more over M1's saturation voltage
       at every corner and crossing.
     - row dr14_x_spare (headroom bench) at every corner and crossing
     - signoff runs at commit 2fd1e89: dr14_x_spare 0.052 V worst (ff_cold); crossings run 0.057 V (ss_bcs_cold)
   * - DR15
     - The push-pull trial measured only 15.89 dB of least gain at ss MOS
       with bcs passives, 1.08 V and 105 C on the schematic, about 15.4 dB
       once extracted.
     - high
     - The crossing is a row of its own with the specification's limit. The
       push-pull sink and the MOS replicas of DR13 and DR14 are built, and
       the core's layout keeps its wiring low at sp.
     - row gain_max of signoff/rampart_crossings.toml
     - signoff runs at commit 2fd1e89: gain_max 16.50 dB at ss_bcs_hot (crossings), 17.20 dB at ss_hot
   * - DR16
     - The crossing rows held only ac, noise and steps, so M7's and M2's
       headroom and p1db at the crossings were in no row, and vcm reached
       0.532 and 0.667 V against the 0.54 to 0.66 V that the budgets assumed.
     - medium
     - The crossings configuration holds p1db, the headroom rows (M7's
       spare, x over M1's saturation voltage, M2's drain-source voltage at the
       trough of a -24 dBm swing over its saturation voltage) and the core's
       review rules; ``make crossings`` runs loops, start-up and the block
       benches there and records them in doc/crossings.md.
     - signoff/rampart_crossings.toml; ``make crossings``
     - crossings run at commit 2fd1e89: dr16_m2_trough 0.003 V at ff_bcs_hot after vcm was made to follow the sheet corner less (doc/failures/vcm-sheet-corner.md), dr2_vs4 0.432 V and dr11 699.3 fF met; make crossings figures in doc/crossings.md
   * - DR17
     - The core bench probed @m...[ids], [gm] and [vgs] of the core's
       devices, which the extraction renumbers, so its four rows would have
       found no device.
     - medium
     - The core and headroom benches take their figures from net voltages,
       from bench copies of M1, M2, M3 and RD driven by the core's own nets,
       and from bench currents.
     - benches/core.sp and benches/headroom.sp on the extracted core
     - signoff run at commit 2fd1e89 on the extracted core: dr1 1.43, dr2 0.546 V and 0.413 V, dr11 609 fF, all met
   * - DR18
     - R2 ten times too large moves the gain by tenths of a dB, and a model
       fitted to the faulty blocks follows it, so the model's row could not
       catch that planted fault.
     - medium
     - The circuit fault inside lna_core exchanges the OTA's inputs, in the
       schematic and in the layout, and is caught by the function row. The
       model's fault is a slip that the fitted blocks cannot see (C7 from the
       same side), and comes with the model.
     - [[fault]] entries of signoff/rampart.toml
     - signoff run of signoff/rampart.toml at commit 2fd1e89: fault_circuit
       caught by spec:function (-27.2 dB at ff_cold), fault_circuit_model
       (tests/faults/top_c7_same_side.patch) caught by spec:model_gain (error
       10.2 to 10.7 dB at the four corners, against 0.00 to 0.02 dB without it)
   * - DR19
     - Magic writes one transistor a finger, about 600 in the core against
       17, and the p1db bench could take ten times as long on the extraction.
     - medium
     - One extracted p1db run is timed first. The rows simulate Magic's
       extraction with each transistor's fingers merged into one kit device
       (layout/merge_fingers.py), which keeps all of Magic's capacitance and
       matches the schematic.
     - the time of one p1db run; the time of .ci/run
     - Magic's finger-by-finger extraction: p1db 9 min 44 s at ss_cold; merged: 70 s
