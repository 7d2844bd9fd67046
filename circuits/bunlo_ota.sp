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
* base tail 0.5 uA; the sense copy adds about pass current / 200 through the strap
xtail TAIL VBP VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
xstrap ISNS TAIL sky130_fd_pr__res_generic_po w=0.33 l=1
* lvt pair at 100 um2 a device, NMOS mirror at 50 um2
xinref X REF TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=20 l=5 as=5.8 ad=5.8 ps=40.58 pd=40.58
xinfb DRV FB TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=20 l=5 as=5.8 ad=5.8 ps=40.58 pd=40.58
xmirror X X VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xmirrorout DRV X VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=5 as=2.9 ad=2.9 ps=20.58 pd=20.58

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
* and 200 uA less. A larger Cc slows the release at ff, where VOUT's fall drags G down
* through Cc against the hold current.
xrz VOUT CZ VSS sky130_fd_pr__res_high_po w=0.35 l=40

* TRANSIENT BOOSTER
* The standing current is a quarter of the driver current, from a degenerated copy of the
* driver, so the drive replica supplies it at every load and nothing at G depends on the
* difference of two unrelated currents. The gate bias device is 1/76 of the booster, so SB
* sits near 0.1 V and the sink stays saturated.
xboostsink SB DRV SBD VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboostdegen1 SBD BOOSTDEGEN1 VSS sky130_fd_pr__res_high_po w=0.35 l=167.38
xboostdegen2 BOOSTDEGEN1 BOOSTDEGEN2 VSS sky130_fd_pr__res_high_po w=0.35 l=167.38
xboostdegen3 BOOSTDEGEN2 BOOSTDEGEN3 VSS sky130_fd_pr__res_high_po w=0.35 l=167.38
xboostdegen4 BOOSTDEGEN3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=167.38
xboostbias VBB VBB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xboostfeed VBB VBP VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 as=0.15 ad=0.15 ps=1.58 pd=1.58
xboost G VBB SB VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcboost1 VOUT SB sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6
xcboost2 VOUT SB sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6

* RELEASE PATH
* A small comparator on REF and FB with its own 27 nA tail. Its mirror passes 0.8 of the REF-side
* current, so P falls once FB is about 14 mV above REF (VOUT about 42 mV high) and Q rises.
* The pair is 50 um2 a device so that the trip stays above the light-load VOUT at 3 sigma.
xreltail RT VBP VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xrelref RX REF RT RT sky130_fd_pr__pfet_01v8_lvt w=10 l=5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xrelfb P FB RT RT sky130_fd_pr__pfet_01v8_lvt w=10 l=5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xreldiode RX RX VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
xrelmirror P RX VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrelinv Q P VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrelload Q VBP VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
* While Q is high, G is pulled up by 540 times a G-gated copy of the drive replica (24 of its
* units in series). The pull-up fades as the pass turns off, so G stops near the light-load
* level instead of at VIN, which would leave the driver a long slew back and start a
* relaxation cycle. At 540 the pass carries about the load current when Q falls at ff, 70 C,
* so VOUT does not rebound over the window; a larger ratio leaves VOUT still moving at ss
* 200 us after the release.
xrelsense1 RS G RS1 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.31 ad=1.31 ps=9.58 pd=9.58
xrelsense2 RS1 G RS2 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.31 ad=1.31 ps=9.58 pd=9.58
xrelsense3 RS2 G RS3 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.31 ad=1.31 ps=9.58 pd=9.58
xrelsense4 RS3 G RS4 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.31 ad=1.31 ps=9.58 pd=9.58
xrelsense5 RS4 G RS5 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.31 ad=1.31 ps=9.58 pd=9.58
xrelsense6 RS5 G RS6 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.31 ad=1.31 ps=9.58 pd=9.58
xrelsense7 RS6 G RS7 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.31 ad=1.31 ps=9.58 pd=9.58
xrelsense8 RS7 G RS8 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.31 ad=1.31 ps=9.58 pd=9.58
xrelsense9 RS8 G RS9 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.31 ad=1.31 ps=9.58 pd=9.58
xrelsense10 RS9 G RS10 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.31 ad=1.31 ps=9.58 pd=9.58
xrelsense11 RS10 G RS11 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.31 ad=1.31 ps=9.58 pd=9.58
xrelsense12 RS11 G RS12 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.31 ad=1.31 ps=9.58 pd=9.58
xrelsense13 RS12 G RS13 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.31 ad=1.31 ps=9.58 pd=9.58
xrelsense14 RS13 G RS14 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.31 ad=1.31 ps=9.58 pd=9.58
xrelsense15 RS14 G RS15 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.31 ad=1.31 ps=9.58 pd=9.58
xrelsense16 RS15 G RS16 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.31 ad=1.31 ps=9.58 pd=9.58
xrelsense17 RS16 G RS17 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.31 ad=1.31 ps=9.58 pd=9.58
xrelsense18 RS17 G RS18 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.31 ad=1.31 ps=9.58 pd=9.58
xrelsense19 RS18 G RS19 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.31 ad=1.31 ps=9.58 pd=9.58
xrelsense20 RS19 G RS20 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.31 ad=1.31 ps=9.58 pd=9.58
xrelsense21 RS20 G RS21 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.31 ad=1.31 ps=9.58 pd=9.58
xrelsense22 RS21 G RS22 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.31 ad=1.31 ps=9.58 pd=9.58
xrelsense23 RS22 G RS23 VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.31 ad=1.31 ps=9.58 pd=9.58
xrelsense24 RS23 G VIN VIN sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 as=1.31 ad=1.31 ps=9.58 pd=9.58
xrelsdiode RS RS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrelsmirror RM RS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xrelswitch PU Q RM VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xrelpdiode PU PU VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrelpull G PU VIN VIN sky130_fd_pr__pfet_01v8 w=27 l=0.5 as=7.83 ad=7.83 ps=54.58 pd=54.58

* While Q is high VOUT is also discharged at about 1.3 uA (0.9 uA at ss, 2.1 uA at ff), because
* with the pass off a 1 uA load alone needs over 40 us to bring 300 pF back from the overshoot.
xreldump VOUT Q DS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xreldumpcap DS IBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
* holds G at VIN until the bias runs, so VIN ramps with the pass array off
xrelstart PU SU VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* RELEASE HOLD
* Below the trip only the replica current lifts G against Cc, so VOUT left there drifts down
* at about 40 mV/ms, and at ff, 70 C a sample that trips above 0.945 V stays out of the window.
* HOLD is set with Q and feeds 20 to 30 nA from VBP into G (10 to 15 nA at ss, 30 to 45 nA at
* ff) until the driver current rises to about 30 nA, which it does only once the loop has VOUT
* back at its light-load level.
xholdclear HOLD P HOLDN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xholdkeep HOLDN HOLDB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xholdreset HOLDN DRV VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xholdload HOLD VBP VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 as=0.12 ad=0.12 ps=1.42 pd=1.42
xholdinv HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xholdinvload HOLDB VBP VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xholdsource HP VBP VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xholdswitch G HOLDB HP VIN sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* WIRE LOADS
cwdrv DRV VSS 10f
cwtail TAIL VSS 10f
cwbias VBP VSS 5f
cwibn IBN VSS 20f

.ends bunlo_ota
