.subckt bunlo_window VTEST VSS VOUT VWH VWL OKH OKL

* BIAS
* Twelve 46.4 kohm units in series, 556 kohm and 2 uA at typical.
xrb1 VTEST rb1 VSS sky130_fd_pr__res_high_po w=0.35 l=45.64
xrb2 rb1 rb2 VSS sky130_fd_pr__res_high_po w=0.35 l=45.64
xrb3 rb2 rb3 VSS sky130_fd_pr__res_high_po w=0.35 l=45.64
xrb4 rb3 rb4 VSS sky130_fd_pr__res_high_po w=0.35 l=45.64
xrb5 rb4 rb5 VSS sky130_fd_pr__res_high_po w=0.35 l=45.64
xrb6 rb5 rb6 VSS sky130_fd_pr__res_high_po w=0.35 l=45.64
xrb7 rb6 rb7 VSS sky130_fd_pr__res_high_po w=0.35 l=45.64
xrb8 rb7 rb8 VSS sky130_fd_pr__res_high_po w=0.35 l=45.64
xrb9 rb8 rb9 VSS sky130_fd_pr__res_high_po w=0.35 l=45.64
xrb10 rb9 rb10 VSS sky130_fd_pr__res_high_po w=0.35 l=45.64
xrb11 rb10 rb11 VSS sky130_fd_pr__res_high_po w=0.35 l=45.64
xrb12 rb11 nbias VSS sky130_fd_pr__res_high_po w=0.35 l=45.64
xnb nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* HIGH COMPARATOR
* OKH is high while VOUT is below VWH.
xht htail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xha hx VWH htail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58     $ 32 um2, 0.84 mV sigma
xhb ho1 VOUT htail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
* Long lvt loads run in strong inversion, so their mismatch reaches the input divided by about 7.
xhla hx hx VTEST VTEST sky130_fd_pr__pfet_01v8_lvt w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xhlb ho1 hx VTEST VTEST sky130_fd_pr__pfet_01v8_lvt w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xhcs ho2 ho1 VTEST VTEST sky130_fd_pr__pfet_01v8_lvt w=1 l=5 as=0.29 ad=0.29 ps=2.58 pd=2.58      $ small gate on o1 for speed, same W/L as two loads
xhcn ho2 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xhip OKH ho2 VTEST VTEST sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xhin OKH ho2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88

* High hysteresis
* About 2% of the tail, steered to whichever side holds the present decision (about 4 mV wide).
* Two stacked devices because the kit has no working bin longer than 20 um at this width.
xhh hh nbias hhs VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12 as=0.15 ad=0.15 ps=1.58 pd=1.58
xhhs hhs nbias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12 as=0.15 ad=0.15 ps=1.58 pd=1.58
xhsx hx OKH hh VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.15 ad=0.15 ps=1.58 pd=1.58
xhso ho1 ho2 hh VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.15 ad=0.15 ps=1.58 pd=1.58

* LOW COMPARATOR
* OKL is high while VOUT is above VWL.
xlt ltail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xla lx VOUT ltail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
xlb lo1 VWL ltail VSS sky130_fd_pr__nfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
xlla lx lx VTEST VTEST sky130_fd_pr__pfet_01v8_lvt w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xllb lo1 lx VTEST VTEST sky130_fd_pr__pfet_01v8_lvt w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlcs lo2 lo1 VTEST VTEST sky130_fd_pr__pfet_01v8_lvt w=1 l=5 as=0.29 ad=0.29 ps=2.58 pd=2.58      $ small gate on o1 for speed, same W/L as two loads
xlcn lo2 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlip OKL lo2 VTEST VTEST sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlin OKL lo2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88

* Low hysteresis
xlh lh nbias lhs VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12 as=0.15 ad=0.15 ps=1.58 pd=1.58
xlhs lhs nbias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12 as=0.15 ad=0.15 ps=1.58 pd=1.58
xlsx lx OKL lh VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.15 ad=0.15 ps=1.58 pd=1.58
xlso lo1 lo2 lh VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.15 ad=0.15 ps=1.58 pd=1.58

* WIRE LOADS
cw1 VOUT VSS 10f
cw2 nbias VSS 10f
cw3 ho1 VSS 3f
cw4 lo1 VSS 3f
cw5 OKH VSS 3f
cw6 OKL VSS 3f

.ends bunlo_window
