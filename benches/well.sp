Bunlo well bias and pass-array junction current over load
.include $ROOT/circuits/bunlo_ldo.sp
.include $ROOT/benches/fixture.inc
xdut vin 0 vout ref vtest vwh vwl c0 c1 c2 c3 okh okl bunlo_ldo

* A resistor draws the named load at 0.9 V. Past the drive limit VOUT sags and the load with
* it, as a real load does, where an ideal sink would drive VOUT below ground.
.param iload=1u
Vsupply vsrc 0 {vdd}
Rsupply vsrc vin 1
Rload vout 0 {0.9/iload}

* JUNCTION COPY
* The 14 pass units' source and drain junctions, copied at the array's own VIN, VOUT and NW
* with the gate off. The copy's body current is the array's junction current, read without
* probing devices, whose names the extracted core does not keep.
Ejvin jvin 0 vin 0 1
Ejvout jvout 0 vout 0 1
Ejnw jnw 0 xdut.xcore.nw 0 1
xjunctions jvout jvin jvin jnw sky130_fd_pr__pfet_01v8 w=12 l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58 m=14

.control
set wr_singlescale
set wr_vecnames
let k = 0
foreach iload 1e-6 10e-6 100e-6 200e-6 300e-6 400e-6 600e-6 800e-6 1e-3 1.5e-3 2e-3
  alterparam iload = $iload
  reset
  delete all
  op
  print all > well_{$&k}.op
  save v(vout) v(vin) v(xdut.g) v(xdut.drv) v(xdut.xcore.nw) v(xdut.xcore.na) i(ejnw)
  tran 0.2u 200u
  wrdata well_{$&k}.dat v(vout) v(vin) v(xdut.g) v(xdut.drv) v(xdut.xcore.nw) v(xdut.xcore.na) i(ejnw)
  echo "POINT well $&k iload=$iload tstop=200e-6 tsettle=150e-6"
  destroy all
  let k = k + 1
end
.endc
.end
