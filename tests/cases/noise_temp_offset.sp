Noise temperature of a 50 ohm resistor set with dtemp=-10.15
.temp 27
va a 0 dc 0 ac 1
ra a x 50 dtemp=-10.15
rx x 0 1e12 noisy=0
.control
noise v(x) va lin 1 1.575e9 1.575e9
setplot noise1
let kelvin = inoise_spectrum^2 / (4 * 1.380649e-23 * 50)
print kelvin
.endc
.end
