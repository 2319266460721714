Resistor divider of ratio 1/4, differential
vin inp inn dc 0 ac 1
r1p inp outp 1.5k
r1n inn outn 1.5k
r2 outp outn 1k
rgp inp 0 1meg
rgn inn 0 1meg
.control
ac lin 5 1.55e9 1.6e9
wrdata divider.dat v(outp,outn) v(inp,inn)
.endc
.end
