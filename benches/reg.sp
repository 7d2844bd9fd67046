Bunlo line and load regulation, settled transients
.include $ROOT/circuits/bunlo_ldo.sp
.include $ROOT/benches/fixture.inc
xdut vin 0 vout ref vtest vwh vwl c0 c1 c2 c3 okh okl bunlo_ldo

* VIN is swept here over the whole input range, so the corner's vdd is not used
.param vin=1.2 iload=1u
Vsupply vsrc 0 {vin}
Rsupply vsrc vin 1
Iload vout 0 {iload}

.control
set wr_singlescale
set wr_vecnames
let k = 0
foreach vin 1.0 1.1 1.25 1.5
  foreach iload 1e-6 10e-6 50e-6 100e-6 200e-6
    alterparam vin = $vin
    alterparam iload = $iload
    reset
    delete all
    op
    print all > reg_{$&k}.op
    save v(vout) v(vin) v(xdut.g) v(xdut.drv) v(xdut.xcore.nw)
    tran 0.2u 200u
    wrdata reg_{$&k}.dat v(vout) v(vin) v(xdut.g) v(xdut.drv) v(xdut.xcore.nw)
    echo "POINT reg $&k vin=$vin iload=$iload tstop=200e-6 tsettle=150e-6"
    destroy all
    let k = k + 1
  end
end
.endc
.end
