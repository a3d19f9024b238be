* a parameter file in the kit's form, written for the tests
.param sw_tox_lv_corner = {4.148e-09+corner_factor*0.0}
.param sw_polycd = {0.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1.5e-09,1)
.param sw_nsd_pw_cj = {0.00135+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)
.param sw_vth0_sky130_fd_pr__nfet_01v8 = {0.0+corner_factor*0.0}
.param sw_u0_sky130_fd_pr__nfet_01v8 = {1.0+corner_factor*0.0}
