Bunlo loop gain by Tian's method, broken at FB
* The whole loop is inside, gate and well paths both. The probe sits between the divider
* output (fbd) and the OTA input (x): Vprobe in series, Iprobe into x.
.include $ROOT/benches/fixture.inc

.param iload=1u
Vsupply vsrc 0 {vdd}
Rsupply vsrc vin 1
Iload vout 0 {iload}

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
delete all
op
print all > loop_0.op
save v(x) i(vprobe)
ac dec 20 10 100meg
wrdata loop_0_v.dat v(x) i(vprobe)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 10 100meg
wrdata loop_0_i.dat v(x) i(vprobe)
echo "POINT loop 0"
.endc
.end
