Regulator design notes
======================

The regulator is three hand-written blocks: ``bunlo_core`` (pass array, drive replica, sense
copy, well-bias generator and clamp), ``bunlo_ota`` (bias, error amplifier, gate driver,
compensation and the two class-B gate paths) and ``bunlo_divider``. It follows the
architecture's sections Gate drive, Light-load dynamics, Blocks and Budgets.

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
- The sense copy feeds the OTA tail, so the tail goes from 1 uA at light load to about
  2 uA at 200 uA. The base was 0.5 uA until the gate paths came in. A larger tail lets DRV
  cross its range within a 1 us load edge, which the wake-up needs at fast.
- The first cut had a transient booster, a common-gate NMOS with 2 pF from VOUT to its source
  and a standing current of a quarter of the driver's. With the gate paths in place it moved no
  figure by more than 3 mV, and its standing current at 1 uA is a quarter of a nanoamp, so it
  was removed.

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
   * - Ground current, 70 C, 1.0 V, 200 uA (typ, slow, fast)
     - 3.06, 2.74, 3.43 uA
     - 3.01, 2.79, 3.30 uA
   * - Phase margin at 1 uA (typ, slow, fast)
     - 53.1, 48.3, 69.8 deg
     - 53.2, 48.5, 69.6 deg
   * - Phase margin at 200 uA (typ, slow, fast)
     - 94.1, 59.8, 85.2 deg
     - 94.2, 59.8, 89.6 deg
   * - Drive at ss, 0 C, 1.0 V
     - 771 uA
     -
   * - Mean less 3 sigma of VOUT, 30 samples
     - 0.8829 V
     -
   * - PSRR at 1 kHz, slow
     - 23.5 dB
     - 25.1 dB

The first cut's figures are from the previous results table, on the schematic. "After the
change" is ``signoff sim signoff/bunlo.toml reg step loop iq ignd startup --corner
typ,slow,fast`` on the schematic with only the resistors and MIM plates changed; drive and
mismatch were not run at that step. The resistor change moved every row by under 0.2 uA or 5
degrees. The rows of the present circuit are in Results.

Well-bias generator and clamp
-----------------------------

An uncapped 1/8 copy of the driver is compared with 0.7 times 1/8 of the driver cap, and the
excess is mirrored into the clamp's steering pair. The pull-down acts only while a floor
detector finds G at its floor. About 2 Mohm of res_high_po (12 units) pulls NW back to VIN, and
7.2 pF of MIM from NW to VIN compensates the well path. With a resistive pull-up VIN - NW is a
static function of the excess, and NW returns to within 5 mV of VIN 40 to 70 us after the
excess ends (the 20 nA pull-up of the first cut took about 50 ms).

G has two floors. At ss, 0 C the replica cannot carry the cap current above the node under the
cap device, and G falls onto that node. At every other corner G stops where the drive replica
carries the cap current, 65 to 210 mV at VIN 1.0 V. The detector compares a G-gated copy of the
replica at half its density (40 replica units in series) with a 5/12 copy of the cap device
and its degeneration, and a unit on IBN with its source on G, mirrored four times, helps at
the cold floor. It puts at most 7 nA into G, and only near that floor. Away from the floor a
PMOS shorts the copy's diode, so no excess reaches NW during a catch. The pull-down is off by
51 mV above the floor at every corner. The floors and that margin come from scratch runs of the
core on the schematic with the threshold at 0.6 of the cap, not kept.

The clamp's reference is one pass unit in its own well, with source and gate on VIN and drain
on VOUT, so it copies both junctions of a unit. The whole 13 nA IBN-mirror sink runs through it,
and its node NA drives gates only. The pull-down sinks the common source of a steering pair of
lvt units, one diode-connected on NW and two with their gates on NA and drains on VIN. As NW
nears NA the pull-down current moves to the VIN side, so NW stays above NA.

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
     - 0.01
     - 112
     - 280
     - 316
     - 350
     - 454
     - 578
     - 3.4 nA
   * - typ, 70 C
     - 0.05
     - 76
     - 131
     - 165
     - 195
     - 286
     - 391
     - 14.0 nA
   * - slow, 0 C
     - 1.51
     - 161
     - 330
     - 391
     - 422
     - 473
     - 570
     - 6.1 nA
   * - slow, 70 C
     - 0.05
     - 87
     - 196
     - 225
     - 247
     - 304
     - 382
     - 21.8 nA
   * - fast, 0 C
     - 0.01
     - 79
     - 204
     - 236
     - 267
     - 396
     - 586
     - 0.6 nA
   * - fast, 70 C
     - 0.05
     - 27
     - 71
     - 108
     - 141
     - 255
     - 400
     - 6.6 nA

Up to 100 uA NW sits at VIN (1.5 mV at most, at ss, 0 C and 100 uA, where G is within 15 mV
of its floor). From 200 uA the gate nears its floor and the well takes over, and past the drive
limit the clamp holds NW at or above NA: NW ends 78 to 190 mV above NA at 2 mA. The forward bias
follows the pull-down current through the 2 Mohm pull-up, so it rises along the load ramp instead
of jumping to the clamp. The array's junction carries 21.8 nA at most, against its 0.3 uA share
of the ground-current budget. The floor detector's comparator adds about 0.14 uA to the ground
current at its row's point.

Gate paths
----------

The gate driver is capped at about 0.75 uA, and at light load every current that moves G scales
with the load. Two class-B paths move G when the error amplifier's pair is out of balance, and
carry nothing inside their dead zones. Both take their edge from DRV, the pair's own output, so
no second input pair adds an offset, and both take their current from the pair.

- Down path (the wake-up). A catch copies the FB input device with its source on DRV. It
  conducts once DRV nears TAIL, where the pair current no longer fits the driver, and then
  takes the pair's imbalance. Past a dead zone of about 30 nA a diode mirrors it onto G 16 times
  over, and 80 IBN units cap the sink near 4.8 uA. The catch's body sits on TAIL with the pair,
  which keeps its well's capacitance off DRV.
- Up path (the release). A catch of twice the mirror output with its source on DRV supplies
  the REF-side current that the FB side no longer takes once DRV falls to its floor. Past a dead
  zone of about 6 nA it feeds a PMOS diode with 3.5 Mohm in its source, so the output (three
  times the diode) grows as Ic exp(Ic R / nUt): tens of nA from the catch become microamps,
  while near the edge the path adds little loop gain. The up current passes a G-gated copy of
  800 times the drive replica (40 pass-length units), so it fades as the pass turns off, and G
  stops above its light-load level instead of winding up to VIN.
- At rest the up catch carries twice the mirror current times exp(-DRV/nUt), about 2 nA at ff,
  70 C and 1 uA, inside its dead zone. The up output's own leakage flows into G, where the driver
  takes it up, so no standing current of the paths pulls on G.
- The start-up node holds the up path on until the bias runs, so VIN ramps with the pass array
  off.

The step bench's 1 to 200 uA point is the wake-up of the node's controller. The down path
engages once DRV reaches the top of its range, about 0.5 us into the edge at fast, and the cap
keeps it from ringing hard against Rz and the pass array at the heavy end. VOUT still rings for
about 8 us at typ and fast after the dip (datasheet, Wake-up and release), inside the window. The 200 to 1 uA point is
the release. The up path engages within a few mV of the pair's balance and cuts the overshoot.
After it G stops 110 to 140 mV above its light-load level, so when VOUT falls back to its level
the driver catches it about 25 mV low and pulls G past that level, and VOUT rebounds about
30 mV above its own level before the up path, near its edge, lifts G again. A sample whose
light-load VOUT sits about 10 mV high leaves the window again during that rebound, which is
the open case of row ``reentry_mc``.

With a path held on, the loop is weaker than idle (loopforce bench, own row ``pm_active``). At
10 uA it keeps its margin either way. At 1 uA the idle loop already crosses at about 7 kHz,
near the 6 to 13 kHz output pole, and a conducting path adds about ten times the idle gate
path's transconductance. At 200 uA the up path's expanded gain meets Rz and the pass array's
5 mS. The row stays open with its figures (Results). The transient rows pass through these
states in large signal and settle in every sample of the sign-off run.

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
     - 0.9036 V
     -
     -
     - typ
   * - VOUT over VIN 1.0 to 1.5 V, 1 to 200 uA
     - 0.8974 to 0.9090 V
     - 0.8968 to 0.9074 V
     - 0.8970 to 0.9170 V
     - reg
   * - Phase margin at 1 uA
     - 54.1 deg
     - 48.3 deg
     - 49.0 deg
     - loop
   * - Phase margin at 200 uA
     - 80.2 deg
     - 72.0 deg
     - 129.6 deg
     - loop
   * - Phase margin with a path held on, 1 / 10 / 200 uA
     - 21.0 / 76.9 / -51.0 deg
     - 25.3 / 87.7 / 9.5 deg
     - 17.7 / 70.2 / -36.7 deg
     - loopforce
   * - Undershoot, 10 to 100 uA
     - 77.2 mV
     - 77.7 mV
     - 84.2 mV
     - step
   * - Wake-up dip, 1 to 200 uA
     - 151.8 mV
     - 166.8 mV
     - 170.5 mV
     - step
   * - The same, worst of 30 mismatch samples
     - 173.7 mV
     - 189.2 mV
     - 193.8 mV
     - step
   * - Overshoot and re-entry after a release
     - 114.5 mV, 30.6 us
     - 100.4 mV, 27.5 us
     - 119.1 mV, 31.9 us
     - step
   * - The same, worst of 30 mismatch samples
     - 125.7 mV, 35.5 us
     - 109.9 mV, 28.6 us
     - 128.4 mV, 79.4 us
     - step
   * - VIN - NW back within 5 mV after the 200 to 1 uA release
     -
     - 69.3 us
     -
     - step
   * - VOUT 400 us after a 100 us VIN ramp
     - 0.9086 V
     - 0.9069 V
     - 0.9170 V
     - startup
   * - VOUT after a 100 ms VIN ramp
     - 0.9086 V
     - 0.9069 V
     - 0.9170 V
     - startslow
   * - Quiescent current, 1.2 V, no load
     - 1.099 uA
     -
     -
     - iq
   * - Ground current, 70 C, 1.0 V, 200 uA
     - 2.90 uA
     - 2.72 uA
     - 3.32 uA
     - ignd
   * - PSRR at 1 kHz, 100 uA
     - 45.5 dB
     - 21.7 dB
     - 42.3 dB
     - psrr
   * - Mean less 3 sigma of VOUT, 30 samples, ss, 0 C, 1.0 V, 200 uA
     -
     - 0.8804 V
     -
     - mc
   * - Drive available at that point
     -
     - 990 uA
     -
     - mc
   * - Array junction current past the drive limit, 1.0 V, 70 C
     - 14.0 nA
     - 21.8 nA
     - 6.6 nA
     - well

Every sample of the step bench settles at every point in the 90 mismatch runs. One sample at
fast re-enters the window at 79.4 us after the 200 to 1 uA release (section Gate paths), and the
loop with a path held on misses its own row at 1 and 200 uA. Both are listed open. The PSRR at
the slow corner misses the 30 dB stretch limit. At ss, 1.0 V and 100 uA the gate sits near its
floor and the loop gain at 1 kHz is low. The quiescent current rose from 0.88 to 1.10 uA with
the 1 uA base tail.

Poles at typical
----------------

This table is from the first cut (schematic, before the resistor change, the gate paths and
the change of Rz from 29 to 40 kOhm) and was not rerun. The crossover is from the loop bench. The output and gate poles use the operating point of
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
well, sharing guard rings and one gate bar in the middle, and the well holds nothing else. The
clamp's junction replica is a pass unit in its own well (NA) beside the array. The drive
replica, the sense copy, the floor detector's 40-unit replica copy over it, the detector's
diode and mirror, the well pull-down mirror and the floor switch share a VIN well below. The
NMOS row of the well generator, floor detector, steering pair and clamp sink sits on the
substrate below that. The 22 resistor units (12 of the pull-up, 8 of the well threshold and the
detector's 2) stand in one row of shared rings at the left, and the four 30 by 30 um well MIM
plates in a column at the right. The substrate is tapped by a ring around the NW well and by the
NMOS sources' rings.

.. list-table:: Drawn core (signoff run signoff/bunlo_core.toml, extracted)
   :header-rows: 1

   * - Figure
     - Value
   * - Size
     - 91.3 by 208.6 um, 19 039 um2
   * - Devices and nets (LVS)
     - 91 and 77
   * - Ground current, 70 C, 1.0 V, 200 uA
     - 2.90, 2.72, 3.32 uA at typ, slow, fast

DRC is clean in KLayout's deck and in Magic's full rules, and LVS matches. The height is set by
the two 203 um floor-detector resistors, and there is unused area beside the resistor row. No
density fill is drawn and antenna rules are not run.

Open points
-----------

- One of 30 mismatch samples at fast re-enters the window 79.4 us after the 200 to 1 uA release,
  during the rebound after the catch (own row reentry_mc, section Gate paths).
- With a gate path held on the loop keeps 45 deg at 10 uA only (own row pm_active).
- The wake-up dip under mismatch reaches 193.8 mV at fast, 6 mV inside its limit.
- The slow corner's phase margin at 1 uA is 48.3 deg, under the 55 deg aim.
- PSRR at the slow corner is 21.7 dB, under the 30 dB stretch limit.
