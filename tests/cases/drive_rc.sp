Measurement test: drive ramp of an RC divider
vin vin 0 dc 1.2
r1 vin vout 1k
r2 vout 0 9k
c1 vout 0 100p
* 10 uA, then a ramp of 1 uA/us from 150 us
iload vout 0 pwl(0 10u 150u 10u 750u 610u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print all > mc_0.op
tran 0.1u 750u
wrdata mc_0.dat v(vout)
echo POINT mc 0 iload=1e-5 tsettle=1e-4 tstop=1.5e-4 tramp=1.5e-4 rate=1 tend=7.5e-4
.endc
.end
