.subckt bunlo_divider VOUT FB VSS

* RESISTOR LEGS
* three equal 1 Mohm units, 1.41 um wide for matching
xtop1 VOUT MID VSS sky130_fd_pr__res_xhigh_po w=1.41 l=677
xtop2 MID FB VSS sky130_fd_pr__res_xhigh_po w=1.41 l=677
xbottom FB VSS VSS sky130_fd_pr__res_xhigh_po w=1.41 l=677

* DUMMIES
xdummy1 VSS VSS VSS sky130_fd_pr__res_xhigh_po w=1.41 l=677
xdummy2 VSS VSS VSS sky130_fd_pr__res_xhigh_po w=1.41 l=677

* FEED-FORWARD
* 0.65 pF across the top leg, more than cancels the FB node's pole (0.25 pF at FB with the
* input pair and the down path's catch). The excess brings lead above 100 kHz and lets a fast
* VOUT edge reach the pair at once. A 12 by 12 um plate raised the wake-up dip at fast from
* 173 to 199 mV and took 1.8 degrees off the margin at ss, 1 uA.
xcff VOUT FB sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* WIRE LOADS
cwmid MID VSS 5f
cwfb FB VSS 10f

.ends bunlo_divider
