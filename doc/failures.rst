Design failures
===============

Each entry is a failure met while building Bunlo, with its cause and the fix.

Benches and measurement
-----------------------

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

Booster cancel current
   A fixed booster current cancelled by a fixed current from VIN left -4 nA at G, which the
   pass array multiplied by 750 and VOUT left the window at no load. The standing current now
   comes from a copy of the driver and the replica supplies it.

Leaky release pull-up
   An lvt release pull-up leaked 14 nA at ff, 70 C, and the extra driver current cut the phase
   margin at fast, 1 uA to 19 degrees. The pull-up is a regular pfet_01v8.

Pass leakage at no load
   Pass units of L 0.15 leaked about 70 times more than L 0.18 at ff, 70 C and held VOUT at
   0.93 V at 1 uA and 1.03 V at no load. The units are 12/0.18.

Start-up that never fired
   A start-up gated by VOUT did not fire at ss once VOUT had risen through the pass array
   leakage. An always-on stack of long pull-ups replaced it. At ff, 1.5 V a two-device stack
   drew 0.29 uA and nearly overpowered its sink, so the stack has four devices (0.14 uA).

Release relaxation cycle
   A release that pulled G fully to VIN left the driver a long slew back and made a
   relaxation cycle at no load (VOUT 0.86 to 0.99 V, 180 us period). A pull-up proportional to
   the replica current alone faded too early and left VOUT near 1.07 V for 500 us. The release
   is now proportional to the pass current and gated by its own comparator.

Release trip on DRV
   A release trip taken from the DRV level fired on a few mV of overshoot and made limit
   cycles. A separate comparator on REF and FB now trips it.

Well pumped by short DRV excursions
   At light load short DRV excursions pumped NW down faster than the pull-up restored it. The
   pull-down now passes through a PMOS gated by G, so it acts only while G is near its floor.

Miller resistor
   Rz of 58 kOhm and more gave 5 to 18 degrees at typical, 200 uA, and 15 kOhm gave 4 degrees
   at 1 uA. Rz is 29 kOhm.

Slow re-entry after a release
   Re-entry into the window after a 200 to 1 uA release took 66 us. The tripped comparator
   now also discharges VOUT by about 4 uA (31.6 us at typical).

Release hung at the trip level
   At fast the release settled at the trip level, 0.965 V. The comparator ratio moved from 0.7
   to 0.8, which puts the trip near 0.942 V.

False operating point of a floating xhigh_po
   With both ends of the driver's xhigh_po source resistor on floating nodes, ngspice settled
   some runs with that node at 48 kV, G above VIN and VOUT at -0.62 V, in 2 of 30 mismatch
   samples and several regulation points. The cap device is now a cascode above the driver so
   the resistor returns to VSS, and Rz is high_po. The transient benches now save G, DRV and
   NW with VIN, and the measurement fails a point where any of them leaves the rails.
