* poly sheet resistances in the form of the kit's nominal parameter file
.param sw_rp1 = {48.2+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)
.param sw_rp2 = {48.2+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)
