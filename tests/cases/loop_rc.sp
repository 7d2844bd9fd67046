Measurement test: three-pole loop of RC sections and VCVS, broken by a Tian probe
* the supply that bounds the operating-point listing; the loop itself is ideal
vin vin 0 dc 1.2

rin fb 0 100k
e1 n1 0 0 fb 100
r1 n1 n2 1k
c1 n2 0 1u
e2 n3 0 n2 0 1
r3 n3 n4 1k
c3 n4 0 1n
e3 n5 0 n4 0 1
r2 n5 x 10k
c2 x 0 1n

* PROBE
vprobe x fb dc 0 ac 1
iprobe 0 x dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print all > loop_0.op
ac dec 20 1 10meg
wrdata loop_0_v.dat v(x) i(vprobe)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 1 10meg
wrdata loop_0_i.dat v(x) i(vprobe)
echo POINT loop 0 iload=1e-6
.endc
.end
