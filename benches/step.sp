Bunlo load steps with 1 us edges
.include $ROOT/circuits/bunlo_ldo.sp
.include $ROOT/benches/fixture.inc
xdut vin 0 vout ref vtest vwh vwl c0 c1 c2 c3 okh okl bunlo_ldo

.param ifrom=10u ito=100u
Vsupply vsrc 0 {vdd}
Rsupply vsrc vin 1
Iload vout 0 pwl(0 {ifrom} 100u {ifrom} 101u {ito})

* divider started from its regulated levels, off the false state of res_xhigh_po
.nodeset v(vout)=0.9 v(xdut.xdivider.mid)=0.6 v(xdut.fb)=0.3

.control
set wr_singlescale
set wr_vecnames

* A few mismatch draws fail the direct solution of an operating point, and gmin stepping then
* lands on the divider's false state (FB at kilovolts). Such a point is solved again with a
* larger device gmin, kept through its transient, because the transient solves its own operating
* point.

* 10 to 100 uA
delete all
op
if abs(v(xdut.fb)) > 1
  echo "point 0: operating point on the divider's false state, solved again with gmin at 1e-11"
  option gmin=1e-11
  op
end
print all > step_0.op
save v(vout) v(vin) v(xdut.g) v(xdut.drv) v(xdut.xcore.nw)
tran 0.05u 300u
wrdata step_0.dat v(vout) v(vin) v(xdut.g) v(xdut.drv) v(xdut.xcore.nw)
echo "POINT step 0 ifrom=10e-6 ito=100e-6 tstep=100e-6 tstop=300e-6 tsettle=280e-6 vlow=0.855 vhigh=0.945"
option gmin=1e-12
destroy all

* release, 100 to 10 uA
alterparam ifrom = 100u
alterparam ito = 10u
reset
delete all
op
if abs(v(xdut.fb)) > 1
  echo "point 1: operating point on the divider's false state, solved again with gmin at 1e-11"
  option gmin=1e-11
  op
end
print all > step_1.op
save v(vout) v(vin) v(xdut.g) v(xdut.drv) v(xdut.xcore.nw)
tran 0.05u 300u
wrdata step_1.dat v(vout) v(vin) v(xdut.g) v(xdut.drv) v(xdut.xcore.nw)
echo "POINT step 1 ifrom=100e-6 ito=10e-6 tstep=100e-6 tstop=300e-6 tsettle=280e-6 vlow=0.855 vhigh=0.945"
option gmin=1e-12
destroy all

* release, 200 to 1 uA
alterparam ifrom = 200u
alterparam ito = 1u
reset
delete all
op
if abs(v(xdut.fb)) > 1
  echo "point 2: operating point on the divider's false state, solved again with gmin at 1e-11"
  option gmin=1e-11
  op
end
print all > step_2.op
save v(vout) v(vin) v(xdut.g) v(xdut.drv) v(xdut.xcore.nw)
tran 0.05u 300u
wrdata step_2.dat v(vout) v(vin) v(xdut.g) v(xdut.drv) v(xdut.xcore.nw)
echo "POINT step 2 ifrom=200e-6 ito=1e-6 tstep=100e-6 tstop=300e-6 tsettle=280e-6 vlow=0.855 vhigh=0.945"
option gmin=1e-12
destroy all

* wake-up, 1 to 200 uA
alterparam ifrom = 1u
alterparam ito = 200u
reset
delete all
op
if abs(v(xdut.fb)) > 1
  echo "point 3: operating point on the divider's false state, solved again with gmin at 1e-11"
  option gmin=1e-11
  op
end
print all > step_3.op
save v(vout) v(vin) v(xdut.g) v(xdut.drv) v(xdut.xcore.nw)
tran 0.05u 300u
wrdata step_3.dat v(vout) v(vin) v(xdut.g) v(xdut.drv) v(xdut.xcore.nw)
echo "POINT step 3 ifrom=1e-6 ito=200e-6 tstep=100e-6 tstop=300e-6 tsettle=280e-6 vlow=0.855 vhigh=0.945"
option gmin=1e-12
.endc
.end
