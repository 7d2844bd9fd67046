.subckt bunlo_divider VOUT FB VSS

* RESISTOR LEGS
* three equal 1 Mohm units, 1.41 um wide for matching
xtop1 VOUT MID VSS sky130_fd_pr__res_xhigh_po w=1.41 l=677
xtop2 MID FB VSS sky130_fd_pr__res_xhigh_po w=1.41 l=677
xbottom FB VSS VSS sky130_fd_pr__res_xhigh_po w=1.41 l=677

* DUMMIES
xdummy1 VSS VSS VSS sky130_fd_pr__res_xhigh_po w=1.41 l=677
xdummy2 VSS VSS VSS sky130_fd_pr__res_xhigh_po w=1.41 l=677

* POLE CANCELLATION
* About half the FB node capacitance (gates of the input pair and the release comparator)
* sits across the top leg, so the divider ratio holds up to the crossover.
xcff VOUT FB sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* WIRE LOADS
cwmid MID VSS 5f
cwfb FB VSS 10f

.ends bunlo_divider
