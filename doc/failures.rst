Design failures
===============

Each entry is a failure met while building Bunlo, with its cause and the fix.
Its figures come from the runs made while each failure was found, on the schematic or, once
the core was drawn, on the extracted core. Those runs were scratch decks and are not kept
unless an entry names a bench.

Benches and measurement
-----------------------

False operating point of the divider in the step bench
   In one mismatch sample the step bench settled its first point with VOUT at 2.37 V, the
   divider's res_xhigh_po false state. Every regulator bench now starts the divider from its
   regulated levels with a nodeset.

False operating point through the divider's inner nodes
   With the gate paths in place the reg bench at slow (VIN 1.25 V, 100 uA) and one slow sample
   of the step bench settled with FB at -4.9 kV although the divider's ends had nodesets. The
   body of a res_xhigh_po unit limits its current at large voltage, and the solver reached the
   false state through each unit's inner nodes (t1, t2). The benches now start those six nodes
   from their regulated levels too, and both cases solve at FB near 0.30 V. A second ``op`` with
   gmin stepping turned off also left the false state, but on a point that had not converged.

False operating point after the error amplifier change
   With the tracking Miller resistor in place, one mismatch draw at slow (sample 13 of
   ``make crossings``) settled the step bench's first point with FB at -4.9 kV, its transient
   too, although every divider node had its nodeset. The same deck solved at FB near 0.30 V
   outside sign-off, where ngspice ran without its HSPICE compatibility mode. Nodesets on CZ and
   the tracking nodes moved the fault to another draw (typ, sample 1). The step and mc benches
   now solve a point again with gmin at 1e-11 when FB lands above 1 V, and keep that gmin through
   the point's transient, which solves its own operating point. In an operating-point scan of
   the four step points over 30 draws at typ, slow, fast and ss at 1.5 V (480 points, scratch
   runs in the compatibility mode, not kept) every point then solved at FB near 0.30 V.

Drive sweep on a false operating point
   The first mc bench took the drive margin from a DC sweep of the load. At 0 uA the operating
   point settled in the bias's zero-current state (VOUT near 0 V), and a point at 20 uA fell to
   -0.5 V between two good points. The drive is now read on a 1 uA/us transient load ramp
   after a settled 200 uA window, which keeps the bias state.

Start-up load pulled VOUT below ground
   The start-up benches loaded VOUT with an ideal 1 uA sink, which drove VOUT to -0.8 V when the
   regulator had not started and hid the real state. A 900 kOhm resistor (1 uA at 0.9 V) now
   stands for the load, since a real load draws nothing before VOUT rises.

Ground-current bench out of step with the array
   The ground-current bench first carried an unresolved placeholder for the vertical PNP's
   multiplier, which stopped ngspice, and then a value scaled for 32 pass units after the
   array had become 14. The multiplier now follows the 14 units, rounded up, and a second PNP
   stands for the drains, which are forward biased against NW as well.

Slope-only settle check passed an oscillation
   A least-squares slope under 0.1 mV/us passed a 42 mV peak-to-peak oscillation at typical.
   The settle check now also bounds the swing about the fitted line to 1 mV.

Tian probe orientation
   The first loop-gain formula assumed the series probe source positive on the divider side,
   while the deck has it positive at the OTA input. Read the wrong way round, |T| stays below 1
   and the measurement fails. The formula now follows the deck and is tested on an ngspice
   RC loop whose margin is known by hand.

Control-block vector shadowed a parameter
   In the selftest bench, ``let th = vtest/2`` picked up the node vector ``vtest`` rather than
   the parameter, and the threshold measures failed. The threshold is now taken from
   ``mean(v(vtest))/2``.

d_cosim time reversal
   With a 1 ns / 1 ps timescale, the Icarus shim reported a time reversal when ngspice stepped
   back by less than 1 ns at clock edges, which voids the run. The controller now uses a
   10 ns / 10 ns timescale, far below the 10 us clock.

Operating-point listing hidden by an earlier save
   A ``save`` list from an earlier point of a sweep stays in force, so ``print all`` after the
   next ``op`` listed only ``all = 1.2``. Every point now clears it with ``delete all`` before
   its ``op``, and a listing with no driven node fails.

Separate operating point stopped the co-simulated controller
   Icarus runs once in an ngspice session. An ``op`` ahead of the selftest's transient used it
   up ("This VVP simulation has already run and can not be reused"), and the transient ran
   without a controller. The selftest takes its listing from the log's initial transient
   solution instead.

Start-up listing bounded by VIN alone
   At the start of the start-up ramps VIN is 0 V while the 0.3 V reference is already driven,
   so a check against VIN alone failed every start-up point. The bound is the highest node the
   bench drives (VIN, VTEST or REF).

Design-time targets ran the mismatch rows
   ``make pex`` and ``make typ`` ran ``signoff sim`` with ``--corner typ``, which puts every
   row on that corner, so the 30-sample release rows ran at typ too. Four samples fell into the
   release cycle and the target failed after 105 s. Both targets now run ``--samples 0``, since
   they show the nominal figures at one corner. The release cycle stays listed as open.

Well staircase far from steady state
   A staircase of 100 us load levels showed NW 110 to 210 mV below VIN at 10 and 100 uA at
   slow. The G-gated pull-down had pumped it down on each step, and the 20 nA pull-up restores
   7.2 pF at only about 3 mV/ms. Each load is now a fresh run from its operating point, where
   NW sits at VIN up to 100 uA.

Sink follower loop not reachable inside a cell
   ngspice cannot open a wire inside a subcircuit, so the follower's loop-gain points run on a
   copy of ``bunlo_sink`` in the deck with the feedback gate brought out. A pytest case fails
   if the copy drifts from the cell.

Datasheet read figures from the wrong log
   The datasheet generator looked for the model and flow benches' printed figures in run.log,
   but sign-off keeps a command bench's output in command.log, so the first ``make datasheet``
   after a sign-off run stopped with "printed no figure". It now reads command.log, and its test
   fixture writes the same file.

Datasheet refused a fresh sign-off run
   ``make layout`` ran Magic on every call, and each Magic write stamps the GDS with the time,
   so ``make datasheet`` after a sign-off run drew the core again and then refused the run as
   older than its layout. The GDS is now a file target, drawn again only when
   ``layout/bunlo_core.tcl`` changes.

Test domain
-----------

Sink follower offset
   The follower amplifier could not lift the gate of the follower transistor high enough, and
   the resistor node settled 48 mV low. A wide nfet_01v8_lvt follower (80/0.5) and four times
   the tail current fixed it.

Sink input pair headroom
   A pfet_01v8 pair needed about 1.2 V of Vsg at 0.3 V input, leaving 0.12 V for the tail at
   VTEST 1.6 V. The pair is now pfet_01v8_lvt.

Hysteresis device out of the model's range
   An nfet_01v8 of 0.42/20 stops at ss with "Pclm not positive", and L = 30 um has no model bin
   (20 um is the longest). Two 0.5/12 devices in series replace it.

Window bias resistor comment
   The window's bias resistor comment said 480 kOhm, where the 0.5 by 120 um res_xhigh_po was
   556 kOhm at typical (2.04 uA). It is now twelve 0.35 um res_high_po units of 556 kOhm, and
   the comment says so.

Comparator delay
   An 80 um² second-stage gate on the first-stage output gave 1.9 us of delay. At 5 um² the
   delay is 0.42 us.

Code 0 under the minimum load
   At code 0 the sink drew nothing, so VOUT carried only the 0.3 uA divider, below the 1 uA
   minimum load, and sat at 0.9453 V at the fast corner, just above VWH. The sink now has a
   floor of an eighth of a unit (1.2 to 1.75 uA), on only while VTEST is on.

Regulator
---------

Replica threshold far from the pass unit
   A single 8/1.25 drive replica had a threshold 0.2 V above the 0.15 um pass unit, and the
   array ran at 80 000 times the driver current instead of 400. The replica, sense copy and
   every other G-gated copy are now stacks of pass-length units.

Narrow copies out of ratio
   Copies built from 0.42 to 1 um wide units carried 2 to 4 times their W/L share through the
   narrow-width effect. They are now built from replica-size units.

Well copy out of headroom
   At ss, 0 C the well copy's pfet_01v8 diode took 0.94 V and left the copy 1 mV of Vds. The
   diode and mirror are now pfet_01v8_lvt.

Well path not engaging under mismatch
   With the well threshold at 1.2 times the driver cap, 3 of 30 mismatch samples never moved
   the well and VOUT fell to 0.82 V. The threshold is now 0.6 times the cap.

Booster cancel current (superseded: the booster is gone)
   A fixed booster current cancelled by a fixed current from VIN left -4 nA at G, which the
   pass array multiplied by 750 and VOUT left the window at no load. The standing current now
   comes from a copy of the driver and the replica supplies it.

Leaky release pull-up (superseded: the release pull-up is gone)
   An lvt release pull-up leaked 14 nA at ff, 70 C, and the extra driver current cut the phase
   margin at fast, 1 uA to 19 degrees. The pull-up is a regular pfet_01v8.

Pass leakage at no load
   Pass units of L 0.15 leaked about 70 times more than L 0.18 at ff, 70 C and held VOUT at
   0.93 V at 1 uA and 1.03 V at no load. The units are 12/0.18.

Start-up that never fired
   A start-up gated by VOUT did not fire at ss once VOUT had risen through the pass array
   leakage. An always-on stack of long pull-ups replaced it. At ff, 1.5 V a two-device stack
   drew 0.29 uA and nearly overpowered its sink, so the stack has four devices (0.14 uA).

Release relaxation cycle (superseded: the release path is gone)
   A release that pulled G fully to VIN left the driver a long slew back and made a
   relaxation cycle at no load (VOUT 0.86 to 0.99 V, 180 us period). A pull-up proportional to
   the replica current alone faded too early and left VOUT near 1.07 V for 500 us. The release
   is now proportional to the pass current and gated by its own comparator.

Release trip on DRV (superseded: the release path is gone)
   A release trip taken from the DRV level fired on a few mV of overshoot and made limit
   cycles. A separate comparator on REF and FB now trips it.

Well pumped by short DRV excursions (superseded: the G-gated pull-down is gone)
   At light load short DRV excursions pumped NW down faster than the pull-up restored it. The
   pull-down now passes through a PMOS gated by G, so it acts only while G is near its floor.

Miller resistor
   Rz of 58 kOhm and more gave 5 to 18 degrees at typical, 200 uA, and 15 kOhm gave 4 degrees
   at 1 uA. Rz is 29 kOhm.

Slow re-entry after a release (superseded: the release path is gone)
   Re-entry into the window after a 200 to 1 uA release took 66 us. The tripped comparator
   now also discharges VOUT by about 4 uA (31.6 us at typical).

Release hung at the trip level (superseded: the release path is gone)
   At fast the release settled at the trip level, 0.965 V. The comparator ratio moved from 0.7
   to 0.8, which puts the trip near 0.942 V.

False operating point of a floating xhigh_po
   With both ends of the driver's xhigh_po source resistor on floating nodes, ngspice settled
   some runs with that node at 48 kV, G above VIN and VOUT at -0.62 V, in 2 of 30 mismatch
   samples and several regulation points. The cap device is now a cascode above the driver so
   the resistor returns to VSS, and Rz is high_po. The transient benches now save G, DRV and
   NW with VIN, and the measurement fails a point where any of them leaves the rails.


Clamp past the replica reference when hot
   The well bench at VIN 1.0 V showed NW pulled up to 42.6 mV past the clamp reference NA at
   ss, 70 C, past the drive limit (17 and 31 mV at ff and tt, 70 C), where the architecture
   asks the clamp to hold VIN - NW at or below the replica's junction voltage. The array's
   junction current stays within its budget there (0.197 uA against 0.3 uA). Hot, the
   reference diode's Vgs puts VB within about 0.1 V of VIN, its PMOS feed falls into triode,
   and the reference current drops from 7.5 to 1.1 nA, while the follower must carry about
   60 nA of the 270 nA pull-down. Three attempts were made on copies of the core:

   1. A wider or shorter follower (60/1, 120/1, 120/2 against 30/4). The excess at ss, 70 C
      fell to 27, 13 and 19 mV, and the drive at ss, 0 C fell with it.
   2. A reference diode of 12/1 with the follower kept at ten times it (120/1). The reference
      current rose to 4.7 nA and the junction current fell to 0.113 uA, but NA moved with it
      and the excess stayed at 38.6 mV.
   3. Attempt 2 with the reference fed at about 60 nA (a 67 nA sink). NW stayed 29 mV or more
      above NA at every corner and temperature, with 0.148 uA of junction current. The replica
      junction then carries the difference of the NMOS sink and a PMOS feed that falls into
      triode when hot (30 of 60 nA at ss, 70 C), so its reference density is neither set nor
      tracked, and the change was not kept.

   The replica's drain then moved to VOUT (see Replica junction with source and drain on one
   net), which brought the excess at ss, 70 C to 19.9 mV. The own row well_clamp stood in the
   pending list with its figure, and a clamp whose reference diode current does not pass through
   NA was the next step.

   The clamp is now a steering pair at the pull-down's source, with NA on gates only (see the
   design review, R13). NW stays 78 to 190 mV above NA at every corner and temperature, and the
   row is met.

Release hung below the trip under mismatch (superseded: the release path is gone)
   At ff, 70 C, 6 of 30 mismatch samples left VOUT above the window 200 us after a 200 to 1 uA
   release. While the comparator is tripped, the pull-up on G only balances the current that
   VOUT's fall drags through Cc, so the pass keeps about 1.4 uA, more than the light load. When
   the comparator releases, the dump stops, VOUT rebounds by 5 to 15 mV, and below the trip only
   the replica's few nA lift G against Cc (about 40 mV/ms). The trip sits 34 mV above the
   light-load VOUT with about 9.5 mV sigma. The strong pull-up is now 540 times the replica copy,
   and a latched hold of 20 to 30 nA keeps G rising until the driver current shows the loop has
   caught VOUT. Four tries failed on the way:

   - Latching the whole release path until the driver recovered pulled G past its light-load
     level, and VOUT went back up to 0.945 V and hung.
   - A strong pull-up of 1600 times the copy drove G about 100 mV above its light-load level.
   - A latched pull-up proportional to the pass current was weakest at ff, where it is needed
     most, and left VOUT moving 0.16 mV/us 180 us after the release at ss.
   - A strong ratio of 600 left the ss release unsettled (0.104 mV/us), and a 12 nA hold left
     one fast sample re-entering at 62 us.

Loop margin at ss with low passives
   ``make crossings`` gave 44.9 deg at 1 uA and 42.1 deg at 200 uA at ss, 0 C, VIN 1.0 V with
   res and cap low (crossover 199 kHz at 200 uA, against 162 kHz at the slow corner). At 200 uA
   and VIN 1.0 V the loop runs through the well path, where Cc barely moves the crossover. Low
   resistors raise the OTA bias, so the gain is about 3 dB higher, and lower Rz moves its zero
   up, so the phase between 10 and 100 kHz is about 10 degrees lower. Loop bench runs on copies
   of the OTA (scratch runs on the extracted core, not kept) gave at that crossing:

   - Cc of 26 plates: 48.7 and 43.3 deg.
   - Rz of 34 kOhm: 45.4 and 43.6 deg.
   - 32 plates (58 pF) with 37 kOhm: 54.2 and 46.9 deg. At fast, though, re-entry after the
     release reached 56.5 us in 2 of 30 mismatch samples, because VOUT's fall drags G down
     through Cc against the release hold. A hold scaled with Cc still gave 57.6 us.

   Rz is now about 40 kOhm with Cc unchanged, which gives 46.0 and 45.2 deg there. The price is
   gain margin at ff and 200 uA, 9.8 dB at ff, 0 C, 1.5 V against 13.3 dB before.

Release cycle under mismatch at typ and slow (superseded: the release path and the G-gated pull-down are gone)
   Under mismatch the loop's catch at light load overshoots by 20 to 35 mV, and a sample whose
   trip sits within that distance of its light-load VOUT trips again, in a 40 us cycle between
   0.90 and 0.945 V. The step bench's release point failed its settle check in 4 of 30 samples
   at typ and 11 of 30 at slow (2 and 4 before the hold). Four attempts were run with 30
   samples on copies of the circuit (scratch runs on the extracted core, not kept):

   1. Cc of 58 pF with 37 kOhm: 1 of 30 at typ and 5 of 30 at slow, but re-entry at fast
      missed its row (see Loop margin at ss with low passives).
   2. With attempt 1, a release pull-up of 400 instead of 540 times the replica copy: the same
      typ sample still cycles (0.204 mV/us at the end of the run).
   3. With attempt 1, half the VOUT discharge during the release: the same typ sample still
      cycles.
   4. With attempt 1, the G-gated pull-down as a standard-threshold PMOS: 1 of 30 at typ and
      1 of 30 at slow, but the slow corner's own release overshoot rose from 99 to 240 mV.

   The typ sample of attempts 2 and 3 trips near 0.931 V. After the release VOUT dips to
   0.895 V and DRV rises to 0.6 V. G is then near 0.62 V, so at VIN 1.2 V the G-gated pull-down
   still conducts (Vsg about 0.57 V) and NW is pumped down by about 80 mV. The forward bias
   lifts VOUT back to 0.93 V, and it trips again. The failing slow samples do not cycle. NW
   climbs back from its drive-mode level (0.85 V) through the 20 nA pull-up at about 1 mV/us,
   so VOUT still drifts by 0.2 mV/us 200 us after the release. Both causes lie in the well
   generator of the drawn core. With Rz at 40 kOhm (see Loop margin at ss with low passives)
   the count is 3 of 30 at typ and 6 of 30 at slow. A well pull-up that grows as G rises is the
   next step. No row runs these samples yet, and the pending list carries the case.

Well floor detector on IBN alone
   A unit on IBN with its source on G was meant to find G's floor. Only at ss, 0 C does G fall
   onto the node under the cap device; elsewhere it stops where the drive replica carries the cap
   current, 65 to 210 mV at VIN 1.0 V. The unit carried 6.6 nA at the cold floor and 0.17 nA at
   the ff, 70 C one, so no reference current served both. The detector now compares a replica
   copy at half density with a copy of the cap device, and the IBN unit helps at the cold floor.

Narrow replica units in the floor detector
   A copy built of 1 or 1.5 um pfet units ran 1.5 to 3 times the replica's density at ss. The
   copy keeps the replica's 4.5 um unit and gets its half density from 40 units in series.

Well pull-down gain and the 200 uA margin
   Doubling the pull-down mirror for more forward bias cut the margin at 200 uA, slow, to 34 deg:
   above the NW pole the well path's gain is the pull-down's transconductance over the well
   capacitance. The ratio stays at 2.

Well pull-down mirror under mismatch
   With a resistive pull-up the forward bias is the pull-down current times 2 Mohm, so the
   mirror's offset sets the drive of a sample. At 2/1 one of 30 slow samples fell to about
   340 uA of drive. The mirror is 5/2 (10 um2 a device).

Well threshold with the new gate drive
   With the booster gone the driver carries the replica's whole current, so at 100 uA, ss, 0 C
   DRV sat higher and the excess reached NW (8.1 mV against the 5 mV of row well_idle). The
   threshold is now 0.7 of the cap (1.5 mV). At 0.8 the drive of one of 30 slow samples fell to
   413 uA; at 0.7 the lowest is 531 uA (scratch mc runs on the schematic, not kept).

Drive ramp pulled VOUT below ground
   The mc bench's ideal current ramp kept drawing past the drive limit and pulled VOUT below
   -0.1 V in 3 of 30 samples, which voided them. The ramp's load now lets go as VOUT nears VSS
   (a current that follows tanh(VOUT / 50 mV)), so it draws its full value above 0.2 V.

Gate paths: up catch on a fixed floor
   The first up path clamped DRV at about 55 mV with an NMOS on a fixed bias and mirrored the
   current it supplied onto G. At ff, 70 C and 1 uA DRV rests at 0.15 V, so a clamp that stays
   off there supplies only 20 to 40 nA once DRV reaches VSS, and after the 200 to 1 uA release
   VOUT still sat near 0.98 V at 300 us. The catch now copies the mirror output (its gate on X),
   and its current passes a diode with 3.5 Mohm in its source, so tens of nA become microamps.

Gate paths: up path without expansion
   A linear up mirror of 16 gave 208 and 222 mV of release overshoot at typ and fast and 65 to
   72 us of re-entry, and a linear mirror of 2 gave 244 and 270 mV. With the source resistor
   the up current grows as Ic exp(Ic R / nUt), and the overshoot is 114 and 119 mV.

Gate paths: down path ringing at heavy load
   An uncapped down path of 8 to 24 times the pair imbalance rang at about 2.3 MHz once G
   reached its heavy-load level in the wake-up, through Rz and the pass array's
   transconductance, and the ringing set the dip (217 mV at typ, 422 mV with a mirror of 24).
   A pole on PD slow enough to stop it (1 pF) delayed the path past the load edge (286 mV). The
   sink is now capped at about 4.8 uA by 80 IBN units, so at heavy load it slews G at a fixed
   current.

Gate paths: wake-up late at fast
   With the 0.5 uA base tail DRV needed about 0.7 us of the 1 us edge to reach the top of its
   range at ff, 70 C, and the wake-up dipped 203 to 240 mV there whatever the down path's
   strength. The base tail is now 1 uA, and the dip is 173 mV at fast.

Gate paths: phase margin lost to the catches
   The down catch in a well of its own on DRV and a 50 um2 up catch on DRV cut the margin at
   ss, 1 uA from 49.6 to 44.8 deg. The down catch's body is now TAIL, with the pair, and the up
   catch is 8/2 (48.5 deg).

Gate paths: up path in the loop at rest
   An up mirror of 6 (diode 4/1, output 24/1) met the release rows in 30 samples at typ, but at
   ff, 70 C and 1 uA the path took part in the loop at rest and the margin fell to 35.6 deg.
   The mirror is 3 (50.5 deg at that point).

Gate paths: rebound after the release catch
   After the 200 to 1 uA release G stops 110 to 140 mV above its light-load level. When VOUT
   comes back to its level the driver pulls G down at its cap, VOUT dips about 25 mV and then
   rebounds about 30 mV above its own level while the up path, near its edge, supplies tens of
   nA. A sample whose light-load VOUT sits 10 mV high leaves the window again. Three attempts
   with 30 samples at typ (scratch runs on the schematic with a first cut of the reworked
   core, not kept):

   1. Up mirror 2, catch equal to the mirror output, copy ratio 800: 1 of 30 re-entered at
      92.7 us. Copy ratio 400: nominal re-entry rose to 43 us and one sample stopped on a false
      operating point.
   2. A 7 Mohm source resistor, or an output mirror of 4: 2 and 1 of 30 (84.7 and 85.2 us).
   3. A catch of twice the mirror output with an output mirror of 3 and a 1 uA base tail: 30 of
      30 within 33.3 us at typ, but 1 of 30 at fast re-entered at 69.8 us, where the light-load
      VOUT sits highest.

   With the final core and a down mirror of 16 the catch grew stronger, and 1 of 30 at typ and
   3 of 30 at fast re-entered late (63.8 to 75.1 us, sign-off run on the extracted core). A
   down-path dead zone of 30 nA instead of 6 nA leaves the small catch to the driver, and the
   sign-off run gave 1 of 90 samples late: 79.4 us at fast, sample 6, against 35.5 us or
   less for the other 89. With the Miller resistor that tracks the load (entry below) the
   sign-off run gave 3 of 90 late, 75.0 to 86.0 us. In 60 scratch draws at fast 3 re-entered
   late, against 2 of 60 with Rz fixed. The well path's zero resistor (entry Loop margin at
   200 uA) moved every sample's mismatch draws: three slow draws of the mc bench on the
   schematic gave VOUT 0.8931 to 0.9012 V before it and 0.8913 to 0.8964 V after, with the same
   nominal 0.8968 V. With it the sign-off run gives 2 of 90 late, 76.5 and 79.2 us (fast samples
   16 and 6), and 36.2 us or less for the other 88. The row stays open with those figures.

Gate paths: margin with a path held on
   The loopforce bench holds a path on with a DC current at G (1 uA in, beyond the driver's
   cap, or iload/300 + 0.1 uA out, beyond the replica). In the sign-off run (extracted core) the
   loop keeps 70 to 99 deg at 10 uA either way. At 1 uA a conducting down path leaves 17.7 to
   25.3 deg and the up path 20.5 to 28.2 deg, and at 200 uA the two leave -51.0 to 15.6 deg. At
   1 uA the idle loop already crosses at about 7 kHz, next to the 6 to 13 kHz output pole, and a
   path that gives the microamps the wake-up needs within 100 mV of dip has about ten times the
   idle gate path's transconductance. At 200 uA the paths' gain meets Rz and the pass array's
   5 mS, and the loop crosses near 2 MHz.
   Three attempts (scratch loop runs on the schematic, not kept):

   1. A linear down mirror of 8 or 12, with and without the 4.8 uA cap: 20 to 31 deg at 1 uA on
      every corner, crossing at 20 to 30 kHz; with 1.5 to 3 uA into G, 31 to 46 deg.
   2. An expanding down path (mirror 1.5 to 3, 350 to 700 kOhm under its diode): 28 to 33 deg at
      1 uA, and the wake-up dip rose to 253 and 261 mV at typ.
   3. A down mirror of 6 or 8 with the cap: 122 to 155 deg at 200 uA, slow and fast, but the
      wake-up dip at fast rose to 209 and 225 mV.

   With the Miller resistor that tracks the load the down path keeps 111 to 122 deg at 200 uA in
   the sign-off run, and the up path 39.7 to 73.9 deg. The row stays open with its figures at
   1 uA and with the up path at 200 uA. The transient rows, which cross these operating points in
   large signal, settle in every sample of the sign-off run, at the three locked corners.

Gate paths: oscillation after the wake-up at ss, VIN 1.2 V and above
   At ss with VIN 1.2 V and above the 1 to 200 uA wake-up did not settle: VOUT fell into a
   2 MHz cycle below the window and stayed there for as long as the load did (step bench at ss,
   0 C, VIN 1.5 V, extracted core: VOUT's mean over the point's last 20 us 0.784 V, not settled).
   A VIN ramp from 0 V in 1 us into 200 uA at the same point ended in it too (0.795 V after
   300 us). The locked slow corner is ss at 1.0 V, where G sits at its floor at 200 uA, so the
   bench never ran the case.

   Within each cycle the pass array was off while VOUT fell at the load current, the down sink
   then pulled G about 0.4 V down through Rz, the pass overshot, FB passed REF by way of the
   divider's feed-forward MIM, and the up path lifted G back. Away from its floor G meets Rz times
   the pass array's transconductance, near 200 at 200 uA, and the loop that a partly conducting
   down path closes through it had -46 deg at typ and -70 deg at ss, 1.5 V, 0 C (loop runs with
   the path held on by 1 uA into G). At the locked corners the same loop rang for about 8 us
   after the wake-up and then settled.

   Attempts (scratch runs on the extracted core, not kept; each wake-up run over typ, slow and
   fast process at VIN 1.0 to 1.5 V and 0, 27 and 70 C, and 16 to 30 mismatch draws at tt and ss,
   1.5 V):

   1. A weaker down path. A sink of 8/1 settled everywhere but dipped 206 mV at fast and still
      rang 33 mV at ss, 1.5 V.
   2. A cap that fades with the pass current: a G-gated copy shared the 4.8 uA cap while the
      sink conducted. The ringing stayed near 100 mV, because it comes from the path's gain near
      its edge, not from its cap.
   3. A dead zone that grows with the pass current, a 1/750 copy mirrored onto PD. The wake-up
      dipped 228 to 324 mV, and the recovery was too slow to settle within the point in 11 to 15
      of 18 conditions.
   4. A short down mirror, 1.5 pF across Rz and a pair mirror of 24.5 um2: ringing of 3 mV at
      most without mismatch, but the wake-up at fast dipped 198 mV, and 220 mV in 16 draws.
   5. Rz that tracks the load, without a lag: the down path's loop at 200 uA kept 106 to 151 deg
      at every corner and at ss, 1.5 V, but the wake-up dipped 30 mV more (206 mV at fast),
      because Rz fell during the kick itself.

   The design takes the tracking of attempt 5 with a 0.3 us lag, the shunt across Rz and the
   short down mirror at 32 times the diode's W/L (regulator notes, section Gate paths). The
   size of the pair's NMOS mirror then sets how much ringing is left, the margin at 1 uA and the
   release:

   - At 50 um2 a device the wake-up at ss, 1.5 V, 0 C rang 99 mVpp for about 7 us (160 mVpp in
     the worst of 30 draws), and ``make crossings`` gave 44.3 deg at 1 uA at ss, 0 C, 1.0 V with
     low passives, where the loop crosses on the steep part of its phase. After the 200 to 1 uA
     release 1 of 60 scratch draws at fast re-entered the window late.
   - At 24.5 um2 the ringing was 24 mVpp (91 mVpp in 30 draws) and that margin 48.0 deg, but 6
     of 60 scratch draws at fast re-entered late. The late draws settle 10 to 15 mV above their
     corner's light-load level, and the smaller mirror widens the offset spread.
   - At 35 um2, the design, the ringing is 57 mVpp for about 6 us (123 mVpp in 30 draws), the
     margin 45.8 deg (``make crossings``), and 3 of 60 scratch draws at fast re-enter late.

   Before the tracking 2 of 60 scratch draws at fast re-entered late, and the sign-off run's 90
   draws held 1. With the tracking the sign-off run holds 3 of 90 at each of the three sizes.

   In these scratch runs every condition and every draw settled, and the wake-up dipped 168 mV
   at fast. The own row wake_vout holds VOUT's mean after the wake-up at VIN 1.0, 1.2 and 1.5 V
   on every corner.

Loop margin at 200 uA, ss, 0 C, VIN 1.1 to 1.4 V
   The idle loop at 200 uA kept 43.4 deg at ss, 0 C, VIN 1.35 V and 43.9 deg at 1.3 V (loop
   bench, extracted core), with its crossover near 180 kHz, against 72.0 deg at 1.0 V and 99.2
   deg at 1.5 V. The locked slow corner runs ss at 1.0 V only, and the crossings ran 1.0 and
   1.5 V, so no bench ran the points between. Row ``pm_vin`` now runs the loop at VIN 1.0 to
   1.5 V on every corner.

   Cause: between those VIN the gate sits near the driver's cap at 200 uA and the well
   pull-down is partly on. Above the NW pole the well path's gain is the pull-down's
   transconductance over the well plates, and it raised the crossover from about 47 kHz (a
   scratch run on the extracted core with NW held to VIN at AC: 97 deg) to 180 kHz, where the zero of the tracking Rz,
   11 to 14 kOhm at 200 uA, lends little phase. Without the tracking device the point had
   65.5 deg.

   Attempts (scratch runs, the loop at ss, 0 C, 200 uA over VIN 1.0 to 1.5 V):

   1. The tracking device at half its width (4/1): 48.2 deg at worst (extracted core), but with a
      path held on at 200 uA the margin fell from 43.0 to 20.7 deg at typ and from 39.6 to 14.3
      deg at fast (loopforce bench), far past a tenth of that open row's figure. Not taken.
   2. The pull-down mirror at half its ratio (1/2): 72.6 deg at worst (schematic), but at VIN
      1.0 V the pull-down ran out, VOUT stood at 0.887 V at 200 uA and the loop crossed at
      12 kHz. Not taken.
   3. A pole in the pull-down, 2 to 8 pF on its mirror node: 69 to 89 deg at 1.35 V, but at
      1.0 V, where the well path carries the loop, 35, 27 and 21 deg (schematic). Not taken.
   4. A zero in the well path, a resistor in series with the plates: 100 kOhm gave 58.7 deg at
      worst with 10.8 dB of gain margin, 400 kOhm 11.8 deg, 50 kOhm 58.2 deg with 14.8 dB
      (schematic).

   The design takes 50 kOhm of high_po between NW and the plates (regulator notes, section
   Well-bias generator and clamp). Row ``pm_vin`` is met at every corner and VIN (regulator
   notes, section Results).

Booster
   With the gate paths in place the transient booster moved no figure by more than 1 mV
   (220.0 against 217.2 mV of wake-up dip at typ), and its standing current at light load is a
   quarter of a nanoamp. It is removed, with its two MIM plates and its sink.

Layout
------

Trunks without their top via
   The metal2 risers had a via2 at the channel end only, so G, NW, NA and ND were split and LVS
   failed. Each riser now has a via2 at both ends.

Well zero: NW track cut short
   Drawing the well zero, the NW track was ended at its label, left of the steering unit's
   contacts, so LVS found NW split in two, and the via2 under the zero's metal4 wire had a
   metal3 pad under the 0.24 um2 minimum area. The track spans the steering unit's drain again,
   and the pad is 0.6 um square.

Metal1 area on unused gate pads
   The generator's poly-contact pad on a 0.18 um gate is 0.29 by 0.23 um, under the 0.083 um2
   minimum area of metal1 (38 KLayout and 114 Magic errors). Pads that nothing joins are widened
   to 0.29 by 0.32 um.

Source fed only through the well
   The G-gated pull-down's source was tied to its own ring, which reached the array's rings only
   through the NW well, and sign-off counts such a source as open. A local-interconnect bridge
   joins the two rings.

Replica junction with source and drain on one net
   With every contact of the clamp's junction replica on VIN, Magic gave that device the whole
   VIN diffusion as its junction (61.8 um2 and 439 um against 3.48 and 24.58). The replica's
   drain now goes to VOUT, as a pass unit's does, so it copies both junctions of a unit and is
   extracted with its drawn areas. On the schematic this also moved the clamp's excess at ss,
   70 C from 42.6 to 19.9 mV.

Resistor rings of two lengths
   Where a 202.89 um resistor shared its ring with a 167.4 um one, the two rings' contact rows
   overlapped out of step, and Magic refused the partial overlap between subcells. The odd-sized
   neighbour is drawn without contacts on the shared side, as are the floor detector's row over
   the replica copy and the floor switch.

Wire loads in the drawn core
   LVS cannot match ideal capacitors, so the core's estimated wire loads left the schematic when
   the layout was drawn. Every regulator bench now simulates the extracted core.

Model
-----

Model bench slow under sign-off
   Sign-off's ``.spiceinit`` sets ``ngbehavior=hsa``, and with it every DC point of the OTA
   block runs fell back to gmin stepping (about 35 ms a point). The setting stays, and the
   sweep grids were cut to a few thousand points, so a corner costs about one CPU-minute.

Model operating point at VOUT of -14 V
   At fast the model's inner nodes started at 0 V and SB had no DC path, so the operating point
   settled far off the rails. Each inner node now has 1 pS to VSS, and G, DRV, SB and NW get
   nodesets from the transistor step's operating point.

Driver fit off by the hold current (superseded: the hold is gone)
   In a rising DRV sweep the release hold set itself while DRV was near 0 V, and its current
   entered the driver fit. DRV is now swept downward, and points with the hold set are dropped.

Model amplifier with the catches on DRV
   Held-DRV sweeps past the catches' levels carried microamps of catch current into DRV, which
   the pair's shape could not follow (residual 0.28). The fit runs hold PD and PU, read the
   catch currents at those sources, fit the pair alone and the catches apart.

Model paths as static dead zones
   Paths written as static functions of FB - REF gave 51 mV of undershoot against 71 mV at typ
   (27.7 %). In the circuit the down path acts only after DRV reaches its catch and the catch
   has charged PD to the diode's turn-on, about 0.25 us later. The model carries both catches
   on DRV with the PD and PU nodes and their measured capacitance.

Model step aborted at PU
   A Newton step put PU above VIN, the difference of the up output and its copy went negative,
   and a smooth minimum raised it to a non-integer power. The mirror output, up output and copy
   are taken in saturation, where they stay positive.

Model offset from the large-signal fit
   The fit put the pair's balance 7.3 mV above REF at slow where the OTA balances 2.0 mV above
   it, and the model's VOUT started 19 mV high. The offset now comes from the open-DRV operating
   point.

OTA gain 3.4 times too high
   The large-signal fit lost the OTA's output conductance. It is now set from the measured
   low-frequency gain with DRV open (about 92 at typ).
