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
* 20 nA from IBN holds NW at VIN while the pull-down is idle
xpullref VBU IBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpulldiode VBU VBU VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpullup NW VBU VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* WELL PULL-DOWN
* An uncapped 1/8 copy of the gate driver is compared with 0.6 times 1/8 of the driver cap.
* Only the excess is mirrored onto NW. It appears once DRV rises past the level the gate path
* needs, which at ss and VIN 1.0 V happens when G reaches its floor near 50 mV.
xwellcopy WP DRV SW VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xwellres1 SW WELLRES1 VSS sky130_fd_pr__res_high_po w=0.35 l=167.4
xwellres2 WELLRES1 WELLRES2 VSS sky130_fd_pr__res_high_po w=0.35 l=167.4
xwellres3 WELLRES2 WELLRES3 VSS sky130_fd_pr__res_high_po w=0.35 l=167.4
xwellres4 WELLRES3 WELLRES4 VSS sky130_fd_pr__res_high_po w=0.35 l=167.4
xwellres5 WELLRES4 WELLRES5 VSS sky130_fd_pr__res_high_po w=0.35 l=167.4
xwellres6 WELLRES5 WELLRES6 VSS sky130_fd_pr__res_high_po w=0.35 l=167.4
xwellres7 WELLRES6 WELLRES7 VSS sky130_fd_pr__res_high_po w=0.35 l=167.4
xwellres8 WELLRES7 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=167.4
xwelldiode WP WP VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xwellmirror WE WP VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xwellref WE IBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=4 as=0.261 ad=0.261 ps=2.38 pd=2.38
xwellexcess WE WE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
* The pull-down passes through a PMOS gated by G, so the well moves only while the gate is
* near its floor. Without it a short DRV excursion at light load pumps NW down faster than
* the pull-up restores it, and the loop falls into a slow relaxation cycle.
xwellgate ND G NW NW sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xwelldown ND WE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* DIODE-REPLICA CLAMP
* One pass unit in its own well, source and gate on VIN and drain on VOUT, copies both junctions
* of a unit in area and perimeter. NA sinks 13 nA and the reference diode takes about 6 nA of it,
* so the replica carries about 7 nA and the array's 14 units 14 times that at the clamp. A drain
* on VIN as well would also leave Magic to give the whole VIN diffusion to this one device.
xjunction VOUT VIN VIN NA sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xclampsink NA IBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xclampfeed VB VBU VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xclampref VB VB NA VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=4 as=0.87 ad=0.87 ps=7.58 pd=7.58
* follower from VIN, ten times the reference diode: it takes over the pull-down current before
* NW falls below NA
xclamp VIN VB NW VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=4 as=8.7 ad=8.7 ps=60.58 pd=60.58

* WELL PATH COMPENSATION
* 7.2 pF in four plates of 30 by 30 um
xcwell1 NW VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcwell2 NW VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcwell3 NW VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcwell4 NW VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends bunlo_core
