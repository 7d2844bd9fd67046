Regulator design notes
======================

The regulator is three hand-written blocks: ``bunlo_core`` (pass array, drive replica, sense
copy, well-bias generator and clamp), ``bunlo_ota`` (bias, error amplifier, gate driver,
compensation, booster and release path) and ``bunlo_divider``. It follows the architecture's
sections Gate drive, Blocks and Budgets.

Unless a table names another command, every figure below comes from ``signoff run
signoff/bunlo.toml`` (sign-off 1.6c) on 2026-12-25. That run simulates ``bunlo_core`` from
its drawn layout, extracted with capacitance only, and every other block from its schematic.
Sign-off's netlist column reads "schematic" for such a mix. The ``cells.spice`` of each run holds
the extracted core, with its 182 wiring capacitors.

Normal operation
----------------

The OTA compares FB with REF. Its output DRV drives an NMOS transconductor whose drain is the
pass gate G, and G is loaded by a diode-connected replica of the pass unit, so the pass array
carries about 750 times the driver current while it is saturated. The driver has a 168 kOhm
source resistor to VSS and, above it, a cascode on IBN that caps its current at about
0.75 uA. Cc (40 pF of MIM in 22 plates of 30 by 30 um, with about 40 kOhm of high_po in series)
runs from VOUT to G. Every resistor that sets a current is res_high_po in series units 0.35 um
wide (see Resistor change).

- We use 14 pass units of 12/0.18. The 0.15 um unit leaks about 70 times more at ff, 70 C and
  zero Vsg (3.5 nA against 0.05 nA a unit), which held VOUT at 0.92 to 0.93 V at 1 uA. The longer
  unit costs about 40 % of drive, which the well path more than returns.
- The replica (20 units of 4.5/0.18 in series) and the sense copy (4 units of 3.5/0.18) use
  the pass length. Our first replica was a single 8/1.25 device. Its threshold is 0.2 V above
  the pass unit's, and the array ran at 80 000 times its current instead of 400.
- The sense copy feeds the OTA tail, so the tail goes from 0.5 uA at light load to about
  1.5 uA at 200 uA.
- The booster is a common-gate NMOS with 2 pF from VOUT to its source. Its standing current
  is a quarter of the driver current, taken from a degenerated copy of the driver, so the
  replica supplies it at every load. We first tried a fixed 30 nA standing current with a
  fixed cancel current from VIN. The two differ by a few nA across the lvt length bins (-4 nA
  at typical), the pass array multiplies that by 750, and at no load VOUT rose out of the
  window.

Resistor change
---------------

The first cut set the bias, the driver and booster degeneration and the well threshold with
res_xhigh_po. Under the kit's combined models, which sign-off simulates with, that resistor
loses its temperature coefficients (ngspice drops them from its ``.model`` card) and can settle
on an operating point of kilovolts. Each is now res_high_po at 0.35 um in series units, with the
same resistance at 27 C (1.40 Mohm bias in eight units, 169 kOhm driver degeneration, 671 kOhm
booster degeneration in four, 1.34 Mohm well threshold in eight). res_high_po keeps
tc1 = 0.51e-3/K, so the beta multiplier's current now follows the device that is drawn. The
sink and window bias resistors moved the same way. The divider stays res_xhigh_po, and every
bench starts it from its regulated levels with a nodeset.

.. list-table:: Rows at 0 and 70 C before and after the change
   :header-rows: 1

   * - Figure
     - First cut
     - After the change
     - Now
   * - Ground current, 70 C, 1.0 V, 200 uA (typ, slow, fast)
     - 3.06, 2.74, 3.43 uA
     - 3.01, 2.79, 3.30 uA
     - 3.01, 2.79, 3.30 uA
   * - Phase margin at 1 uA (typ, slow, fast)
     - 53.1, 48.3, 69.8 deg
     - 53.2, 48.5, 69.6 deg
     - 53.8, 49.4, 68.8 deg
   * - Phase margin at 200 uA (typ, slow, fast)
     - 94.1, 59.8, 85.2 deg
     - 94.2, 59.8, 89.6 deg
     - 86.6, 59.8, 85.5 deg
   * - Drive at ss, 0 C, 1.0 V
     - 771 uA
     -
     - 792 uA
   * - Mean less 3 sigma of VOUT, 30 samples
     - 0.8829 V
     -
     - 0.8848 V
   * - PSRR at 1 kHz, slow
     - 23.5 dB
     - 25.1 dB
     - 25.1 dB

The first cut's figures are from the previous results table, on the schematic. "After the
change" is ``signoff sim signoff/bunlo.toml reg step loop iq ignd startup --corner
typ,slow,fast`` on the schematic with only the resistors and MIM plates changed; drive and
mismatch were not run at that step. "Now" adds the release hold, the extracted core and Rz of
about 40 kOhm, and comes from the sign-off run named at the top. The resistor change itself moved every row by under 0.2 uA or 5 degrees.

Well-bias generator and clamp
-----------------------------

An uncapped 1/8 copy of the driver is compared with 0.6 times 1/8 of the driver cap, and only
the excess is mirrored onto NW. The pull-down passes through an lvt PMOS gated by G, so the
well moves only while G is near its floor. A 20 nA pull-up returns NW to VIN, and 7.2 pF of
MIM from NW to VIN compensates the well path.

The clamp reference is one pass unit in its own well, with source and gate on VIN and drain on
VOUT, so it copies both junctions of a unit. Its node NA sits one junction drop (about 7 nA)
below VIN. An NMOS follower from VIN, ten times the reference diode, supplies the pull-down
current before NW falls much below NA.

The well bench shows the technique at work. It runs at VIN 1.0 V, at 0 and 70 C on every
corner, with resistive loads that draw 1 uA to 2 mA at 0.9 V, each load a fresh settled run.
It reads VIN - NW, the clamp reference VIN - NA, and the array's junction current from a copy of
the 14 units' junctions driven by the array's own VIN, VOUT and NW.

.. list-table:: Forward bias VIN - NW in mV over load, VIN 1.0 V (well bench, extracted core)
   :header-rows: 1

   * - Corner
     - 1 to 100 uA
     - 200 uA
     - 400 uA
     - 600 uA
     - 800 uA
     - 2 mA
     - VIN - NA
     - Junction at 2 mA
   * - typ, 0 C
     - 0
     - 83
     - 283
     - 413
     - 483
     - 483
     - 498
     - 8 nA
   * - typ, 70 C
     - 0
     - 38
     - 262
     - 356
     - 375
     - 389
     - 377
     - 178 nA
   * - slow, 0 C
     - 0
     - 140
     - 327
     - 448
     - 463
     - 463
     - 501
     - 4 nA
   * - slow, 70 C
     - 0
     - 39
     - 263
     - 366
     - 385
     - 393
     - 373
     - 200 nA
   * - fast, 0 C
     - 0
     - 43
     - 254
     - 391
     - 469
     - 500
     - 496
     - 14 nA
   * - fast, 70 C
     - 0
     - 37
     - 266
     - 346
     - 363
     - 380
     - 381
     - 144 nA

Up to 100 uA NW sits at VIN (at most 0.05 mV of forward bias). From 200 uA the gate reaches its
floor and the well takes over, and past the drive limit (VOUT leaves the window between 600 uA
and 1 mA at VIN 1.0 V) the clamp alone holds NW. The array's junction current stays under its 0.3 uA share of
the ground-current budget, at 0.200 uA worst (slow, 70 C). At the ground-current row's own
point (200 uA) the junction carries under 0.1 nA.

Hot, NW goes past the replica reference by up to 19.9 mV (slow, 70 C), where the architecture
asks the clamp to hold it at or below. The reference diode's PMOS feed runs out of headroom at
VIN 1.0 V and 70 C, so the reference current falls and the follower's gate sits low. The own
row well_clamp is listed as open, with the attempts in the design failures.

Release path
------------

When the load falls from 200 to 1 uA, the pass keeps its old current until G has risen by
about 160 mV against VOUT, and the replica alone lifts G through 40 pF in hundreds of
microseconds. A small comparator on REF and FB (27 nA tail, 50 um2 a device) trips once FB is
about 14 mV above REF. It then pulls G up by 540 times a G-gated copy of the replica and
discharges VOUT at 1.3 uA (0.9 uA at slow, 2.1 uA at fast, read from operating points of
scratch decks on the extracted core, not kept). Because the pull-up fades as the pass turns
off, G stops near its light-load level.

Under mismatch at fast the trip sits 34 mV above the light-load VOUT with about 9.5 mV sigma
(11 samples of a scratch DC deck on the schematic, not kept), so in some samples the comparator released with VOUT still above 0.945 V. Below the trip only
the replica's few nA lifted G against Cc, and VOUT fell at about 40 mV/ms. A latch set with the
comparator now keeps 20 to 30 nA from the bias flowing into G below the trip (10 to 15 nA at
slow, 30 to 45 nA at fast, from the same scratch operating points), and clears once the driver carries about 30 nA, that is once the
loop has VOUT back at its light-load level. Over 30 samples at fast the sign-off run gives 154
to 176 mV of overshoot and 17.9 to 44.5 us of re-entry (extracted core).

We tried two other pull-ups first. A fixed pull-up to VIN gated by the same kind of trip drove
G to VIN, left the driver a 20 us slew back, and the loop fell into a relaxation cycle at no
load (VOUT 0.86 to 0.99 V, about 180 us period). A pull-up proportional to the replica current
without a comparator never oscillated but faded too early, so VOUT stayed near 1.07 V for
500 us after a release.

The same pull-up holds G at VIN while the start-up node is high, so VIN can ramp with the pass
array off.

Results
-------

.. list-table:: Figures (signoff run, extracted core)
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - Bench
   * - VOUT at 1.2 V, 100 uA
     - 0.9037 V
     -
     -
     - typ
   * - VOUT over VIN 1.0 to 1.5 V, 1 to 200 uA
     - 0.9014 to 0.9087 V
     - 0.9000 to 0.9072 V
     - 0.9094 to 0.9164 V
     - reg
   * - Phase margin at 1 uA
     - 53.8 deg
     - 49.4 deg
     - 68.8 deg
     - loop
   * - Phase margin at 200 uA
     - 86.6 deg
     - 59.8 deg
     - 85.5 deg
     - loop
   * - Undershoot, 10 to 100 uA
     - 115.2 mV
     - 107.6 mV
     - 128.8 mV
     - step
   * - Overshoot and re-entry after a release
     - 175.4 mV, 29.0 us
     - 99.4 mV, 23.5 us
     - 163.4 mV, 21.9 us
     - step
   * - The same, worst of 30 mismatch samples
     -
     -
     - 176.5 mV, 44.5 us
     - step
   * - VOUT 400 us after a 100 us VIN ramp
     - 0.9082 V
     - 0.9064 V
     - 0.9269 V
     - startup
   * - VOUT after a 100 ms VIN ramp
     - 0.9083 V
     - 0.9067 V
     - 0.9164 V
     - startslow
   * - Quiescent current, 1.2 V, no load
     - 0.881 uA
     -
     -
     - iq
   * - Ground current, 70 C, 1.0 V, 200 uA
     - 3.01 uA
     - 2.79 uA
     - 3.30 uA
     - ignd
   * - PSRR at 1 kHz, 100 uA
     - 47.8 dB
     - 25.1 dB
     - 45.7 dB
     - psrr
   * - VOUT over 30 mismatch samples, ss, 0 C, 1.0 V, 200 uA
     -
     - 0.8907 to 0.9126 V, mean 0.8999 V, sigma 5.0 mV, mean - 3 sigma 0.8848 V
     -
     - mc
   * - Drive available at that point
     -
     - 792 uA, 749 to 843 uA over the samples
     -
     - mc
   * - Array junction current past the drive limit, 1.0 V, 70 C
     - 0.178 uA
     - 0.200 uA
     - 0.144 uA
     - well

The PSRR at the slow corner misses the 30 dB stretch limit. At ss, 1.0 V and 100 uA the gate
sits near its floor and the loop gain at 1 kHz is low.

Poles at typical
----------------

This table and the next are from the first cut (schematic, before the resistor change, the
release hold and the change of Rz from 29 to 40 kOhm) and were not rerun. The crossover is from the loop bench. The output and gate poles use the operating point of
the pass array and replica (``gm``, ``gds``) with CL = 300 pF and Cc = 40 pF. The DRV, FB and
NW poles use the node conductance at the operating point and the node capacitance read from
a 100 MHz AC run with the loop opened at FB (45 fF, 0.76 pF and 7.8 pF).

.. list-table:: Poles and crossover at typical, 1.2 V (schematic)
   :header-rows: 1

   * - Load
     - Gate (dominant)
     - Output
     - DRV
     - FB
     - NW
     - Crossover
   * - 1 uA
     - 25 Hz
     - 11 kHz
     - 115 kHz
     - 314 kHz
     - 14 kHz
     - 6.1 kHz
   * - 10 uA
     - 160 Hz
     - 84 kHz
     - 127 kHz
     - 314 kHz
     - 14 kHz
     - 44 kHz
   * - 200 uA
     - 2.1 kHz
     - 1.5 MHz
     - 386 kHz
     - 314 kHz
     - 14 kHz
     - 330 kHz

The FB node also has the divider zero at 122 kHz, and Rz puts a zero at 136 kHz. At 200 uA
the crossover sits next to the DRV and FB poles, and the two zeros hold the margin at 94 deg.
The NW pole is the pull-up's triode conductance on 7.8 pF. It is outside the loop while the
well is idle, which is every load at typical.

Loop outside CI
---------------

The loop bench was also run at the loads where the gate and well paths hand over, with
``signoff sim signoff/bunlo.toml loop --at iload=...`` (schematic).

.. list-table:: Phase margin and crossover outside CI (schematic)
   :header-rows: 1

   * - Corner
     - Load
     - Phase margin
     - Crossover
     - Gain margin
   * - slow
     - no load
     - 53.5 deg
     - 1.4 kHz
     - 16.8 dB
   * - slow
     - 10 uA
     - 60.7 deg
     - 49 kHz
     - 18.7 dB
   * - slow
     - 100 uA
     - 99.8 deg
     - 154 kHz
     - 22.4 dB
   * - slow
     - 150 uA
     - 58.5 deg
     - 173 kHz
     - 23.4 dB
   * - typ
     - 10 uA
     - 57.3 deg
     - 44 kHz
     - 18.3 dB
   * - fast
     - 10 uA
     - 63.3 deg
     - 29 kHz
     - 21.8 dB

Operating point
---------------

With the cap device below the driver and the source resistor between them, both ends of that
xhigh_po were floating nodes. ngspice then settled some runs on an operating point with the
resistor's top node at 48 kV, G at 1.31 V above a 1.0 V VIN and VOUT at -0.62 V. The cap device
is now a cascode above the driver, so the resistor returns to VSS, and every current-setting
resistor is now res_high_po. The divider's three xhigh_po units remain, and its middle node is
the one xhigh_po node left floating, so every bench starts the divider from its regulated
levels with a nodeset.

Every point of every bench writes its whole operating-point listing (``print all`` after
``op``), AC benches included, and the measurement fails the point if any node lies more than
0.1 V outside VSS to the highest node the bench drives (VIN, VTEST or REF). The selftest's
co-simulated controller runs once a session, so that bench reads the initial transient
solution from its log instead.

Crossings
---------

Each block's benches were run once at the crossings of the specification's ranges with ``make
crossings`` (``signoff sim crossings/bunlo_crossings.toml typ reg step loop startup well
sinkloop selftest`` at the seven corners below, extracted core). The configuration includes
``signoff/bunlo.toml`` and adds the crossing corners. Rows with mismatch samples ran their 30
samples at each crossing, and the well bench kept its own VIN 1.0 V and 0 and 70 C.

.. list-table:: Crossings (make crossings, extracted core)
   :header-rows: 1

   * - Crossing
     - VOUT range (reg)
     - PM 1 uA / 200 uA
     - Undershoot
     - Release
     - Self-test, sink
     - Release, 30 samples

   * - ss, 0 C, 1.0 V (slow)
     - 0.9000 to 0.9072 V
     - 49.4 / 59.8 deg
     - 107.6 mV
     - 99.4 mV, 23.5 us
     - PASS in 87, 169.4 uA
     - 6 of 30 unsettled
   * - ff, 70 C, 1.0 V
     - 0.9094 to 0.9164 V
     - 57.6 / 98.7 deg
     - 126.7 mV
     - 94.3 mV, 12.5 us
     - PASS in 87, 219.6 uA
     - 1 of 30 unsettled
   * - ff, 0 C, 1.5 V
     - 0.9025 to 0.9093 V
     - 62.6 / 75.3 deg
     - 102.4 mV
     - 158.9 mV, 24.1 us
     - PASS in 87, 225.8 uA
     - 2 of 30 unsettled
   * - ss, 70 C, 1.0 V
     - 0.9007 to 0.9089 V
     - 57.1 / 83.9 deg
     - 129.2 mV
     - 102.9 mV, 18.1 us
     - PASS in 87, 164.1 uA
     - 2 of 30 unsettled
   * - ss, 70 C, 1.5 V
     - 0.9007 to 0.9089 V
     - 63.7 / 73.9 deg
     - 130.2 mV
     - 192.8 mV, 31.4 us
     - PASS in 87, 164.1 uA
     - 2 of 30 unsettled
   * - ss, 0 C, 1.0 V, res and cap low
     - 0.8997 to 0.9073 V
     - 46.0 / 45.2 deg
     - 102.6 mV
     - 99.5 mV, 15.1 us
     - PASS in 87, 225.3 uA
     - 6 of 30 unsettled
   * - ff, 70 C, 1.5 V, res and cap high
     - 0.9082 to 0.9157 V
     - 69.6 / 99.1 deg
     - 132.3 mV
     - 165.6 mV, 36.1 us
     - PASS in 87, 164.7 uA
     - **re-entry up to 67.6 us**

The reg bench sweeps VIN itself, so its range is the same at the two ss, 70 C crossings. Start-up
gave 0.906 to 0.924 V everywhere, and the sink follower 74.5 to 80.8 deg with 7.4 to 9.4 us of
settling. The well rows gave the same pattern as at the locked corners, with the array junction
at 0.252 uA worst (ss with low passives, 70 C) and the clamp 17.5 mV past its reference there.

The first crossings run, with Rz at 29 kOhm, gave 44.9 and 42.1 deg at ss, 0 C, 1.0 V with res
and cap low. Rz is now about 40 kOhm (see the design failures, section Loop margin at ss with
low passives), which gives the 46.0 and 45.2 deg above. The gain margin at ff, 0 C, 1.5 V and
200 uA is then 9.8 dB. One case misses and is listed in the pending list. The release falls
into a cycle or settles slowly in some mismatch samples at every crossing but the fast one with
high passives, where re-entry takes up to 67.6 us.

Layout
------

``layout/bunlo_core.tcl`` draws the core in Magic from the kit's device generators, with its
wiring painted by the script, and ``make layout`` writes ``build/layout/bunlo_core.gds``. The
14 pass units and four dummies (gate, source and drain on NW) form two rows of nine in the NW
well, sharing guard rings and one gate bar in the middle. The G-gated well pull-down sits in
the same well. The clamp's junction replica is a pass unit in its own well (NA) beside the
array. The drive replica, sense copy, pull-up, clamp feed and pull-down mirror share a VIN well
below it, with the NMOS row of the well generator and clamp on the substrate below that. The
eight well-threshold resistor units stand in a column at the left and the four 30 by 30 um
well MIM plates in a column at the right. The substrate is tapped by a ring around the NW well
and by the NMOS sources' rings.

.. list-table:: Drawn core (signoff run signoff/bunlo_core.toml, extracted)
   :header-rows: 1

   * - Figure
     - Value
   * - Size
     - 73.6 by 173.2 um, 12 736 um2
   * - Wiring capacitance, total
     - 784 fF
   * - G
     - 40.6 fF (16.1 fF to VIN)
   * - NW
     - 459 fF (348 fF to VIN, beside the 7.2 pF MIM)
   * - VOUT
     - 60.8 fF (37.9 fF to VIN)
   * - Ground current, 70 C, 1.0 V, 200 uA
     - 3.01, 2.79, 3.30 uA at typ, slow, fast

DRC is clean in KLayout's deck and in Magic's full rules, and LVS matches. The height is set by
the resistor column, and there is unused area beside it. No density fill is drawn and antenna
rules are not run.

Open points
-----------

- The clamp lets NW pass the replica reference by up to 19.9 mV when hot (own row well_clamp).
- The release cycle or slow settling under mismatch at typ (3 of 30), slow (6 of 30) and the
  crossings, and re-entry up to 67.6 us at ff, 70 C with high passives. Its cause is in the
  well generator (see the design failures, section Release cycle under mismatch at typ and
  slow).
- The loop at ss, 0 C with low passives has 45.2 deg at 200 uA, just over its limit, and the
  gain margin at ff, 0 C, 1.5 V and 200 uA is 9.8 dB.
- The slow corner's phase margin at 1 uA is 49.4 deg, under the 55 deg aim.
- PSRR at the slow corner is 25.1 dB, under the 30 dB stretch limit.
