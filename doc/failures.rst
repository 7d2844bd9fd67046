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
