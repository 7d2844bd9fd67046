Regulator design notes
======================

The regulator is three hand-written blocks: ``bunlo_core`` (pass array, drive replica, sense
copy, well-bias generator and clamp), ``bunlo_ota`` (bias, error amplifier, gate driver,
compensation, booster and release path) and ``bunlo_divider``. It follows the architecture's
sections Gate drive, Blocks and Budgets. Every figure below is from the schematic. Where a
figure names a bench, it comes from ``signoff sim`` on that bench at the stated corner. Where
it says scratch run, it comes from a plain ngspice deck around the same three blocks that
starts VIN from a 100 us ramp. Those decks were run while designing and are not kept in the
project, so the well and clamp table below cannot be rerun from it as it stands.

Normal operation
----------------

The OTA compares FB with REF. Its output DRV drives an NMOS transconductor whose drain is the
pass gate G, and G is loaded by a diode-connected replica of the pass unit, so the pass array
carries about 750 times the driver current while it is saturated. The driver has a 168 kOhm
source resistor to VSS and, above it, a cascode on IBN that caps its current at about
0.75 uA. Cc (40 pF of MIM with 29 kOhm of high_po in series) runs from VOUT to G.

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

Well-bias generator and clamp
-----------------------------

An uncapped 1/8 copy of the driver is compared with 0.6 times 1/8 of the driver cap, and only
the excess is mirrored onto NW. The pull-down passes through an lvt PMOS gated by G, so the
well moves only while G is near its floor. A 20 nA pull-up returns NW to VIN, and 7.2 pF of
MIM from NW to VIN compensates the well path.

The clamp reference is one pass unit with every terminal but its well on VIN. Its node NA sits
one junction drop (about 7 nA) below VIN. An NMOS follower from VIN, ten times the reference
diode, supplies the pull-down current before NW falls below NA. The 14 array sources carry
7 times the reference current at the clamp.

.. list-table:: Well and clamp (scratch runs, VIN 1.0 V)
   :header-rows: 1

   * - Case
     - VIN - NW
     - Note
   * - ss, 0 C, 200 uA
     - 0.14 V
     - VOUT 0.9001 V, gate near its 55 mV floor
   * - ss, 0 C, 400 uA
     - 0.33 V
     - VOUT 0.9000 V
   * - every corner, 1 to 100 uA
     - 0
     - NW at VIN
   * - ff, 70 C, load past the drive limit
     - 0.39 V (clamp reference 0.36 V)
     - array junction current 0.10 uA at the reference bias, about 0.17 uA at the NW reached (limit 0.3 uA)
   * - ss, 0 C, load past the drive limit
     - 0.46 V (clamp reference 0.49 V)
     -

Release path
------------

When the load falls from 200 to 1 uA, the pass keeps its old current until G has risen by
about 160 mV against VOUT, and the replica alone lifts G through 40 pF in hundreds of
microseconds. A small comparator on REF and FB (27 nA tail, 50 um2 a device) trips once FB is
about 14 mV above REF. It then pulls G up by about half the pass current, taken from a
G-gated copy of the replica, and discharges VOUT at about 4 uA. Because the pull-up fades as
the pass turns off, G stops near its light-load level.

We tried two other pull-ups first. A fixed pull-up to VIN gated by the same kind of trip drove
G to VIN, left the driver a 20 us slew back, and the loop fell into a relaxation cycle at no
load (VOUT 0.86 to 0.99 V, about 180 us period). A pull-up proportional to the replica current
without a comparator never oscillated but faded too early, so VOUT stayed near 1.07 V for
500 us after a release.

The same pull-up holds G at VIN while the start-up node is high, so VIN can ramp with the pass
array off.

Results
-------

.. list-table:: Figures (schematic, signoff sim on the project's benches unless a scratch run is named)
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
     - 0.9099 to 0.9167 V
     - reg
   * - Phase margin at 1 uA
     - 53.1 deg
     - 48.3 deg
     - 69.8 deg
     - loop
   * - Phase margin at 200 uA
     - 94.1 deg
     - 59.8 deg
     - 85.2 deg
     - loop
   * - Undershoot, 10 to 100 uA
     - 117.3 mV
     - 109.7 mV
     - 130.0 mV
     - step
   * - Overshoot and re-entry after a release
     - 174.5 mV, 31.6 us
     - 99.2 mV, 26.1 us
     - 161.0 mV, 24.0 us
     - step
   * - VOUT 400 us after a 100 us VIN ramp
     - 0.9083 V
     - 0.9060 V
     - 0.9250 V
     - startup
   * - VOUT after a 100 ms VIN ramp
     - 0.9083 V
     - 0.9067 V
     - 0.9167 V
     - startslow
   * - Quiescent current, 1.2 V, no load
     - 0.875 uA
     -
     -
     - iq
   * - Ground current, 70 C, 1.0 V, 200 uA
     - 3.06 uA
     - 2.74 uA
     - 3.43 uA
     - ignd
   * - PSRR at 1 kHz, 100 uA
     - 47.8 dB
     - 23.5 dB
     - 46.0 dB
     - psrr
   * - VOUT over 30 mismatch samples, ss, 0 C, 1.0 V, 200 uA
     -
     - 0.8892 to 0.9103 V, sigma 5.6 mV, mean - 3 sigma 0.8829 V
     -
     - mc
   * - Drive available at that point
     -
     - 750 to 798 uA over the samples
     -
     - mc

The PSRR at the slow corner misses the 30 dB stretch limit. At ss, 1.0 V and 100 uA the gate
sits near its floor and the loop gain at 1 kHz is low.

Poles at typical
----------------

The crossover is from the loop bench. The output and gate poles use the operating point of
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
resistor's top node at 48 kV, G at 1.31 V above a 1.0 V VIN and VOUT at -0.62 V. Two of 30
mismatch samples and several load-regulation points started there and stayed. The cap device
is now a cascode above the driver, so the resistor returns to VSS. The same xhigh_po fault is
why Rz is high_po. The divider's middle node is the one xhigh_po node left floating.

Open points
-----------

- Re-entry after a release is 24 to 32 us, not the 20 us we aimed for.
- The slow corner's phase margin at 1 uA is 48 deg, under the 55 deg aim.
- PSRR at the slow corner is 23.5 dB, under the 30 dB stretch limit.
