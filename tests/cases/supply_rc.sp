Measurement test: supply current of an RC divider
vin vin 0 dc 1.2
r1 vin vout 1k
r2 vout 0 9k
c1 vout 0 10n
iload vout 0 dc 1e-5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set bench = iq
op
print all > {$bench}_0.op
tran 0.1u 200u
wrdata {$bench}_0.dat v(vout) i(vin)
echo POINT $bench 0 vin=1.2 iload=1e-5 tstop=2e-4 tsettle=1e-4
.endc
.end
