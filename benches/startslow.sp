Bunlo start-up on a harvester ramp, VIN from 0 V in 100 ms, 1 uA
.include $ROOT/circuits/bunlo_ldo.sp
.include $ROOT/benches/fixture.inc
xdut vin 0 vout ref vtest vwh vwl c0 c1 c2 c3 okh okl bunlo_ldo

* 100 ms ramp: no bias node sees a displacement current worth having
Vsupply vsrc 0 pwl(0 0 100m {vdd})
Rsupply vsrc vin 1
* resistive 1 uA load, which draws nothing before VOUT rises
Rload vout 0 900k

.control
set wr_singlescale
set wr_vecnames

* OPERATING POINT
delete all
op
print all > startslow_0.op

save v(vout) v(vin) v(xdut.g) v(xdut.drv) v(xdut.xcore.nw)
tran 10u 110m 0 50u
wrdata startslow_0.dat v(vout) v(vin) v(xdut.g) v(xdut.drv) v(xdut.xcore.nw)
echo "POINT startslow 0 iload=1e-6 tstop=110e-3 tread=108e-3"
.endc
.end
