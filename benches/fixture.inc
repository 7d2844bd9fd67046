* BENCH SURROUNDINGS
* VIN comes from the deck on node vin. The test domain is unpowered.

* reference, 0.3 V through 10 kOhm
Vref refsrc 0 0.3
Rref refsrc ref 10k

* on-chip decoupling, 300 pF of MIM at typical
Xdecap vout 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=165

* tester off: its pins sit at ground through the tester's drivers
Vtest vtestsrc 0 0
Rtest vtestsrc vtest 100
Rcode0 c0 0 1k
Rcode1 c1 0 1k
Rcode2 c2 0 1k
Rcode3 c3 0 1k
Rwh vwh 0 1k
Rwl vwl 0 1k

* next stage of the window outputs, one standard-cell input each
Cokh okh 0 2f
Cokl okl 0 2f

* DIVIDER START
* res_xhigh_po can hold the divider on a false operating point (FB at kilovolts, VOUT below
* ground), so the operating point is started from the regulated levels. The body of each unit
* limits its current at large voltage, and the solver reached that state through the units'
* inner nodes (t1, t2) alone, so those are started too.
.nodeset v(vout)=0.9 v(xdut.xdivider.mid)=0.6 v(xdut.fb)=0.3
.nodeset v(xdut.xdivider.xtop1.t1)=0.9 v(xdut.xdivider.xtop1.t2)=0.6 v(xdut.xdivider.xtop2.t1)=0.6
.nodeset v(xdut.xdivider.xtop2.t2)=0.3 v(xdut.xdivider.xbottom.t1)=0.3 v(xdut.xdivider.xbottom.t2)=0
