Bunlo quiescent current, no load, test domain off
.include $ROOT/circuits/bunlo_ldo.sp
.include $ROOT/benches/fixture.inc
xdut vin 0 vout ref vtest vwh vwl c0 c1 c2 c3 okh okl bunlo_ldo

Vsupply vsrc 0 {vdd}
Rsupply vsrc vin 1

.control
set wr_singlescale
set wr_vecnames

* OPERATING POINT
delete all
op
print all > iq_0.op

save v(vout) i(vsupply) v(vin) v(xdut.g) v(xdut.drv) v(xdut.xcore.nw)
tran 0.2u 400u
wrdata iq_0.dat v(vout) i(vsupply) v(vin) v(xdut.g) v(xdut.drv) v(xdut.xcore.nw)
echo "POINT iq 0 iload=0 tstop=400e-6 tsettle=300e-6"
.endc
.end
