* rg_finger 12% above the netlist's 0.446 ohm
.param mc=8 bc=3
.param lg=11.2n rg_finger=0.5 ls=2.0n
