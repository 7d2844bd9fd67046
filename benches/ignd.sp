Bunlo ground current at 200 uA, junction and vertical PNP included
.include $ROOT/circuits/bunlo_ldo.sp
* The leaf blocks that a configuration does not supply come from here. signoff drops
* the copies of every cell that it supplies, so bunlo_core is never included.
.include $ROOT/circuits/bunlo_ota.sp
.include $ROOT/circuits/bunlo_divider.sp
.include $ROOT/circuits/bunlo_sink.sp
.include $ROOT/circuits/bunlo_window.sp
.include $ROOT/benches/fixture.inc
xdut vin 0 vout ref vtest vwh vwl c0 c1 c2 c3 okh okl bunlo_ldo

.param iload=200u
Vsupply vsrc 0 {vdd}
Rsupply vsrc vin 1
Iload vout 0 {iload}

* VERTICAL PNP ESTIMATE
* The pass sources and drains in NW over the substrate form vertical PNPs that the MOS model
* lacks. The kit's pnp_05v5, scaled to the drawn junction area, stands in for each, with its
* base following NW. Their emitter currents are drawn from vin and vout, so they count in the
* ground current and err high.
* 14 pass units of 3.48 um2 a side over the 11.56 um2 emitter, rounded up
.param pnp_mult=5
Enw nwcopy 0 xdut.xcore.nw 0 1
Xpnpsource 0 nwcopy vin sky130_fd_pr__pnp_05v5_W3p40L3p40 m={pnp_mult}
Xpnpdrain 0 nwcopy vout sky130_fd_pr__pnp_05v5_W3p40L3p40 m={pnp_mult}

.control
set wr_singlescale
set wr_vecnames

* OPERATING POINT
delete all
op
print all > ignd_0.op

save v(vout) i(vsupply) v(vin) v(xdut.g) v(xdut.drv) v(xdut.xcore.nw)
tran 0.2u 400u
wrdata ignd_0.dat v(vout) i(vsupply) v(vin) v(xdut.g) v(xdut.drv) v(xdut.xcore.nw)
echo "POINT ignd 0 iload=200e-6 tstop=400e-6 tsettle=300e-6"
.endc
.end
