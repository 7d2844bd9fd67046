.subckt bunlo_core VIN VOUT VSS G DRV ISNS IBN

* PASS ARRAY
* 14 units of 12/0.18 (168 um). At ss, 0 C, VIN 1.0 V and 0.1 V drop the gate alone gives
* about 150 uA, and forward bias toward the clamp supplies the rest and at least 400 uA.
* L is 0.18 rather than 0.15 because at ff, 70 C the shorter unit leaks 70 times more at
* zero Vsg, which would hold VOUT above the window at 1 uA.
xpass1 VOUT G VIN NW sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xpass2 VOUT G VIN NW sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xpass3 VOUT G VIN NW sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xpass4 VOUT G VIN NW sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xpass5 VOUT G VIN NW sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xpass6 VOUT G VIN NW sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xpass7 VOUT G VIN NW sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xpass8 VOUT G VIN NW sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xpass9 VOUT G VIN NW sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xpass10 VOUT G VIN NW sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xpass11 VOUT G VIN NW sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xpass12 VOUT G VIN NW sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xpass13 VOUT G VIN NW sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xpass14 VOUT G VIN NW sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
* dummies at the ends of both array rows, every terminal on NW
xdummy1 NW NW NW NW sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xdummy2 NW NW NW NW sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xdummy3 NW NW NW NW sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xdummy4 NW NW NW NW sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58

* DRIVE REPLICA AND SENSE COPY
* Both sit in their own VIN well and stack units of the pass length, so their threshold tracks
* the array, and the replica keeps 16 um2 of gate for matching. The replica is 20 in series
* (1/750 of the array), the sense copy 4 in series (1/192), feeding the OTA tail.
xreplica1 G G R1 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xreplica2 R1 G R2 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xreplica3 R2 G R3 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xreplica4 R3 G R4 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xreplica5 R4 G R5 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xreplica6 R5 G R6 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xreplica7 R6 G R7 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xreplica8 R7 G R8 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xreplica9 R8 G R9 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xreplica10 R9 G R10 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xreplica11 R10 G R11 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xreplica12 R11 G R12 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xreplica13 R12 G R13 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xreplica14 R13 G R14 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xreplica15 R14 G R15 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xreplica16 R15 G R16 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xreplica17 R16 G R17 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xreplica18 R17 G R18 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xreplica19 R18 G R19 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xreplica20 R19 G VIN VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xsense1 ISNS G S1 VIN sky130_fd_pr__pfet_01v8 w=3.5 l=0.18 as=1.015 ad=1.015 ps=7.58 pd=7.58
xsense2 S1 G S2 VIN sky130_fd_pr__pfet_01v8 w=3.5 l=0.18 as=1.015 ad=1.015 ps=7.58 pd=7.58
xsense3 S2 G S3 VIN sky130_fd_pr__pfet_01v8 w=3.5 l=0.18 as=1.015 ad=1.015 ps=7.58 pd=7.58
xsense4 S3 G VIN VIN sky130_fd_pr__pfet_01v8 w=3.5 l=0.18 as=1.015 ad=1.015 ps=7.58 pd=7.58

* WELL PULL-UP
* 2.0 Mohm against the well capacitance (time constant near 15 us) returns NW to within 5 mV
* of VIN about 50 us after the pull-down stops
xpullup1 NW PULLUP1 VSS sky130_fd_pr__res_high_po w=0.35 l=167.4
xpullup2 PULLUP1 PULLUP2 VSS sky130_fd_pr__res_high_po w=0.35 l=167.4
xpullup3 PULLUP2 PULLUP3 VSS sky130_fd_pr__res_high_po w=0.35 l=167.4
xpullup4 PULLUP3 PULLUP4 VSS sky130_fd_pr__res_high_po w=0.35 l=167.4
xpullup5 PULLUP4 PULLUP5 VSS sky130_fd_pr__res_high_po w=0.35 l=167.4
xpullup6 PULLUP5 PULLUP6 VSS sky130_fd_pr__res_high_po w=0.35 l=167.4
xpullup7 PULLUP6 PULLUP7 VSS sky130_fd_pr__res_high_po w=0.35 l=167.4
xpullup8 PULLUP7 PULLUP8 VSS sky130_fd_pr__res_high_po w=0.35 l=167.4
xpullup9 PULLUP8 PULLUP9 VSS sky130_fd_pr__res_high_po w=0.35 l=167.4
xpullup10 PULLUP9 PULLUP10 VSS sky130_fd_pr__res_high_po w=0.35 l=167.4
xpullup11 PULLUP10 PULLUP11 VSS sky130_fd_pr__res_high_po w=0.35 l=167.4
xpullup12 PULLUP11 VIN VSS sky130_fd_pr__res_high_po w=0.35 l=167.4

* WELL PULL-DOWN
* An uncapped 1/8 copy of the gate driver is compared with 0.7 times 1/8 of the driver cap,
* which keeps NW at VIN at 100 uA, ss, 0 C, where G is already within 15 mV of its floor.
* Only the excess is mirrored onto the clamp's steering pair.
xwellcopy WP DRV SW VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xwellres1 SW WELLRES1 VSS sky130_fd_pr__res_high_po w=0.35 l=167.4
xwellres2 WELLRES1 WELLRES2 VSS sky130_fd_pr__res_high_po w=0.35 l=167.4
xwellres3 WELLRES2 WELLRES3 VSS sky130_fd_pr__res_high_po w=0.35 l=167.4
xwellres4 WELLRES3 WELLRES4 VSS sky130_fd_pr__res_high_po w=0.35 l=167.4
xwellres5 WELLRES4 WELLRES5 VSS sky130_fd_pr__res_high_po w=0.35 l=167.4
xwellres6 WELLRES5 WELLRES6 VSS sky130_fd_pr__res_high_po w=0.35 l=167.4
xwellres7 WELLRES6 WELLRES7 VSS sky130_fd_pr__res_high_po w=0.35 l=167.4
xwellres8 WELLRES7 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=167.4
* With the resistive pull-up the forward bias is proportional to the pull-down current, so the
* PMOS mirror gets 10 um2 a device for matching.
xwelldiode WP WP VIN VIN sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58
xwellmirror WE WP VIN VIN sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58
xwellref WE IBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.05 l=4 as=0.3045 ad=0.3045 ps=2.68 pd=2.68
xwellexcess WE WE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xwelldown STEER WE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* FLOOR DETECTOR
* G has two floors. Mostly the driver cap holds G where the drive replica carries the cap
* current, 0.14 to 0.21 V at VIN 1.0 V and 70 C. At ss and 0 C the replica needs more, and G
* falls onto the node under the cap device, which leaves saturation. FLOOR compares a copy of
* the replica at half its density with a 5/12 copy of the cap device and its degeneration. A
* unit on IBN with its source on G, mirrored four times, catches the cold floor and puts at
* most 7 nA into G, only near that floor. Away from the floor the switch ties WP to VIN, so
* no excess reaches NW during a catch.
* replica copy at half density, kept in replica units because narrower pfet units run 1.5 to
* 3 times the density at ss
xfloorsense1 FLOOR G F1 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xfloorsense2 F1 G F2 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xfloorsense3 F2 G F3 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xfloorsense4 F3 G F4 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xfloorsense5 F4 G F5 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xfloorsense6 F5 G F6 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xfloorsense7 F6 G F7 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xfloorsense8 F7 G F8 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xfloorsense9 F8 G F9 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xfloorsense10 F9 G F10 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xfloorsense11 F10 G F11 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xfloorsense12 F11 G F12 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xfloorsense13 F12 G F13 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xfloorsense14 F13 G F14 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xfloorsense15 F14 G F15 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xfloorsense16 F15 G F16 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xfloorsense17 F16 G F17 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xfloorsense18 F17 G F18 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xfloorsense19 F18 G F19 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xfloorsense20 F19 G F20 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xfloorsense21 F20 G F21 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xfloorsense22 F21 G F22 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xfloorsense23 F22 G F23 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xfloorsense24 F23 G F24 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xfloorsense25 F24 G F25 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xfloorsense26 F25 G F26 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xfloorsense27 F26 G F27 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xfloorsense28 F27 G F28 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xfloorsense29 F28 G F29 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xfloorsense30 F29 G F30 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xfloorsense31 F30 G F31 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xfloorsense32 F31 G F32 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xfloorsense33 F32 G F33 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xfloorsense34 F33 G F34 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xfloorsense35 F34 G F35 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xfloorsense36 F35 G F36 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xfloorsense37 F36 G F37 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xfloorsense38 F37 G F38 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xfloorsense39 F38 G F39 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xfloorsense40 F39 G VIN VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
* cap copy, 5/12 of xcap with 12/5 of its 169 kOhm
xfloorcap FLOOR IBN FC VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
xfloorres1 FC FLOORRES1 VSS sky130_fd_pr__res_high_po w=0.35 l=202.89
xfloorres2 FLOORRES1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=202.89
* cold-floor detector
xfloordetect FD IBN G VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfloordiode FD FD VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfloorassist1 FLOOR FD VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfloorassist2 FLOOR FD VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfloorassist3 FLOOR FD VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfloorassist4 FLOOR FD VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* regular-Vt switch, so it stays off with FLOOR a few hundred mV below VIN
xfloorswitch WP FLOOR VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* DIODE-REPLICA CLAMP
* One pass unit in its own well, source and gate on VIN and drain on VOUT, copies both junctions
* of a unit in area and perimeter. It carries the whole 13 nA sink, so the array's 14 units
* carry 14 times that with NW at NA. A drain on VIN as well would also leave Magic to give the
* whole VIN diffusion to this one device.
xjunction VOUT VIN VIN NA sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xclampsink NA IBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* The pull-down sinks STEER, and NA drives a gate only. As NW nears NA the pull-down current
* moves to the VIN side, two units against one, so NW stays above NA while the pull-down is
* under three times the pull-up current. That is 0.55 uA or more at the clamp, where the
* pull-down reaches 0.31 uA at most.
* A larger ratio holds NW further above NA and costs forward bias at the drive limit. Wide
* units keep their Vgs low, which leaves the pull-down more drain voltage there at ss, 0 C.
xsteerwell STEER NW NW VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xsteerclamp1 VIN NA STEER VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xsteerclamp2 VIN NA STEER VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58

* WELL PATH COMPENSATION
* 7.2 pF in four plates of 30 by 30 um
xcwell1 NWC VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcwell2 NWC VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcwell3 NWC VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcwell4 NWC VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* 50 kOhm in series with the plates puts a zero near 440 kHz into the well path. Where the
* pull-down is partly on (ss, 0 C, VIN 1.1 to 1.4 V at 200 uA) the well path sets the loop's
* crossover near 200 kHz, and without the zero the margin there fell to 43 deg. 100 kOhm gave
* the same margin with 4 dB less gain margin.
xwellzero NW NWC VSS sky130_fd_pr__res_high_po w=0.35 l=49.3

.ends bunlo_core
