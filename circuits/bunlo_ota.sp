.subckt bunlo_ota VIN VSS REF FB DRV G VOUT ISNS IBN

* BIAS CORE
* beta multiplier, about 60 nA a branch at typical. IBN is the gate line of the NMOS unit
* (1/4) and is shared with the core.
xbiasp1 IBN VBP VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbiasn1 IBN IBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbiasp2 VBP VBP VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbiasn2 VBP IBN RB VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
* 1.40 Mohm of high_po in eight units; xhigh_po loses its temperature coefficient in the
* models and can settle on a false operating point
xbiasres1 RB BIASRES1 VSS sky130_fd_pr__res_high_po w=0.35 l=174.81
xbiasres2 BIASRES1 BIASRES2 VSS sky130_fd_pr__res_high_po w=0.35 l=174.81
xbiasres3 BIASRES2 BIASRES3 VSS sky130_fd_pr__res_high_po w=0.35 l=174.81
xbiasres4 BIASRES3 BIASRES4 VSS sky130_fd_pr__res_high_po w=0.35 l=174.81
xbiasres5 BIASRES4 BIASRES5 VSS sky130_fd_pr__res_high_po w=0.35 l=174.81
xbiasres6 BIASRES5 BIASRES6 VSS sky130_fd_pr__res_high_po w=0.35 l=174.81
xbiasres7 BIASRES6 BIASRES7 VSS sky130_fd_pr__res_high_po w=0.35 l=174.81
xbiasres8 BIASRES7 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=174.81

* START-UP
* SU is pulled up by a stack of long always-on devices and pulled down by the running bias, so
* the kick acts from the zero-current state at any static VIN and any VOUT. The pull-up costs
* about 0.15 uA at ff, 1.5 V, 70 C and the four-unit sink holds SU near VSS against it.
xstartpull1 SU VSS SP1 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=10 as=0.12 ad=0.12 ps=1.42 pd=1.42
xstartpull2 SP1 VSS SP2 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=10 as=0.12 ad=0.12 ps=1.42 pd=1.42
xstartpull3 SP2 VSS SP3 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=10 as=0.12 ad=0.12 ps=1.42 pd=1.42
xstartpull4 SP3 VSS VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=10 as=0.12 ad=0.12 ps=1.42 pd=1.42
xstartsink SU IBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xstartkick VBP SU VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ERROR AMPLIFIER
* base tail 1 uA, so DRV crosses its range within the 1 us load edges; the sense copy adds
* about pass current / 200 through the strap
xtail TAIL VBP VIN VIN sky130_fd_pr__pfet_01v8_lvt w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
xstrap ISNS TAIL sky130_fd_pr__res_generic_po w=0.33 l=1
* lvt pair at 100 um2 a device. The NMOS mirror is 35 um2 a device, under the 50 um2 of the
* matching budget: its lower gain moves the 1 uA crossover off the steep part of the phase, 45.8
* deg at ss, 0 C with low passives where 50 um2 gave 44.3.
xinref X REF TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=20 l=5 as=5.8 ad=5.8 ps=40.58 pd=40.58
xinfb DRV FB TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=20 l=5 as=5.8 ad=5.8 ps=40.58 pd=40.58
xmirror X X VSS VSS sky130_fd_pr__nfet_01v8 w=8.4 l=4.2 as=2.44 ad=2.44 ps=17.38 pd=17.38
xmirrorout DRV X VSS VSS sky130_fd_pr__nfet_01v8 w=8.4 l=4.2 as=2.44 ad=2.44 ps=17.38 pd=17.38

* GATE DRIVER
* The cap device sits above the driver as a cascode with its gate on IBN, so it limits the
* current to about 0.75 uA (12 units) and the source resistor, which drops about 3 nUt at the
* cap, returns to VSS. An xhigh_po between two floating nodes let the operating point settle
* with SD at tens of kV.
xcap G IBN DC VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=4 as=3.48 ad=3.48 ps=24.58 pd=24.58
xdriver DC DRV SD VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdegen SD VSS VSS sky130_fd_pr__res_high_po w=0.35 l=169.07

* MILLER COMPENSATION
* 40 pF in 22 plates of 30 by 30 um
xcc1 CZ G sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc2 CZ G sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc3 CZ G sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc4 CZ G sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc5 CZ G sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc6 CZ G sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc7 CZ G sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc8 CZ G sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc9 CZ G sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc10 CZ G sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc11 CZ G sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc12 CZ G sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc13 CZ G sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc14 CZ G sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc15 CZ G sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc16 CZ G sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc17 CZ G sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc18 CZ G sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc19 CZ G sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc20 CZ G sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc21 CZ G sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc22 CZ G sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* Rz is high_po, not xhigh_po: CZ has no other DC path, and with xhigh_po there the operating
* point could settle with G above VIN and VOUT below ground.
* About 40 kOhm. The margin at ss, 0 C with low passives wants more, the gain margin at ff
* and 200 uA less.
xrz VOUT CZ VSS sky130_fd_pr__res_high_po w=0.35 l=40
* 1.5 pF across Rz puts a pole near the 2.6 MHz output pole of 200 uA, where the down path's
* loop through Rz and the pass array would otherwise still have gain.
xrzshunt VOUT CZ sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* ZERO TRACKING
* A current that a gate path draws from G moves G by that current times Rz within a
* microsecond, and the pass array answers with its transconductance. At 200 uA that product is
* near 200, and the loop that a conducting down path closes through it had no margin (-46 deg at
* typ, -70 deg at ss, 1.5 V), so VOUT could oscillate after a wake-up for as long as the load
* stayed. A PMOS across Rz, biased from a G-gated copy of the pass current, lowers Rz as the
* load grows: about 38 kOhm at 1 uA, 20 kOhm at 50 uA and 11 to 14 kOhm at 200 uA. Below
* 10 uA, where the margin needs the whole of Rz and the wake-up its kick, it takes little.
* copy of the pass current, 20 pass-length units in series as the drive replica (1/750)
xtracksense1 TS1 G VIN VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xtracksense2 TS2 G TS1 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xtracksense3 TS3 G TS2 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xtracksense4 TS4 G TS3 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xtracksense5 TS5 G TS4 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xtracksense6 TS6 G TS5 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xtracksense7 TS7 G TS6 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xtracksense8 TS8 G TS7 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xtracksense9 TS9 G TS8 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xtracksense10 TS10 G TS9 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xtracksense11 TS11 G TS10 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xtracksense12 TS12 G TS11 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xtracksense13 TS13 G TS12 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xtracksense14 TS14 G TS13 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xtracksense15 TS15 G TS14 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xtracksense16 TS16 G TS15 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xtracksense17 TS17 G TS16 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xtracksense18 TS18 G TS17 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xtracksense19 TS19 G TS18 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xtracksense20 TN G TS19 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xtrackdiode TN TN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xtrackmirror TB TN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* The diode sits on VOUT, so the tracking device's gate follows VOUT and its conductance
* follows the copy's current.
xtrackbias TB TB VOUT VIN sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 as=0.145 ad=0.145 ps=1.58 pd=1.58
* 1 Mohm and 0.3 pF: Rz keeps its light-load value through the first microsecond of a wake-up,
* while the kick brings G down. Without the lag the wake-up dipped 30 mV more.
xtracklag1 TB TL1 VSS sky130_fd_pr__res_high_po w=0.35 l=167.4
xtracklag2 TL1 TL2 VSS sky130_fd_pr__res_high_po w=0.35 l=167.4
xtracklag3 TL2 TL3 VSS sky130_fd_pr__res_high_po w=0.35 l=167.4
xtracklag4 TL3 TL4 VSS sky130_fd_pr__res_high_po w=0.35 l=167.4
xtracklag5 TL4 TL5 VSS sky130_fd_pr__res_high_po w=0.35 l=167.4
xtracklag6 TL5 TG VSS sky130_fd_pr__res_high_po w=0.35 l=167.4
xtrackcap TG VOUT sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xtrackrz CZ TG VOUT VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58

* DOWN PATH
* The catch copies the FB input device with its source on DRV, so it conducts only once DRV
* nears TAIL, where the pair current no longer fits the gate driver, and then takes the
* imbalance. Its body sits on TAIL with the pair, which keeps the well capacitance off DRV.
xdowncatch PD FB DRV TAIL sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* About 30 nA of dead zone. It keeps the catch's leakage at rest off G, and it leaves the small
* catch after a release to the driver: a 6 nA zone let the down path pull G past its light-load
* level there, and VOUT rebounded out of the window in 3 of 30 samples at fast.
xdownzone PD IBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3.2 as=0.12 ad=0.12 ps=1.42 pd=1.42
* The mirror is drawn at L = 0.5 um, with half the gate area of a 1 um mirror on PD, so PD
* reaches the sink's level about 0.12 us after the catch turns on instead of 0.17 us. The sink
* has 32 times the diode's W/L and carries about 18 times its current at these lengths. 80 IBN
* units cap it near 4.8 uA.
xdowndiode PD PD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
xdownsink G PD DC2 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58
xdowncap DC2 IBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=4 as=23.2 ad=23.2 ps=160.58 pd=160.58

* UP PATH
* The catch is twice the mirror output with its source on DRV, so once DRV falls to its floor it
* supplies the REF-side current that the FB side no longer takes. At rest it carries twice the
* mirror current times exp(-DRV/nUt), about 2 nA at ff, 70 C and 1 uA, inside the dead zone.
xupcatch PU X DRV VSS sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
* about 6 nA of dead zone
xupzone PU VBP VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 as=0.12 ad=0.12 ps=1.42 pd=1.42
* 3.5 Mohm under the diode makes the output grow as 3 Ic exp(Ic R / nUt): tens of nA from the
* catch become microamps, while near the edge the path adds little loop gain. A larger mirror
* puts the path into the loop at rest at ff, 70 C, 1 uA.
xupres1 VIN UPRES1 VSS sky130_fd_pr__res_high_po w=0.35 l=174.81
xupres2 UPRES1 UPRES2 VSS sky130_fd_pr__res_high_po w=0.35 l=174.81
xupres3 UPRES2 UPRES3 VSS sky130_fd_pr__res_high_po w=0.35 l=174.81
xupres4 UPRES3 UPRES4 VSS sky130_fd_pr__res_high_po w=0.35 l=174.81
xupres5 UPRES4 UPRES5 VSS sky130_fd_pr__res_high_po w=0.35 l=174.81
xupres6 UPRES5 UPRES6 VSS sky130_fd_pr__res_high_po w=0.35 l=174.81
xupres7 UPRES6 UPRES7 VSS sky130_fd_pr__res_high_po w=0.35 l=174.81
xupres8 UPRES7 UPRES8 VSS sky130_fd_pr__res_high_po w=0.35 l=174.81
xupres9 UPRES8 UPRES9 VSS sky130_fd_pr__res_high_po w=0.35 l=174.81
xupres10 UPRES9 UPRES10 VSS sky130_fd_pr__res_high_po w=0.35 l=174.81
xupres11 UPRES10 UPRES11 VSS sky130_fd_pr__res_high_po w=0.35 l=174.81
xupres12 UPRES11 UPRES12 VSS sky130_fd_pr__res_high_po w=0.35 l=174.81
xupres13 UPRES12 UPRES13 VSS sky130_fd_pr__res_high_po w=0.35 l=174.81
xupres14 UPRES13 UPRES14 VSS sky130_fd_pr__res_high_po w=0.35 l=174.81
xupres15 UPRES14 UPRES15 VSS sky130_fd_pr__res_high_po w=0.35 l=174.81
xupres16 UPRES15 UPRES16 VSS sky130_fd_pr__res_high_po w=0.35 l=174.81
xupres17 UPRES16 UPRES17 VSS sky130_fd_pr__res_high_po w=0.35 l=174.81
xupres18 UPRES17 UPRES18 VSS sky130_fd_pr__res_high_po w=0.35 l=174.81
xupres19 UPRES18 UPRES19 VSS sky130_fd_pr__res_high_po w=0.35 l=174.81
xupres20 UPRES19 PUS VSS sky130_fd_pr__res_high_po w=0.35 l=174.81
xupdiode PU PU PUS VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xupsource UN PU VIN VIN sky130_fd_pr__pfet_01v8_lvt w=12 l=1 as=3.48 ad=3.48 ps=24.58 pd=24.58
* The up current passes a G-gated copy of 800 times the drive replica, 40 pass-length units,
* so it fades as the pass turns off and G stops near its light-load level instead of winding
* up to VIN while VOUT still falls at the load current.
xupcopy1 G G UN VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xupcopy2 G G UN VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xupcopy3 G G UN VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xupcopy4 G G UN VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xupcopy5 G G UN VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xupcopy6 G G UN VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xupcopy7 G G UN VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xupcopy8 G G UN VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xupcopy9 G G UN VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xupcopy10 G G UN VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xupcopy11 G G UN VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xupcopy12 G G UN VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xupcopy13 G G UN VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xupcopy14 G G UN VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xupcopy15 G G UN VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xupcopy16 G G UN VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xupcopy17 G G UN VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xupcopy18 G G UN VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xupcopy19 G G UN VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xupcopy20 G G UN VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xupcopy21 G G UN VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xupcopy22 G G UN VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xupcopy23 G G UN VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xupcopy24 G G UN VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xupcopy25 G G UN VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xupcopy26 G G UN VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xupcopy27 G G UN VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xupcopy28 G G UN VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xupcopy29 G G UN VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xupcopy30 G G UN VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xupcopy31 G G UN VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xupcopy32 G G UN VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xupcopy33 G G UN VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xupcopy34 G G UN VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xupcopy35 G G UN VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xupcopy36 G G UN VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xupcopy37 G G UN VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xupcopy38 G G UN VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xupcopy39 G G UN VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xupcopy40 G G UN VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
* holds G near VIN until the bias runs, so VIN ramps with the pass array off
xupstart PU SU VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* WIRE LOADS
cwdrv DRV VSS 10f
cwtail TAIL VSS 10f
cwbias VBP VSS 5f
cwibn IBN VSS 20f

.ends bunlo_ota
