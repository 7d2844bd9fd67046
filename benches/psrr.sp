Bunlo supply rejection at 100 uA
.include $ROOT/circuits/bunlo_ldo.sp
.include $ROOT/benches/fixture.inc
xdut vin 0 vout ref vtest vwh vwl c0 c1 c2 c3 okh okl bunlo_ldo

Vsupply vsrc 0 dc {vdd} ac 1
Rsupply vsrc vin 1
Iload vout 0 100u

.control
set wr_singlescale
set wr_vecnames
delete all
op
print all > psrr_0.op
save v(vout) v(vin)
ac dec 20 10 10meg
wrdata psrr_0.dat v(vout) v(vin)
echo "POINT psrr 0 iload=100e-6 fread=1e3"
.endc
.end
