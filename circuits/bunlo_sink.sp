.subckt bunlo_sink VOUT VSS VTEST REF C0 C1 C2 C3

* AMPLIFIER BIAS
* Ten 46.4 kohm units in series, 464 kohm and 1.3 uA at typical.
xrb1 pbias rb1 VSS sky130_fd_pr__res_high_po w=0.35 l=45.64
xrb2 rb1 rb2 VSS sky130_fd_pr__res_high_po w=0.35 l=45.64
xrb3 rb2 rb3 VSS sky130_fd_pr__res_high_po w=0.35 l=45.64
xrb4 rb3 rb4 VSS sky130_fd_pr__res_high_po w=0.35 l=45.64
xrb5 rb4 rb5 VSS sky130_fd_pr__res_high_po w=0.35 l=45.64
xrb6 rb5 rb6 VSS sky130_fd_pr__res_high_po w=0.35 l=45.64
xrb7 rb6 rb7 VSS sky130_fd_pr__res_high_po w=0.35 l=45.64
xrb8 rb7 rb8 VSS sky130_fd_pr__res_high_po w=0.35 l=45.64
xrb9 rb8 rb9 VSS sky130_fd_pr__res_high_po w=0.35 l=45.64
xrb10 rb9 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=45.64
xpb pbias pbias VTEST VTEST sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* REFERENCE FOLLOWER
* An lvt pair because REF sits at 0.3 V and VTEST can be 1.6 V. Its offset is about 1% of REF.
xpt tail pbias VTEST VTEST sky130_fd_pr__pfet_01v8 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58      $ four times the bias raises the pair Vsg, so amp stays clear of the tail
xpa na REF tail VTEST sky130_fd_pr__pfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
xpf amp rs tail VTEST sky130_fd_pr__pfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
xna na na VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnf amp na VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcc amp VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                   $ dominant pole of the follower loop
xnd nd amp rs VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 as=23.2 ad=23.2 ps=160.58 pd=160.58    $ low Vgs keeps amp below the pair tail

* UNIT CURRENT
* REF across a 300 ohm/sq poly resistor. The unit spreads about 1.3 over the corners, where one
* taken from VTEST would spread 2.5.
xru rs VSS VSS sky130_fd_pr__res_high_po w=1.41 l=102                              $ about 24 kohm, 12.5 uA unit at typical
xpm0 nd nd VTEST VTEST sky130_fd_pr__pfet_01v8 w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58    $ wide, so nd stays above rs at 1.6 V
xpm1 vb nd VTEST VTEST sky130_fd_pr__pfet_01v8 w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58
xnr vb vb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

* POWER-DOWN CLAMP
* Powered from VOUT, so the sink gates are held at VSS while the tester is off.
xps sleep VTEST VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xns sleep VTEST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcvb vb sleep VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* CODE INVERTERS
xpi0 cb0 C0 VTEST VTEST sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xni0 cb0 C0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88
xpi1 cb1 C1 VTEST VTEST sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xni1 cb1 C1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88
xpi2 cb2 C2 VTEST VTEST sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xni2 cb2 C2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88
xpi3 cb3 C3 VTEST VTEST sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xni3 cb3 C3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88

* GATE SWITCHES
xs0 g0 C0 vb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xq0 g0 cb0 vb VTEST sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xo0 g0 cb0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xz0 g0 sleep VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs1 g1 C1 vb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xq1 g1 cb1 vb VTEST sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xo1 g1 cb1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xz1 g1 sleep VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs2 g2 C2 vb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xq2 g2 cb2 vb VTEST sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xo2 g2 cb2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xz2 g2 sleep VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs3 g3 C3 vb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xq3 g3 cb3 vb VTEST sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xo3 g3 cb3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xz3 g3 sleep VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* SINK UNITS
* Same size as the reference diode, one instance a unit.
* The floor draws about an eighth of a unit whenever VTEST is on, so that code 0 checks the
* regulator inside its specified load range and not at the divider current alone.
xfloor VOUT vb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xu0 VOUT g0 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xu1 VOUT g1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xu2 VOUT g1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xu3 VOUT g2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xu4 VOUT g2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xu5 VOUT g2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xu6 VOUT g2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xu7 VOUT g3 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xu8 VOUT g3 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xu9 VOUT g3 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xu10 VOUT g3 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xu11 VOUT g3 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xu12 VOUT g3 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xu13 VOUT g3 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xu14 VOUT g3 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

* WIRE LOADS
cw1 VOUT VSS 20f
cw2 vb VSS 10f
cw3 rs VSS 5f
cw4 nd VSS 5f
cw5 g0 VSS 2f
cw6 g1 VSS 3f
cw7 g2 VSS 5f
cw8 g3 VSS 8f

.ends bunlo_sink
