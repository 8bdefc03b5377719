* Corner parameters of the mirror hand calculation's cases
.param sw_vth0_sky130_fd_pr__nfet_01v8 = {0.0+corner_factor*0.0}
.param sw_u0_sky130_fd_pr__nfet_01v8 = {1.0+corner_factor*0.0}
