bias_dc: lna_bias currents over the bias code and in the off state

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
iiref 0 iref {iref}
riref iref 0 1meg

* DIGITAL DRIVE
* en is high from 1 to 9 us. The code counts up from 0 at 1 us, one step per microsecond, and the
* off state is read before en rises and 3 us after it falls.
ven en_drive 0 pulse(0 {vdd} 1u 100p 100p 7.9999u 20u)
vbc0 bc0_drive 0 pulse(0 {vdd} 2u 100p 100p 0.9999u 2u)
vbc1 bc1_drive 0 pulse(0 {vdd} 3u 100p 100p 1.9999u 4u)
vbc2 bc2_drive 0 pulse(0 {vdd} 5u 100p 100p 3.9999u 8u)
ren en_drive en 1k
rbc0 bc0_drive bc0 1k
rbc1 bc1_drive bc1 1k
rbc2 bc2_drive bc2 1k

* BIAS UNDER TEST
xbias iref ibias icas vbn en bc0 bc1 bc2 vdd 0 lna_bias

* CORE REPLICA LOADS
vmeter_ibias ibias ibias_load 0
xmb ibias_load ibias_load 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=120 nf=60 ad=17.4 as=17.98 pd=137.4 ps=141.98
vmeter_icas icas icas_load 0
xmc icas_load icas_load cascode_resistor 0 sky130_fd_pr__nfet_01v8 l=0.15 w=7.5 nf=3 ad=2.175 as=2.175 pd=16.74 ps=16.74
xrc cascode_resistor 0 0 sky130_fd_pr__res_high_po w=1.41 l=33.5   ; 8 kohm

* BUFFER TAIL COPY
xtail tail_drain vbn 0 0 sky130_fd_pr__nfet_01v8 l=1 w=80 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28
vtail tail_drain 0 0.6

* OUTPUT RESISTANCE COPY
* A second block shares the digital pins and drives ibias into a node stepped from 0.6 V to 1.0 V
* halfway through every code.
vsupply_copy vdd_copy 0 {vdd}
iiref_copy 0 iref_copy {iref}
riref_copy iref_copy 0 1meg
xbias_copy iref_copy ibias_copy icas_copy vbn_copy en bc0 bc1 bc2 vdd_copy 0 lna_bias
vnode ibias_copy 0 pulse(0.6 1.0 1.5u 100p 100p 0.4999u 1u)
xmc_copy icas_copy icas_copy cascode_resistor_copy 0 sky130_fd_pr__nfet_01v8 l=0.15 w=7.5 nf=3 ad=2.175 as=2.175 pd=16.74 ps=16.74
xrc_copy cascode_resistor_copy 0 0 sky130_fd_pr__res_high_po w=1.41 l=33.5

.csparam iref_value={iref}

* Gear integration, because trapezoidal integration rings on the current of the ideal source that
* steps the copy's node.
.option method=gear

.control
save i(vmeter_ibias) i(vmeter_icas) i(vtail) i(vsupply) i(vnode) v(vbn) v(iref) v(icas) v(ibias)
tran 2n 12u
let errors = 0

* DAC fingers on at each code, as in lofnoise/trim.py
compose law values 299 320 342 366 392 420 449 480

* CODES
let ratios = vector(8)
let changes = vector(8)
let code = 0
while code < 8
  let settled = 1.95e-6 + code*1e-6
  let low = 1.45e-6 + code*1e-6
  let ibias_a = 1e99
  let icas_a = 1e99
  let vbn_v = 1e99
  let tail_a = 1e99
  let supply_a = 1e99
  let copy_low = 1e99
  let copy_high = 1e99
  meas tran ibias_a find i(vmeter_ibias) at=$&settled
  meas tran icas_a find i(vmeter_icas) at=$&settled
  meas tran vbn_v find v(vbn) at=$&settled
  meas tran tail_a find i(vtail) at=$&settled
  meas tran supply_a find i(vsupply) at=$&settled
  meas tran copy_low find i(vnode) at=$&low
  meas tran copy_high find i(vnode) at=$&settled
  if ibias_a = 1e99 | icas_a = 1e99 | vbn_v = 1e99 | tail_a = 1e99 | supply_a = 1e99 | copy_low = 1e99 | copy_high = 1e99
    echo "error: a measurement failed at code $&code"
    let errors = errors + 1
  end
  let ibias_ua = ibias_a*1e6
  let icas_ua = icas_a*1e6
  let tail_ma = -tail_a*1e3
  let supply_ma = -supply_a*1e3
  let dac_ratio = ibias_a/(iref_value*law[code]/38)
  let node_change_pct = 100*(copy_high/copy_low - 1)
  echo "code $&code: ibias_ua = $&ibias_ua icas_ua = $&icas_ua vbn_v = $&vbn_v tail_ma = $&tail_ma supply_ma = $&supply_ma"
  echo "code $&code: dac_ratio = $&dac_ratio node_change_pct = $&node_change_pct"
  let ratios[code] = dac_ratio
  let changes[code] = abs(node_change_pct)
  let code = code + 1
end
let dac_ratio_min = vecmin(ratios)
let dac_ratio_max = vecmax(ratios)
let node_change_max_pct = vecmax(changes)
echo "dac_ratio_min = $&dac_ratio_min"
echo "dac_ratio_max = $&dac_ratio_max"
echo "node_change_max_pct = $&node_change_max_pct"

* OFF STATE
let off_times = vector(2)
let off_times[0] = 0.95e-6
let off_times[1] = 11.95e-6
let off_supplies = vector(2)
let index = 0
while index < 2
  let at_time = off_times[index]
  let ibias_a = 1e99
  let icas_a = 1e99
  let vbn_v = 1e99
  let supply_a = 1e99
  let iref_v = 1e99
  meas tran ibias_a find i(vmeter_ibias) at=$&at_time
  meas tran icas_a find i(vmeter_icas) at=$&at_time
  meas tran vbn_v find v(vbn) at=$&at_time
  meas tran supply_a find i(vsupply) at=$&at_time
  meas tran iref_v find v(iref) at=$&at_time
  if ibias_a = 1e99 | icas_a = 1e99 | vbn_v = 1e99 | supply_a = 1e99 | iref_v = 1e99
    echo "error: an off-state measurement failed"
    let errors = errors + 1
  end
  let off_ibias_na = ibias_a*1e9
  let off_icas_na = icas_a*1e9
  let off_supply_na = -supply_a*1e9
  echo "off at $&at_time s: ibias_na = $&off_ibias_na icas_na = $&off_icas_na vbn_v = $&vbn_v supply_na = $&off_supply_na iref_v = $&iref_v"
  let off_supplies[index] = off_supply_na
  let index = index + 1
end
let off_supply_max_na = vecmax(off_supplies)
echo "off_supply_max_na = $&off_supply_max_na"

if errors > 0
  echo "error: $&errors measurement groups failed"
  quit 1
end
quit 0
.endc

.end
