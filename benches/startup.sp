Bunlo start-up, VIN from 0 V in 100 us, 1 uA
.include $ROOT/circuits/bunlo_ldo.sp
.include $ROOT/benches/fixture.inc
xdut vin 0 vout ref vtest vwh vwl c0 c1 c2 c3 okh okl bunlo_ldo

Vsupply vsrc 0 pwl(0 0 100u {vdd})
Rsupply vsrc vin 1
* resistive 1 uA load, which draws nothing before VOUT rises
Rload vout 0 900k

.control
set wr_singlescale
set wr_vecnames

* OPERATING POINT
delete all
op
print all > startup_0.op

save v(vout) v(vin) v(xdut.g) v(xdut.drv) v(xdut.xcore.nw)
tran 0.2u 500u
wrdata startup_0.dat v(vout) v(vin) v(xdut.g) v(xdut.drv) v(xdut.xcore.nw)
echo "POINT startup 0 iload=1e-6 tstop=500e-6 tread=400e-6"
.endc
.end
