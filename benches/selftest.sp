Bunlo whole circuit in test mode, controller in Icarus through d_cosim

.include $ROOT/circuits/bunlo_ldo.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES AND REFERENCES
vin vin_source 0 {vdd}
rin vin_source vin 0.5
vtest vtest_source 0 {vtest}
rtest vtest_source vtest 1
ctest vtest 0 100p
vref ref_source 0 0.3
rref ref_source ref 10k
vwh vwh_source 0 0.945
rwh vwh_source vwh 1k
cwh vwh 0 10p
vwl vwl_source 0 0.855
rwl vwl_source vwl 1k
cwl vwl 0 10p

* OUTPUT DECOUPLING
* Four 75 pF cap_mim_m3_1 plates, 300 pF at typical.
xcout1 vout 0 sky130_fd_pr__cap_mim_m3_1 w=194 l=194
xcout2 vout 0 sky130_fd_pr__cap_mim_m3_1 w=194 l=194
xcout3 vout 0 sky130_fd_pr__cap_mim_m3_1 w=194 l=194
xcout4 vout 0 sky130_fd_pr__cap_mim_m3_1 w=194 l=194

* TESTER PINS
* TM rises halfway between two clock edges, so the count of edges to PASS is exact.
vclk clk_source 0 pulse(0 {vtest} 5u 20n 20n 4.98u 10u)
rclk clk_source clk_pad 50
cclk clk_pad 0 2p
vtm tm_source 0 pwl(0 0 50u 0 50.02u {vtest})
rtm tm_source tm_pad 50
ctm tm_pad 0 2p

* DEVICE UNDER TEST
xdut vin 0 vout ref vtest vwh vwl c0 c1 c2 c3 okh okl bunlo_ldo

* INPUT BUFFERS
xbclk clk_pad 0 0 vtest vtest clk_in sky130_fd_sc_hd__buf_2
xbtm tm_pad 0 0 vtest vtest tm_in sky130_fd_sc_hd__buf_2
xbokh okh 0 0 vtest vtest okh_in sky130_fd_sc_hd__buf_1
xbokl okl 0 0 vtest vtest okl_in sky130_fd_sc_hd__buf_1

* CONTROLLER
aadc [clk_in tm_in okh_in okl_in] [clk_d tm_d okh_d okl_d] to_logic
actl [clk_d tm_d okh_d okl_d] [code3_d code2_d code1_d code0_d pass_d done_d fail3_d fail2_d fail1_d fail0_d] controller
adac [code3_d code2_d code1_d code0_d pass_d done_d fail3_d fail2_d fail1_d fail0_d]
+ [code3_a code2_a code1_a code0_a pass_a done_a fail3_a fail2_a fail1_a fail0_a] from_logic
.model to_logic adc_bridge in_low={vtest/2} in_high={vtest/2} rise_delay=1n fall_delay=1n
.model from_logic dac_bridge out_low=0 out_high={vtest} out_undef={vtest/2} t_rise=0.3n t_fall=0.3n
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/selftest/selftest.vvp"]

* OUTPUT BUFFERS
xbc0 code0_a 0 0 vtest vtest c0 sky130_fd_sc_hd__buf_2
xbc1 code1_a 0 0 vtest vtest c1 sky130_fd_sc_hd__buf_2
xbc2 code2_a 0 0 vtest vtest c2 sky130_fd_sc_hd__buf_2
xbc3 code3_a 0 0 vtest vtest c3 sky130_fd_sc_hd__buf_2
xbpass pass_a 0 0 vtest vtest pass_pin sky130_fd_sc_hd__buf_2
xbdone done_a 0 0 vtest vtest done_pin sky130_fd_sc_hd__buf_2
xbf0 fail0_a 0 0 vtest vtest fail0_pin sky130_fd_sc_hd__buf_2
xbf1 fail1_a 0 0 vtest vtest fail1_pin sky130_fd_sc_hd__buf_2
xbf2 fail2_a 0 0 vtest vtest fail2_pin sky130_fd_sc_hd__buf_2
xbf3 fail3_a 0 0 vtest vtest fail3_pin sky130_fd_sc_hd__buf_2
cpass pass_pin 0 2p
cdone done_pin 0 2p
cf0 fail0_pin 0 2p
cf1 fail1_pin 0 2p
cf2 fail2_pin 0 2p
cf3 fail3_pin 0 2p

.control
set num_threads=1
save v(vout) v(vtest) v(clk_in) v(tm_in) v(c0) v(c3) v(pass_pin) v(done_pin)
+ @m.xdut.xsink.xu0.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsink.xu1.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xsink.xu2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsink.xu3.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xsink.xu4.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsink.xu5.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xsink.xu6.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsink.xu7.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xsink.xu8.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsink.xu9.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xsink.xu10.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsink.xu11.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xsink.xu12.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsink.xu13.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xsink.xu14.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsink.xfloor.msky130_fd_pr__nfet_01v8[id]
+ v(c1) v(c2) v(okh) v(okl)
* The co-simulated controller runs once a session, so the operating point is not taken by a
* separate op. The log's initial transient solution lists every node instead.
tran 0.1u 960u
echo "POINT selftest 0"

* THRESHOLDS AND EVENTS
* Every measure starts from a sentinel, because a failed measure keeps its old value.
let half = mean(v(vtest))/2
let t_tm = -1
let t_pass = -1
let t_code1 = -1
let t_code8 = -1
let t_code15 = -1
meas tran t_tm when v(tm_in)=$&half rise=1
meas tran t_pass when v(pass_pin)=$&half rise=1
meas tran t_code1 when v(c0)=$&half rise=1
meas tran t_code8 when v(c3)=$&half rise=1
meas tran t_code15 when v(c0)=$&half rise=8

* PASS
let final = length(time) - 1
let pass = 0
if t_tm > 0 & t_pass > t_tm & v(pass_pin)[final] > half & v(done_pin)[final] > half
  let pass = 1
end

* CLOCKS
* Rising edges seen by the controller after TM, up to and including the one that set PASS.
let clocks = 1000
if pass > 0
  let samples = length(time)
  let high = v(clk_in) gt half
  let previous = high[0,samples-2]
  let present = high[1,samples-1]
  let moment = time[1,samples-1]
  let counted = (present gt previous) * (moment gt t_tm) * (moment lt t_pass + 2u)
  let clocks = mean(counted) * length(counted)
end

* SINK AND VOUT
let sink = @m.xdut.xsink.xu0.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xsink.xu1.msky130_fd_pr__nfet_01v8[id]
let sink = sink + @m.xdut.xsink.xu2.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xsink.xu3.msky130_fd_pr__nfet_01v8[id]
let sink = sink + @m.xdut.xsink.xu4.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xsink.xu5.msky130_fd_pr__nfet_01v8[id]
let sink = sink + @m.xdut.xsink.xu6.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xsink.xu7.msky130_fd_pr__nfet_01v8[id]
let sink = sink + @m.xdut.xsink.xu8.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xsink.xu9.msky130_fd_pr__nfet_01v8[id]
let sink = sink + @m.xdut.xsink.xu10.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xsink.xu11.msky130_fd_pr__nfet_01v8[id]
let sink = sink + @m.xdut.xsink.xu12.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xsink.xu13.msky130_fd_pr__nfet_01v8[id]
let sink = sink + @m.xdut.xsink.xu14.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xsink.xfloor.msky130_fd_pr__nfet_01v8[id]
let sink_full = -1
let vout_step1 = -1
let vout_step8 = -1
if t_code15 > 0
  let from = t_code15 + 30u
  let to = t_code15 + 45u
  meas tran sink_full avg sink from=$&from to=$&to
end
if t_code1 > 0
  let at = t_code1 + 30u
  meas tran vout_step1 find v(vout) at=$&at
end
if t_code8 > 0
  let at = t_code8 + 30u
  meas tran vout_step8 find v(vout) at=$&at
end

* FIGURES
* A figure whose event never came is left out, so that its row fails.
echo "pass = $&pass"
echo "clocks = $&clocks"
if sink_full > 0
  let sink_fs_ua = sink_full * 1e6
  echo "sink_fs_ua = $&sink_fs_ua"
end
if vout_step1 > 0
  echo "vout_step1_v = $&vout_step1"
end
if vout_step8 > 0
  echo "vout_step8_v = $&vout_step8"
end

* WAVEFORMS
set wr_singlescale
set wr_vecnames
wrdata selftest_0.dat v(vout) v(c0) v(c1) v(c2) v(c3) v(okh) v(okl) v(pass_pin) v(done_pin)
.endc

.end
