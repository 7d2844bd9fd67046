Bunlo VOUT and drive margin at 200 uA, one mismatch sample
.include $ROOT/circuits/bunlo_ldo.sp
.include $ROOT/benches/fixture.inc
xdut vin 0 vout ref vtest vwh vwl c0 c1 c2 c3 okh okl bunlo_ldo

* 200 uA settled, then the load ramps at 1 uA/us until VOUT leaves the window. A transient
* ramp is used because a DC sweep can land on the bias's zero-current state.
.param iload=200u
Vsupply vsrc 0 {vdd}
Rsupply vsrc vin 1

* LOAD
* The ramp's current in volts on node ramp. The load draws it in full while VOUT is above
* 0.2 V, as a real one does, and lets go as VOUT nears ground, so the collapse past the drive
* limit cannot drive VOUT below VSS.
Vramp ramp 0 pwl(0 {iload} 150u {iload} 1150u {iload+1m})
Bload vout 0 I = v(ramp) * tanh(max(v(vout), 0) / 0.05)

.control
set wr_singlescale
set wr_vecnames

* OPERATING POINT
* A draw whose operating point lands on the divider's false state (FB at kilovolts) is solved
* again with a larger device gmin, kept through the transient, which solves its own.
delete all
op
if abs(v(xdut.fb)) > 1
  echo "operating point on the divider's false state, solved again with gmin at 1e-11"
  option gmin=1e-11
  op
end
print all > mc_0.op

save v(vout) v(vin) v(xdut.g) v(xdut.drv) v(xdut.xcore.nw)
tran 0.2u 1150u
wrdata mc_0.dat v(vout) v(vin) v(xdut.g) v(xdut.drv) v(xdut.xcore.nw)
echo "POINT mc 0 iload=200e-6 tsettle=100e-6 tstop=150e-6 tramp=150e-6 rate=1 tend=1150e-6"
.endc
.end
