* Global parameters of the mirror hand calculation's cases

.option scale=1.0u

* Matching constants
.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 4.000e-03 ;  Nmos VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 6.000e-03 ;  Pmos VT

* Process Monte Carlo
.param
+ sw_vth0_sky130_fd_pr__nfet_01v8_mc = 0
