Regulator design notes
======================

The regulator is three hand-written blocks: ``bunlo_core`` (pass array, drive replica, sense
copy, well-bias generator and clamp), ``bunlo_ota`` (bias, error amplifier, gate driver,
compensation and the two class-B gate paths) and ``bunlo_divider``. It follows the
architecture's sections Gate drive, Light-load dynamics, Blocks and Budgets.

Unless a table names another command, every figure below comes from ``signoff run
signoff/bunlo.toml`` (sign-off 1.6c) on 2026-12-26. That run simulates ``bunlo_core`` from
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
runs from VOUT to G. Rz is shunted by 1.5 pF and by a PMOS whose conductance follows the load
(section Gate paths). Every resistor that sets a current is res_high_po in series units 0.35 um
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
7.2 pF of MIM from NW to VIN, behind 50 kOhm of high_po, compensates the well path. With a
resistive pull-up VIN - NW is a static function of the excess, and NW returns to within 5 mV of
VIN 40 to 70 us after the excess ends (the 20 nA pull-up of the first cut took about 50 ms).

Above the NW pole, near 10 kHz, the well path's gain is the pull-down's transconductance over
the plates. At 200 uA with ss, 0 C and VIN 1.1 to 1.4 V the gate sits near the driver's cap and
the pull-down is partly on, so the well path sets the loop's crossover, near 200 kHz. The
50 kOhm in series with the plates puts a zero near 440 kHz into the well path, which lifts the
margin there from 43 to 55 deg at worst (section Results; design failures, Regulator: loop
margin at 200 uA, ss, 0 C, VIN 1.1 to 1.4 V). Where the pull-down is off the resistor carries
no signal. Between the sign-off runs before and after it, the other rows without mismatch moved
by 1.5 mV (wake-up dip at slow) and 0.9 us (well return) at most. With a path held on, the down
path's margin at 200 uA at typ fell from 148.9 to 111.1 deg, far above the up path's 43.0 deg,
which sets that row.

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
     - 113
     - 280
     - 315
     - 349
     - 455
     - 578
     - 3.5 nA
   * - typ, 70 C
     - 0.05
     - 77
     - 127
     - 159
     - 189
     - 286
     - 391
     - 14.0 nA
   * - slow, 0 C
     - 1.89
     - 161
     - 330
     - 389
     - 420
     - 473
     - 570
     - 6.2 nA
   * - slow, 70 C
     - 0.05
     - 88
     - 192
     - 218
     - 241
     - 304
     - 382
     - 21.9 nA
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
     - 69
     - 106
     - 139
     - 256
     - 400
     - 6.7 nA

Up to 100 uA NW sits at VIN (1.9 mV at most, at ss, 0 C and 100 uA, where G is within 15 mV
of its floor). From 200 uA the gate nears its floor and the well takes over, and past the drive
limit the clamp holds NW at or above NA: NW ends 78 to 190 mV above NA at 2 mA. The forward bias
follows the pull-down current through the 2 Mohm pull-up, so it rises along the load ramp instead
of jumping to the clamp. The array's junction carries 21.9 nA at most, against its 0.3 uA share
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
  takes the pair's imbalance. Past a dead zone of about 30 nA a diode mirrors it onto G, and 80
  IBN units cap the sink near 4.8 uA. The mirror is drawn at L = 0.5 um, and the sink has 32
  times the diode's W/L and carries about 18 times its current at that length. With half the
  gate area of a 1 um mirror on PD, the sink starts about 0.12 us after the catch instead of
  0.17 us. The catch's body sits on TAIL with the pair, which keeps its well's capacitance off
  DRV.
- Up path (the release). A catch of twice the mirror output's W/L with its source on DRV
  supplies the REF-side current that the FB side no longer takes once DRV falls to its floor.
  Past a dead zone of about 6 nA it feeds a PMOS diode with 3.5 Mohm in its source, so the
  output (three times the diode) grows as Ic exp(Ic R / nUt): tens of nA from the catch become
  microamps, while near the edge the path adds little loop gain. The up current passes a G-gated
  copy of 800 times the drive replica (40 pass-length units), so it fades as the pass turns off,
  and G stops above its light-load level instead of winding up to VIN.
- At rest the up catch carries twice the mirror current times exp(-DRV/nUt), about 2 nA at ff,
  70 C and 1 uA, inside its dead zone. The up output's own leakage flows into G, where the driver
  takes it up, so no standing current of the paths pulls on G.
- The start-up node holds the up path on until the bias runs, so VIN ramps with the pass array
  off.

Compensation at heavy load
~~~~~~~~~~~~~~~~~~~~~~~~~~

A current i that a path draws from G moves G by i Rz within a microsecond, while Cc is still a
short, and the pass array answers with gm i Rz. At 1 uA that kick is what brings G down in time
for the wake-up. At 200 uA gm Rz is near 200, and with Rz fixed at 40 kOhm the loop that a partly
conducting down path closes through it had no margin: -46 deg at typ and -70 deg at ss, 1.5 V,
0 C, with the path held on by 1 uA into G. At ss with VIN 1.2 V and above, where G sits well
above its floor at 200 uA, the wake-up then fell into a 2 MHz cycle between the two paths that
lasted as long as the load (design failures, Gate paths: oscillation after the wake-up at ss).

- Zero tracking. A PMOS across Rz, biased from a G-gated copy of the pass current (20
  pass-length units in series, 1/750 of the array) through a diode whose source is VOUT, lowers
  Rz as the load grows. Its conductance at the operating point (extracted core, the three
  corners and ss at 1.5 V) is 0.5 to 1.5 uS at 1 uA, 4 to 10 uS at 10 uA, 16 to 33 uS at 50 uA
  and 46 to 61 uS at 200 uA, beside the 25 uS of Rz, so Rz falls from about 38 kOhm to 11 to
  14 kOhm. A lag of 1 Mohm and 0.3 pF holds Rz at its light-load value through the kick of a
  wake-up. Without the lag the wake-up dipped 30 mV more.
- 1.5 pF of MIM across Rz puts a pole next to the 2.6 MHz output pole of 200 uA.
- The short down mirror gives the path its current sooner, which the wake-up needs with the
  shunt in place.
- The pair's NMOS mirror is 35 um2 a device, under the 50 um2 of the matching budget. Its lower
  gain moves the 1 uA crossover at ss, 0 C with low passives off the steep part of the phase,
  and it damps the ringing after a wake-up. A smaller mirror damps more but spreads the offset,
  and more draws then leave the window again after a release (design failures, Gate paths:
  oscillation after the wake-up at ss). Row ``vout_mc`` holds the matching.

The tracking copy and its bias draw two 750ths of the pass current, about 0.5 uA at 200 uA,
which shows in the ground current. At 1 uA the tracking takes a few percent of Rz, where the
margin needs the whole of it.

The step bench's 1 to 200 uA point is the wake-up of the node's controller. The down path
engages once DRV reaches the top of its range, about 0.5 us into the edge at fast, and brings G
down while the tracking still holds Rz at its light-load value. The own row ``wake_vout`` runs
that point at VIN 1.0, 1.2 and 1.5 V on every corner and reads VOUT's mean over the last 20 us
of the point (Results). After the dip VOUT rings at about 2 MHz while it recovers: 60 mVpp for
about 6 us at ss, 1.5 V, 0 C, 26 mVpp for 3 us at ss, 1.2 V, and 3 to 9 mVpp for about 2 us at
the other points of the row, each about VOUT's 1 us running mean. Scratch runs of the wake-up
(extracted core, not kept) at typ, slow and fast process, VIN 1.0 to 1.5 V and 0, 27 and
70 C, in 30 mismatch draws at tt with 1.2 and 1.5 V and at ss, 1.5 V, 0 C, with edges of 2 to
7 us, with steps of 10 to 200 and 1 to 150 uA, and with VIN rising from 0 V in 1 us into 200 uA,
all settled. The worst of them, one draw at ss, 1.5 V, 0 C, rang 123 mVpp for about 7 us.

The 200 to 1 uA point is the release. The up path engages within a few mV of the pair's balance
and cuts the overshoot. G stops above its light-load level, so when VOUT falls back to its level
the driver catches it low and pulls G past that level, and VOUT rebounds above its own level
before the up path, near its edge, lifts G again, about 20 mV above its level. A draw whose
light-load VOUT sits 10 to 15 mV above the corner's own (0.925 to 0.933 V in the three late
draws of the sign-off run) leaves the window again during that rebound, which is the open case
of row ``reentry_mc``. With the tracking Rz is smaller when the release starts, so the up path's
kick is smaller and the overshoot 3 to 9 mV larger than with Rz fixed.

With a path held on, the loop is weaker than idle (loopforce bench, own row ``pm_active``). At 10
and 200 uA the down path keeps its margin. At 1 uA the idle loop already crosses at about 7 kHz,
near the 6 to 13 kHz output pole, and a conducting path adds about ten times the idle gate
path's transconductance. At 200 uA the up path's expanded gain still meets what is left of Rz
and the pass array. The row stays open with its figures (Results).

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
     - 0.9039 V
     -
     -
     - typ
   * - VOUT over VIN 1.0 to 1.5 V, 1 to 200 uA, each load from its own operating point
     - 0.8976 to 0.9096 V
     - 0.8968 to 0.9077 V
     - 0.8982 to 0.9182 V
     - reg
   * - Phase margin at 1 uA
     - 55.5 deg
     - 49.2 deg
     - 50.4 deg
     - loop
   * - Phase margin at 200 uA
     - 78.9 deg
     - 89.8 deg
     - 103.1 deg
     - loop
   * - Phase margin at 1 and 200 uA, VIN 1.0 to 1.5 V
     - 52.0 to 100.4 deg
     - 49.2 to 99.2 deg
     - 47.2 to 103.1 deg
     - loop
   * - Phase margin with a path held on, 1 / 10 / 200 uA
     - 17.8 / 71.5 / 43.0 deg
     - 21.6 / 79.2 / 73.9 deg
     - 14.8 / 67.6 / 39.7 deg
     - loopforce
   * - The same at 200 uA, down path / up path
     - 111.1 / 43.0 deg
     - 116.4 / 73.9 deg
     - 122.3 / 39.7 deg
     - loopforce
   * - Undershoot, 10 to 100 uA
     - 71.6 mV
     - 71.4 mV
     - 77.8 mV
     - step
   * - Wake-up dip, 1 to 200 uA
     - 147.2 mV
     - 154.7 mV
     - 165.0 mV
     - step
   * - The same, worst of 30 mismatch samples
     - 166.9 mV
     - 171.5 mV
     - 190.2 mV
     - step
   * - VOUT's mean 180 to 200 us after the wake-up, VIN 1.0 / 1.2 / 1.5 V
     - 0.8976 / 0.9005 / 0.9027 V
     - 0.8968 / 0.8998 / 0.9009 V
     - 0.8982 / 0.9045 / 0.9118 V
     - step
   * - Overshoot and re-entry after a release
     - 123.6 mV, 32.0 us
     - 103.9 mV, 27.0 us
     - 128.4 mV, 33.5 us
     - step
   * - The same, worst of 30 mismatch samples
     - 130.3 mV, 36.2 us
     - 112.9 mV, 27.7 us
     - 134.8 mV, 79.2 us
     - step
   * - VIN - NW back within 5 mV after the 200 to 1 uA release
     -
     - 70.1 us
     -
     - step
   * - VOUT 400 us after a 100 us VIN ramp
     - 0.9091 V
     - 0.9072 V
     - 0.9182 V
     - startup
   * - VOUT after a 100 ms VIN ramp
     - 0.9091 V
     - 0.9072 V
     - 0.9182 V
     - startslow
   * - Quiescent current, 1.2 V, no load
     - 1.101 uA
     -
     -
     - iq
   * - Ground current, 70 C, 1.0 V, 200 uA
     - 3.47 uA
     - 3.26 uA
     - 4.01 uA
     - ignd
   * - PSRR at 1 kHz, 100 uA
     - 45.1 dB
     - 22.2 dB
     - 42.0 dB
     - psrr
   * - Mean less 3 sigma of VOUT, 30 samples, ss, 0 C, 1.0 V, 200 uA
     -
     - 0.8784 V
     -
     - mc
   * - Drive available at that point
     -
     - 1000 uA
     -
     - mc
   * - Array junction current past the drive limit, 1.0 V, 70 C
     - 14.0 nA
     - 21.9 nA
     - 6.7 nA
     - well

Every sample of the step bench settles at every point in the 90 mismatch runs, and the
wake-up settles inside the window at VIN 1.0, 1.2 and 1.5 V on every corner. Two samples (fast
samples 6 and 16) re-enter the window 79.2 and 76.5 us after the 200 to 1 uA release (section
Gate paths), and the loop with a path held on misses its own row at 1 uA and, with the up path,
at 200 uA at typ and fast. Both are listed open. The PSRR at the slow corner
misses the 30 dB stretch limit. At ss, 1.0 V and 100 uA the gate sits near its floor and the
loop gain at 1 kHz is low.

The own row ``pm_vin`` runs the loop bench at 1 and 200 uA with VIN 1.0, 1.1, 1.2, 1.3, 1.35,
1.4 and 1.5 V on every corner. Its least figure is 47.2 deg at fast, 1 uA, 1.1 V. At 200 uA
the slow corner gives 89.8, 68.8, 62.7, 57.3, 55.1, 55.7 and 99.2 deg over those VIN, where
the well pull-down is partly on from 1.1 to 1.4 V (section Well-bias generator and clamp).
Scratch loop runs at ss, 0 C, 200 uA (extracted core, not kept) gave 54.7 to 59.9 deg at VIN
1.25, 1.28, 1.33 and 1.37 V, 55.3 to 56.7 deg at 190 uA, and 55.9 and 57.2 deg at 10 and 20 C
with VIN 1.35 V. The ground current rose by 0.55 to 0.7 uA with the zero tracking's
copy and bias.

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

The loop bench was also run at the loads where the gate and well paths hand over and the
tracking Miller resistor moves, with ``signoff sim signoff/bunlo.toml loop --corner slow --at
iload=0,1e-5,1e-4,1.5e-4`` and ``--corner typ,fast --at iload=1e-5,5e-5`` (extracted core,
2026-12-26).

.. list-table:: Phase margin and crossover outside CI (extracted core)
   :header-rows: 1

   * - Corner
     - Load
     - Phase margin
     - Crossover
     - Gain margin
   * - slow
     - no load
     - 51.6 deg
     - 1.6 kHz
     - 17.4 dB
   * - slow
     - 10 uA
     - 66.0 deg
     - 60 kHz
     - 20.3 dB
   * - slow
     - 100 uA
     - 55.1 deg
     - 62 kHz
     - 33.0 dB
   * - slow
     - 150 uA
     - 59.0 deg
     - 146 kHz
     - 14.4 dB
   * - typ
     - 10 uA
     - 64.6 deg
     - 52 kHz
     - 20.4 dB
   * - typ
     - 50 uA
     - 69.3 deg
     - 223 kHz
     - 15.3 dB
   * - fast
     - 10 uA
     - 70.3 deg
     - 34 kHz
     - 24.7 dB
   * - fast
     - 50 uA
     - 87.9 deg
     - 125 kHz
     - 18.0 dB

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
sinkloop selftest`` at the nine corners below, extracted core, 2026-12-26, 60 minutes on 8
cores). The configuration includes ``signoff/bunlo.toml`` and adds the crossing corners. Rows
with mismatch samples ran their 30 samples at each crossing, the well bench kept its own VIN
1.0 V and 0 and 70 C, and the wake-up row ran the step bench at VIN 1.0, 1.2 and 1.5 V at each
crossing, so the step figures of the two ss, 70 C crossings are the same. Row ``pm_vin`` ran
the loop at VIN 1.0 to 1.5 V at each crossing's process, temperature and passives, so the
three ss, 0 C crossings with high passives share its figures.

.. list-table:: Crossings (make crossings, extracted core)
   :header-rows: 1

   * - Crossing
     - VOUT range (reg)
     - PM 1 uA / 200 uA
     - PM over VIN 1.0 to 1.5 V, least at 1 / 200 uA
     - Undershoot
     - Release
     - Wake-up dip; VOUT after it, VIN 1.0 to 1.5 V
     - Self-test, sink
     - 30 samples: worst wake-up dip; late re-entries

   * - ss, 0 C, 1.0 V (slow)
     - 0.8968 to 0.9077 V
     - 49.2 / 89.8 deg
     - 49.2 / 55.1 deg
     - 71.4 mV
     - 103.8 mV, 27.0 us
     - 154.7 mV; 0.8968 to 0.9009 V
     - PASS in 87, 169.4 uA
     - 171.5 mV; 0 of 30 late (within 27.7 us)
   * - ss, 0 C, 1.35 V
     - 0.8968 to 0.9077 V
     - 53.9 / 55.1 deg
     - 49.2 / 55.1 deg
     - 68.3 mV
     - 118.3 mV, 34.7 us
     - 132.2 mV; 0.8968 to 0.9009 V
     - PASS in 87, 169.4 uA
     - 156.7 mV; 0 of 30 late (within 39.9 us)
   * - ss, 0 C, 1.5 V
     - 0.8968 to 0.9077 V
     - 56.1 / 99.2 deg
     - 49.2 / 55.1 deg
     - 68.1 mV
     - 117.1 mV, 34.8 us
     - 129.9 mV; 0.8968 to 0.9009 V
     - PASS in 87, 169.4 uA
     - 155.1 mV in 29 runs; 0 of 29 late (within 39.9 us); sample 16 gave no value
   * - ss, 70 C, 1.0 V
     - 0.8959 to 0.9110 V
     - 66.0 / 101.8 deg
     - 66.0 / 75.3 deg
     - 72.3 mV
     - 106.4 mV, 27.4 us
     - 148.5 mV; 0.8959 to 0.9013 V
     - PASS in 87, 164.1 uA
     - 167.7 mV; 0 of 30 late (within 28.3 us)
   * - ss, 70 C, 1.5 V
     - 0.8959 to 0.9110 V
     - 72.9 / 99.9 deg
     - 66.0 / 75.3 deg
     - 71.5 mV
     - 126.3 mV, 38.3 us
     - 140.5 mV; 0.8959 to 0.9013 V
     - PASS in 87, 164.1 uA
     - 161.9 mV; 0 of 30 late (within 43.1 us)
   * - ff, 70 C, 1.0 V
     - 0.8982 to 0.9182 V
     - 48.9 / 91.6 deg
     - 47.2 / 91.6 deg
     - 78.4 mV
     - 106.8 mV, 21.4 us
     - 171.1 mV; 0.8982 to 0.9118 V
     - PASS in 87, 219.4 uA
     - 195.6 mV; 0 of 30 late (within 21.7 us)
   * - ff, 0 C, 1.5 V
     - 0.8985 to 0.9100 V
     - 62.6 / 89.8 deg
     - 48.8 / 86.7 deg
     - 70.8 mV
     - 118.2 mV, 28.6 us
     - 144.0 mV; 0.8985 to 0.9046 V
     - PASS in 87, 225.8 uA
     - 164.4 mV; 0 of 30 late (within 31.7 us)
   * - ss, 0 C, 1.0 V, res and cap low
     - 0.8942 to 0.9078 V
     - 45.8 / 119.9 deg
     - 45.8 / 77.5 deg
     - 70.7 mV
     - 107.0 mV, 20.0 us
     - 155.2 mV; 0.8942 to 0.9025 V
     - PASS in 87, 225.3 uA
     - 172.3 mV; 0 of 30 late (within 20.6 us)
   * - ff, 70 C, 1.5 V, res and cap high
     - 0.8987 to 0.9170 V
     - 52.8 / 96.7 deg
     - 49.5 / 84.2 deg
     - 79.2 mV
     - 136.0 mV, 45.6 us
     - 174.3 mV; 0.8987 to 0.9040 V
     - PASS in 87, 164.7 uA
     - 198.3 mV; 1 of 30 late (50.2 us; the others within 49.2 us)

The reg bench sweeps VIN itself, so its range is the same at the two ss, 70 C and the three ss,
0 C crossings. Every row that gave its figures holds at every crossing but the release row under
mismatch: 1 of the 269 draws re-enters late, at 50.2 us, at ff, 70 C, 1.5 V with high passives,
where the nominal release also takes 45.6 us. At ss, 0 C, 1.5 V the step bench's run of sample
16 gave no value: at the wake-up point's operating point ngspice's dynamic gmin stepping failed
on an overflow in the body of one of the divider's res_xhigh_po units, and true gmin stepping
then solved the point (VOUT 0.919 V, FB 0.307 V) and its transient settled, but sign-off voids a
run with an ngspice error, so the three mismatch step rows read "not measured" there (listed
open). The thinnest margins are the wake-up dip in the worst draw at ff, 70 C (198.3 mV with
high passives, 195.6 mV at 1.0 V), the 1 uA phase margin with low passives (45.8 deg) and the
forward bias at 100 uA at ff, 0 C with high passives (4.92 mV against 5 mV). Start-up gave
0.907 to 0.917 V, the sink follower 74.5 to 80.8 deg with 7.4 to 9.4 us of settling, and the
array junction 21.9 nA at most (ss, 70 C, 1.0 V).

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
plates in a column at the right. The well path's 50 kOhm unit stands alone above the pass
array, between the upper dummy's ring (NW) and the plates' metal4 bar. The substrate is tapped
by a ring around the NW well and by the NMOS sources' rings.

.. list-table:: Drawn core (signoff run signoff/bunlo_core.toml, extracted)
   :header-rows: 1

   * - Figure
     - Value
   * - Size
     - 91.3 by 208.6 um, 19 039 um2
   * - Devices and nets (LVS)
     - 128 and 78
   * - Ground current, 70 C, 1.0 V, 200 uA
     - 3.47, 3.26, 4.01 uA at typ, slow, fast

DRC is clean in KLayout's deck and in Magic's full rules, and LVS matches. The height is set by
the two 203 um floor-detector resistors, and there is unused area beside the resistor row. No
density fill is drawn and antenna rules are not run.

Open points
-----------

- Two of 90 mismatch samples re-enter the window 76.5 and 79.2 us after the 200 to 1 uA
  release, during the rebound after the catch (own row reentry_mc, section Gate paths).
- With a gate path held on the loop keeps 45 deg at 10 uA, and at 200 uA with the down path,
  but not at 1 uA or with the up path at 200 uA at typ and fast (own row pm_active).
- After the wake-up at ss with VIN 1.2 V and above VOUT rings for 3 to 6 us while it recovers,
  up to 7 us in the worst draw (section Gate paths).
- In ``make crossings`` one mismatch run of the step bench (ss, 0 C, VIN 1.5 V, sample 16) is
  void: an overflow in a divider res_xhigh_po body during dynamic gmin stepping, although the
  point then solved and settled (section Crossings).
- The slow corner's phase margin at 1 uA is 49.2 deg, under the 55 deg aim.
- The ground current at fast is 4.01 uA of its 5 uA limit.
- PSRR at the slow corner is 22.2 dB, under the 30 dB stretch limit.
