Bunlo loop gain with a gate path held on, by Tian's method broken at FB
* A closed loop keeps the error amplifier's pair balanced, so the class-B gate paths carry
* nothing at DC. Each point holds one of them on with a DC current at G. Point 0 puts 1 uA into
* G, more than the driver's 0.75 uA cap can sink, so the down path sinks the rest. Point 1 draws
* iload/300 and 0.1 uA more out of G, more than the drive replica supplies (iload/750 with the
* pass saturated, about iload/330 in triode at ss, 1.0 V), so the up path supplies the rest.
.include $ROOT/benches/fixture.inc

.param iload=1u
.param hold_down=1 hold_up=0
Vsupply vsrc 0 {vdd}
Rsupply vsrc vin 1
Iload vout 0 {iload}
Idown 0 g dc {hold_down * 1u}
Iup g 0 dc {hold_up * (iload / 300 + 0.1u)}

* REGULATOR, WIRED OPEN AT FB
xcore vin vout 0 g drv isns ibn bunlo_core
xota vin 0 ref x drv g vout isns ibn bunlo_ota
xdivider vout fbd 0 bunlo_divider
xsink vout 0 vtest ref c0 c1 c2 c3 bunlo_sink
xwindow vtest 0 vout vwh vwl okh okl bunlo_window
Vprobe x fbd dc 0 ac 1
Iprobe 0 x dc 0 ac 0

* divider started from its regulated levels, off the false state of res_xhigh_po
.nodeset v(vout)=0.9 v(xdivider.mid)=0.6 v(fbd)=0.3 v(x)=0.3
.nodeset v(xdivider.xtop1.t1)=0.9 v(xdivider.xtop1.t2)=0.6 v(xdivider.xtop2.t1)=0.6
.nodeset v(xdivider.xtop2.t2)=0.3 v(xdivider.xbottom.t1)=0.3 v(xdivider.xbottom.t2)=0

.control
set wr_singlescale
set wr_vecnames

* down path held on
delete all
op
print all > loopforce_0.op
save v(x) i(vprobe)
ac dec 20 10 100meg
wrdata loopforce_0_v.dat v(x) i(vprobe)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 10 100meg
wrdata loopforce_0_i.dat v(x) i(vprobe)
echo "POINT loopforce 0"
destroy all

* up path held on
alter vprobe acmag = 1
alter iprobe acmag = 0
alterparam hold_down = 0
alterparam hold_up = 1
reset
delete all
op
print all > loopforce_1.op
save v(x) i(vprobe)
ac dec 20 10 100meg
wrdata loopforce_1_v.dat v(x) i(vprobe)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 10 100meg
wrdata loopforce_1_i.dat v(x) i(vprobe)
echo "POINT loopforce 1"
.endc
.end
