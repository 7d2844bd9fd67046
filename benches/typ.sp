Bunlo VOUT at typical, VIN 1.2 V, 100 uA
.include $ROOT/circuits/bunlo_ldo.sp
.include $ROOT/benches/fixture.inc
xdut vin 0 vout ref vtest vwh vwl c0 c1 c2 c3 okh okl bunlo_ldo

.param iload=100u
Vsupply vsrc 0 {vdd}
Rsupply vsrc vin 1
Iload vout 0 {iload}

.control
set wr_singlescale
set wr_vecnames

* OPERATING POINT
delete all
op
print all > typ_0.op

save v(vout) v(vin) v(xdut.g) v(xdut.drv) v(xdut.xcore.nw)
tran 0.2u 200u
wrdata typ_0.dat v(vout) v(vin) v(xdut.g) v(xdut.drv) v(xdut.xcore.nw)
echo "POINT typ 0 iload=100e-6 tstop=200e-6 tsettle=150e-6"
.endc
.end
