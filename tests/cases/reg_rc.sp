Measurement test: regulation sweep of an RC divider
vin vin 0 dc 1.0
r1 vin vout 2k
r2 vout 0 8k
c1 vout 0 1n
iload vout 0 dc 1e-6

* RUNAWAY SOURCE
* Drives VOUT up exponentially once v(run) is 1 and time passes 5 us, so that the
* transient stops with "timestep too small" as after a convergence failure.
vrun run 0 dc 0
brun 0 vout i = v(run) * (time > 5u ? 1e-3 * exp(3 * v(vout)) : 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let abort_point = -1
let k = 0
foreach vnow 1.0 1.1 1.25 1.5
  foreach inow 1e-6 1e-5 5e-5 1e-4 2e-4
    alter vin dc = $vnow
    alter iload dc = $inow
    if k = abort_point
      alter vrun dc = 1
    else
      alter vrun dc = 0
    end
    op
    print all > reg_{$&k}.op
    tran 0.1u 30u
    wrdata reg_{$&k}.dat v(vout)
    echo POINT reg $&k vin=$vnow iload=$inow tstop=3e-5 tsettle=2e-5
    destroy all
    let k = k + 1
  end
end
.endc
.end
