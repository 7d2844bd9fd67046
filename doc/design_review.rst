Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the
plan. They worked concrete cases by hand from the kit's model files and ran no simulation. The
plan was fixed before the first circuit was written, and no requirement was eased. DR9 to DR13
came from the same reading of the model's part of the plan. A second
reading of the plan, also by hand, added the cases R1 to R3, which held for the plan and are
fixed in the first circuit.

The first cut was then read netlist by netlist and simulated on the project's benches and on
short decks at conditions the benches did not reach. That review added R4 to R9. Each case was
rerun here before its fix, and the fix is covered by the row or run named beside it.

The built design was reviewed the same way, and its light-load dynamics were planned again. R10
to R13 are cases seen in that review, and DR14 to DR20 came from a reading of the revised plan
by hand. R10 to R13 were rerun here before any change: 3 of 30 samples at typ and 6 of 30 at
slow failed the release's settle check, the wake-up dipped 284, 271 and 307 mV at typ, slow and
fast, a clone of the last landing stopped at ``make typ`` for want of the core's GDS, and the
well bench put NW 19.9 mV past NA at ss, 70 C (extracted core).

Each finding below names the bench or test that covers it. Rows are the specification's unless
marked as our own.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR0
     - serious
     - A five-transistor OTA output tops out near 0.6 to 0.7 V. At VIN 1.5 V, fast, 1 uA the
       pass array then sees a Vsg of 0.8 V or more and carries hundreds of microamps.
     - Current-mode gate driver. An NMOS transconductor drives G, loaded by a diode-connected
       1/N replica in its own VIN well.
     - reg bench, fast corner, VIN 1.5 V and 1 uA point (vout_max row)
   * - DR1
     - serious
     - With a 20 um² lvt pair, a 0.35 um divider and a small mirror, sigma at VOUT is about
       12 mV and the mean less 3 sigma falls to 0.845 V.
     - Pair devices at least 100 um², mirror at least 50 um² in strong inversion, divider units
       at least 1 um wide. A MIM across the top divider leg cancels the FB-node pole.
     - mc bench, vout_mc row (30 samples, slow); loop bench with the FB pole inside
   * - DR2
     - serious
     - With Cc alone the output pole limits the crossover, and a 45 degree loop gives about
       280 mV of undershoot for the 10 to 100 uA step.
     - Linear crossover below 0.7 of the output pole; a transient booster carries the step.
       The model carries the booster too.
     - step bench, undershoot row at every corner; model row at every corner
   * - DR3
     - serious
     - At 200 uA, slow, 1.0 V the driver sits at its cap and the loop runs through the well.
       Cc does not act there, and the margin is about -28 degrees.
     - The well path is compensated on its own, with its crossover below a third of the lower
       of the DRV and VOUT poles.
     - loop bench, pm row at 200 uA on every corner; loop bench outside CI at 100 and 150 uA,
       slow
   * - DR4
     - serious
     - At 200 uA, fast, the crossover lands next to the DRV pole and leaves about 20 degrees.
     - Driver source degeneration of about 3 nUt at its cap, N near 400, the saved current
       spent on the adaptive tail. Pole table at 1, 10 and 200 uA.
     - loop bench, pm row at 1 and 200 uA on every corner; pole table in the regulator notes
   * - DR5
     - serious
     - Small replica, cap and clamp devices scale the available drive by about half at
       3 sigma, and a sample short of drive collapses well below 0.85 V.
     - At least 400 uA available at ss, 0 C, 1.0 V; those devices at least 10 um² each.
     - mc bench prints drive_ua and drive_margin for every sample; own row drive
   * - DR6
     - moderate
     - A sink unit made from VTEST spreads 2 to 2.5 over the corners, so 150 uA at slow becomes
       up to 375 uA at fast.
     - Unit current from REF across a kit resistor through a follower on VTEST.
     - selftest bench prints sink_fs_ua; own rows sink_full_scale_slow and _fast
   * - DR7
     - moderate
     - Synchroniser plus 4 settling clocks a code gives 119 clocks to PASS, over 100.
     - OKH and OKL synchronised continuously, sampled at the end of a 5-clock slot, 30 us or
       more after the code changed. 87 clocks.
     - selftest_clocks row; selftest bench prints VOUT 30 us after the 0 to 1 and 7 to 8 steps
   * - DR8
     - moderate
     - A reg point that fails to converge keeps the previous point's measure in ngspice, so the
       worst point can go unmeasured.
     - Every point a fresh run that reached its stop time and settled. The measurement fails on
       nan, a missing point or a garbled log.
     - pytest cases of the measurement package, with a forced aborted point
   * - DR9
     - serious
     - A model OTA that is a plain transconductance into DRV's 36 nS and 45 fF drives DRV
       toward 7 V during the typical step, where the circuit stops near 0.6 V, and DRV slews
       back for about 0.5 us longer than the transistors.
     - The model's error amplifier is a tanh of FB - REF that limits at its tail current and
       fades as DRV nears the tail node and VSS, fitted from OTA runs with DRV loaded as in the
       circuit at three tail currents.
     - model row at every corner
   * - DR10
     - serious
     - A well path modelled as the driver copy's excess alone pulls NW down by 0.1 V or more
       during the typical step, where the G-gated PMOS keeps NW within 0.05 to 0.1 V of VIN.
     - The G-gated pull-down is in the model, and the well generator is fitted from core runs
       with G at its floor and at its 10 and 100 uA levels.
     - model row at every corner
   * - DR11
     - serious
     - At slow the step drives G to its 55 mV floor, where the degenerated driver carries at
       most 0.33 uA. A driver modelled on DRV alone keeps its 0.75 uA cap and drives G below
       ground.
     - The driver and booster currents are functions of both DRV and G, fitted over G from 0 to
       VIN.
     - model row at slow
   * - DR12
     - serious
     - A fixed booster standing current, multiplied by the replica ratio, shifts the pass
       current by microamps, so the model's 10 uA starting state is wrong.
     - The standing current is a quarter of a degenerated driver copy in the model too.
     - model row at typ
   * - DR13
     - moderate
     - At slow the pass runs in triode at 0.1 V of drop, the pass-to-replica ratio is about 330
       and not 750, and the sense copy does not see the forward bias. A core run over VSG and
       VIN - NW alone fits neither.
     - The core run sweeps the drop from 0.05 to 0.6 V and includes the sense copy, and the
       model's tail follows the sense copy.
     - model row at slow
   * - R1
     - moderate
     - After a release from 100 or 200 uA to 1 uA at VIN 1.5 V only the replica lifts G, and
       VOUT can sit above 0.945 V for hundreds of microseconds. The step bench saw only
       undershoot.
     - A comparator on REF and FB trips about 40 mV above target, pulls G up in proportion to
       the pass current and discharges VOUT by about 4 uA until it falls back. Superseded by
       R10: the class-B up path takes the release.
     - step bench, release points 100 to 10 uA and 200 to 1 uA; own rows overshoot (at most
       200 mV) and reentry (at most 50 us) at every corner
   * - R2
     - serious
     - A common-gate booster biased just off needs about 240 mV of source swing to go from nA
       to uA, more than the undershoot allows, and its small coupling capacitor passes about
       1 uA at most.
     - The booster runs at a standing current of a quarter of the driver current, supplied by
       the replica, with 2 pF of coupling. Its current counts in the quiescent current. Superseded
       by R11: the class-B down path carries the step, and the booster is gone.
     - step bench, undershoot row; iq row
   * - R3
     - serious
     - The start-up bench ramps VIN in 100 us, so a displacement current of tens of nA can
       start a bias that stays off on a harvester ramp of 0.1 V/s.
     - An always-on stack of long pull-ups kicks the bias from the zero-current state at any
       static VIN, with no use of dVIN/dt.
     - startslow bench, VIN ramped over 100 ms from the zero-current state; own row startslow
       at every corner
   * - R4
     - serious
     - Fast corner, 200 to 1 uA release, 30 mismatch samples: in 6 samples VOUT was still at
       0.946 to 0.952 V 200 us after the release. The release trip sat near 0.942 V with several
       mV of sigma, above the 0.917 V light-load VOUT, and below the trip VOUT fell at only about
       40 mV/ms.
     - The strong G pull-up is 540 times the G-gated replica copy (was 400), so at ff the pass
       carries about the load current when the comparator releases and VOUT does not rebound.
       A latch set with the comparator keeps 20 to 30 nA from the bias flowing into G below the
       trip, and clears only once the driver carries about 30 nA, that is once the loop has VOUT
       back at its light-load level. The dump stays with the comparator. This fix is superseded
       by R10, which removes the comparator, pull-up, hold and dump.
     - step bench over 30 mismatch samples at fast; own rows overshoot_mc and reentry_mc
   * - R5
     - serious
     - ss, 70 C, VIN 1.5 V, 10 uA: the operating point put the driver's source at 64 MV, G at
       VIN and VOUT at -0.43 V, and the transient did not finish in 20 minutes. With a 90 kOhm
       load at ss, 0 C the divider settled with FB at 2.5 kV. Only the saved nodes were checked,
       and the AC benches saved none.
     - The bias, driver and booster degeneration and well threshold resistors are res_high_po
       in series units of 0.35 um, with their resistance at 27 C kept, and so are the sink and
       window bias resistors. The divider stays res_xhigh_po, and every bench starts it from its
       regulated levels with a nodeset. Every point of every bench writes its whole
       operating-point listing (the selftest, whose co-simulated controller runs once a session,
       reads the initial transient solution from its log), and the point fails if any node lies
       outside VSS to the highest driven node (VIN, VTEST or REF) by more than 0.1 V.
     - pytest cases with a node planted at 64 MV and at 2.5 kV in a transient and an AC listing;
       the crossings run at ss, 70 C, VIN 1.0 and 1.5 V
   * - R6
     - moderate
     - Under the kit's combined models a res_xhigh_po carries the same current at 0, 25 and
       70 C, so every figure at 0 and 70 C that rests on a bias or degeneration resistor was off
       by about 12 to 25 % of current.
     - The change of R5. res_high_po keeps its temperature coefficients (tc1 = 0.51e-3/K), so
       the bias now follows the device that is drawn. The rows at 0 and 70 C were rerun (see the
       regulator notes, section Resistor change).
     - ignd, mc, loop and well rows after the change; the crossings run
   * - R7
     - moderate
     - The kit's generators draw poly resistors only at 0.35, 0.69, 1.41, 2.85 and 5.73 um wide
       and MIM plates of at most 30 by 30 um. The sink and window bias resistors were 0.5 um
       wide, the sink unit resistor 1 um, and Cc, the well MIM and the booster MIM were single
       plates of 141, 60 and 32 um.
     - Resistors at 0.35 um (bias) and 1.41 um (sink unit) with their resistance kept. Cc is 22
       plates of 30 by 30 um, the well MIM four, the booster MIM two of 22.6 by 22.6 um, each its
       own instance.
     - selftest rows at slow and fast (sink full scale 169.4 and 219.6 uA in the sign-off run of
       2026-12-25); lvs of the drawn core
   * - R8
     - moderate
     - The well and clamp table in the regulator notes came from decks that were not kept.
     - A kept well bench: VIN 1.0 V, resistive loads from 1 uA to 2 mA (past the drive limit),
       each a fresh settled run, with VIN - NW, the clamp reference VIN - NA and the array's
       junction current read from a copy of its junctions driven by the array's own VIN, VOUT and
       NW.
     - own rows well_idle, well_junction and well_clamp at every corner, 0 and 70 C; the
       regulator notes' well table
   * - R9
     - moderate
     - The load sink's reference follower is a feedback amplifier whose stability was shown
       nowhere, and a code step does not excite it.
     - A sink loop bench: Tian loop gain at code 0 and 15 with the unit mirror as its load, and
       the follower's settling after VTEST powers up with REF present.
     - own rows sink_follower_pm and sink_follower_settle at every corner
   * - R10
     - serious
     - The 200 to 1 uA release fails its settle check under mismatch in 3 of 30 samples at typ and
       6 of 30 at slow. The samples cycle every 50 us between 0.90 and 0.935 V through the release
       comparator, its pull-up and dump, the catch and the G-gated well pull-down.
     - The release comparator, its hold latch, the VOUT dump and the booster are gone. Two
       class-B gate paths driven from the error amplifier's pair, and a well generator with a
       resistive pull-up and a floor-gated pull-down, hold no state.
     - own rows overshoot_mc and reentry_mc, 30 samples at typ, slow and fast; every sample of
       the sign-off run settles, and one at fast re-enters late (listed open)
   * - R11
     - serious
     - A 1 to 200 uA step with a 1 us edge, the wake-up of the node's controller, dips VOUT by
       271 to 314 mV. At 1 uA the driver, replica and booster run at nanoamps.
     - A down path that sinks from G once DRV reaches the top of its range, sixteen times the
       pair's imbalance and capped at 4.8 uA, and a base tail of 1 uA so that DRV crosses its
       range within the edge.
     - own rows wakeup (every corner) and wakeup_mc (30 samples at typ, slow and fast)
   * - R12
     - serious
     - ``make typ``, ``make mc``, ``make selftest`` and ``make model`` stop at once on a fresh
       clone, because the core's GDS is not drawn yet.
     - Every make target that simulates depends on the GDS file target.
     - ``.ci/run`` runs ``make typ`` on its clean checkout before ``make test``
   * - R13
     - moderate
     - At ss, 70 C, VIN 1.0 V past the drive limit NW passes the replica reference NA by
       19.9 mV, because the reference diode's current flows through NA.
     - A steering pair at the pull-down's source, one lvt unit on NW and two with their gates
       on NA. NA drives gates only, and its junction carries the whole 13 nA sink.
     - own row well_clamp at 0 and 70 C on every corner
   * - DR14
     - serious
     - Without a gate, a catch after a release at typ, 1 uA lifts DRV for about 2 us, and a
       pull-down of 270 to 400 nA moves NW by 30 to 50 mV/us into a 30 to 60 us cycle.
     - The pull-down is enabled only while G is at its floor, found by comparing a replica copy
       at half density with a copy of the driver's cap device, with a unit on IBN for the cold
       floor.
     - release rows under mismatch at every corner; well bench, own row well_idle
   * - DR15
     - serious
     - An up path of 50 mV/us at fast takes G to VIN while VOUT still falls at the load current,
       and leaves a 0.5 V slew back.
     - The up current passes a G-gated copy of 800 times the drive replica, so it fades as the
       pass turns off.
     - release rows under mismatch at every corner
   * - DR16
     - serious
     - A dead zone from a second input pair needs about 28 mV at its upper edge, and fast
       samples park at 0.97 to 0.99 V.
     - The up path starts where DRV reaches its floor, that is at the pair's own balance.
     - own rows reentry_mc at fast and startslow
   * - DR17
     - serious
     - A net 5 nA into G at fast, 1 uA turns the driver off and puts 3.75 uA into the pass.
     - Class-B paths behind dead zones of about 6 nA, with no standing current. The up path's
       only current at rest is its output's leakage, which flows into G and which the driver
       takes up.
     - vout_max at fast, 1 uA; pm at 1 uA on every corner; the mismatch rows
   * - DR18
     - serious
     - A class-B stage coupled to VOUT by a capacitor needs about 290 mV at its gate to reach
       2 uA, and senses the change of VOUT, not its level.
     - Dropped. The paths sense FB against REF through the error amplifier's pair, and the
       booster is gone too.
     - own row wakeup
   * - DR19
     - moderate
     - The plan's Model and Layout sections still carried the release comparator, the dump and
       the G-gated PMOS, and a model without the down path misses its row.
     - The model carries both paths, with their catches on DRV, and the well as its resistor,
       floor detector and steering clamp. The core layout was drawn again.
     - model row at every corner; ``signoff run signoff/bunlo_core.toml`` (DRC, LVS, ignd on
       the extracted core, the layout fault)
   * - DR20
     - moderate
     - A path that reaches 2 uA within 30 to 100 mV crosses at 29 to 58 kHz at 1 uA, between the
       output pole and the Rz zero, and taken from DRV leaves about 27 degrees.
     - The paths take the pair's own currents through catches on DRV. A loop bench holds each
       path on with a DC current at G.
     - own row pm_active at 1, 10 and 200 uA; met at 10 uA, and at 200 uA with the down path,
       and listed open (see the design failures, Gate paths: margin with a path held on)
   * - R17
     - serious
     - At ss, VIN 1.2 V and above, VOUT oscillates below the window after the 1 to 200 uA
       wake-up.
     - Miller resistor tracking the load, shunt across Rz, short down mirror.
     - own row wake_vout
   * - R18
     - moderate
     - The documents called regulation met without saying each load starts from its own operating
       point, and claimed the wake-up settles beyond its runs.
     - Conditions stated, claims held to their runs.
     - datasheet; regulator notes
   * - R19
     - moderate
     - Loop at 200 uA, ss, 0 C: 43.4 and 43.9 deg at VIN 1.35 and 1.3 V (extracted core); the
       benches ran ss at 1.0 and 1.5 V only.
     - 50 kOhm in series with the well plates.
     - own row pm_vin
