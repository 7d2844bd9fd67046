* Bunlo top: wiring only
.subckt bunlo_ldo VIN VSS VOUT REF VTEST VWH VWL C0 C1 C2 C3 OKH OKL

* REGULATOR
xcore VIN VOUT VSS G DRV ISNS IBN bunlo_core
xota VIN VSS REF FB DRV G VOUT ISNS IBN bunlo_ota
xdivider VOUT FB VSS bunlo_divider

* TEST DOMAIN
xsink VOUT VSS VTEST REF C0 C1 C2 C3 bunlo_sink
xwindow VTEST VSS VOUT VWH VWL OKH OKL bunlo_window

.ends bunlo_ldo
