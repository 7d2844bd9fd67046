Measurement test: supply rejection of an RC low-pass
vin vin 0 dc 1.2 ac 1
r1 vin vout 1k
c1 vout 0 5u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print all > psrr_0.op
ac dec 7 13 100k
wrdata psrr_0.dat v(vout) v(vin)
echo POINT psrr 0 vin=1.2
.endc
.end
