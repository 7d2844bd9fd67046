Bunlo load-sink reference follower, loop gain by Tian's method and settling at power-up

* FOLLOWER LOOP
* ngspice cannot open a wire inside a cell, so the loop runs on sink_open below, a copy of
* bunlo_sink whose feedback gate (FB) is brought out apart from the follower node (RS). Every
* other line matches the cell, and a test of the measurement package compares the two.
.param code_high=1  $ code pins at VTEST (code 15) or at VSS (code 0)
Vtest vtest 0 {vtest}
Vref refsrc 0 0.3
Rref refsrc ref 10k
Vhold holdsrc 0 0.9
Rhold holdsrc vout 100
Ecode code 0 vtest 0 {code_high}
xopen vout 0 vtest ref code code code code rs x sink_open
Vprobe x rs dc 0 ac 1
Iprobe 0 x dc 0 ac 0

* POWER-UP
* The cell itself, its pins raised through the tester's 100 ohm and 100 pF, code pins following
* VTEST at code 15.
Vtestup testsrc 0 pwl(0 0 5u 0 15u {vtest})
Rtestup testsrc vtestup 100
Ctestup vtestup 0 100p
Vrefup refupsrc 0 0.3
Rrefup refupsrc refup 10k
Vholdup holdupsrc 0 0.9
Rholdup holdupsrc voutup 100
Ecodeup codeup 0 vtestup 0 {code_high}
xsink voutup 0 vtestup refup codeup codeup codeup codeup bunlo_sink

.subckt sink_open VOUT VSS VTEST REF C0 C1 C2 C3 RS FB

* AMPLIFIER BIAS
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
xpt tail pbias VTEST VTEST sky130_fd_pr__pfet_01v8 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
xpa na REF tail VTEST sky130_fd_pr__pfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
xpf amp FB tail VTEST sky130_fd_pr__pfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
xna na na VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnf amp na VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcc amp VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xnd nd amp rs VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 as=23.2 ad=23.2 ps=160.58 pd=160.58

* UNIT CURRENT
xru rs VSS VSS sky130_fd_pr__res_high_po w=1.41 l=102
xpm0 nd nd VTEST VTEST sky130_fd_pr__pfet_01v8 w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58
xpm1 vb nd VTEST VTEST sky130_fd_pr__pfet_01v8 w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58
xnr vb vb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

* POWER-DOWN CLAMP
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

.ends sink_open

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* LOOP GAIN AT CODE 15 AND CODE 0
let k = 0
foreach high 1 0
  alterparam code_high = $high
  reset
  delete all
  op
  print all > sinkloop_{$&k}.op
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  save v(x) i(vprobe)
  ac dec 40 100 1g
  wrdata sinkloop_{$&k}_v.dat v(x) i(vprobe)
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 100 1g
  wrdata sinkloop_{$&k}_i.dat v(x) i(vprobe)
  let code = 15 * $high
  echo "POINT sinkloop $&k code=$&code"
  destroy all
  let k = k + 1
end

* POWER-UP AT CODE 0 AND CODE 15
foreach high 0 1
  alterparam code_high = $high
  reset
  delete all
  op
  print all > sinkloop_{$&k}.op
  save v(xsink.rs) v(vtestup)
  tran 20n 100u
  wrdata sinkloop_{$&k}.dat v(xsink.rs) v(vtestup)
  let code = 15 * $high
  echo "POINT sinkloop $&k code=$&code vref=0.3 tedge=5e-6 tsettle=80e-6 tstop=100e-6"
  destroy all
  let k = k + 1
end
.endc
.end
