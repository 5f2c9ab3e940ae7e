tx_driver impedance, edge and idle bench
.include $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp

.param up_code=32 dn_code=32 data=1
.param bit5=32 bit4=16 bit3=8 bit2=4 bit1=2 bit0=1

* SUPPLIES
vip vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vmid mid 0 {vdd/2}

* CODE PINS, SWEPT BY ALTER
vup5 zq_up5 0 {vdd*(floor(up_code/bit5)-2*floor(up_code/(2*bit5)))}
vup4 zq_up4 0 {vdd*(floor(up_code/bit4)-2*floor(up_code/(2*bit4)))}
vup3 zq_up3 0 {vdd*(floor(up_code/bit3)-2*floor(up_code/(2*bit3)))}
vup2 zq_up2 0 {vdd*(floor(up_code/bit2)-2*floor(up_code/(2*bit2)))}
vup1 zq_up1 0 {vdd*(floor(up_code/bit1)-2*floor(up_code/(2*bit1)))}
vup0 zq_up0 0 {vdd*(floor(up_code/bit0)-2*floor(up_code/(2*bit0)))}
vdn5 zq_dn5 0 {vdd*(floor(dn_code/bit5)-2*floor(dn_code/(2*bit5)))}
vdn4 zq_dn4 0 {vdd*(floor(dn_code/bit4)-2*floor(dn_code/(2*bit4)))}
vdn3 zq_dn3 0 {vdd*(floor(dn_code/bit3)-2*floor(dn_code/(2*bit3)))}
vdn2 zq_dn2 0 {vdd*(floor(dn_code/bit2)-2*floor(dn_code/(2*bit2)))}
vdn1 zq_dn1 0 {vdd*(floor(dn_code/bit1)-2*floor(dn_code/(2*bit1)))}
vdn0 zq_dn0 0 {vdd*(floor(dn_code/bit0)-2*floor(dn_code/(2*bit0)))}

* IMPEDANCE, PADS HELD BY SOURCES
vhigh high_in 0 0
vlow low_in 0 {vdd}
xinup 0 vdd_bench high_in dup INVx2_ASAP7_75t_R
xindn 0 vdd_bench low_in ddn INVx2_ASAP7_75t_R
xdrvup dup zq_up5 zq_up4 zq_up3 zq_up2 zq_up1 zq_up0 zq_dn5 zq_dn4 zq_dn3 zq_dn2 zq_dn1 zq_dn0 0 padup vdd 0 tx_driver
xdrvdn ddn zq_up5 zq_up4 zq_up3 zq_up2 zq_up1 zq_up0 zq_dn5 zq_dn4 zq_dn3 zq_dn2 zq_dn1 zq_dn0 0 paddn vdd 0 tx_driver
vpadup padup 0 dc {vdd/2} ac 1
vpaddn paddn 0 dc {vdd/2}

* CODE PINS OF THE EDGE AND IDLE DRIVERS
vedgeup5 edge_up5 0 {vdd}
vedgeup4 edge_up4 0 {vdd}
vedgeup3 edge_up3 0 {vdd}
vedgeup2 edge_up2 0 {vdd}
vedgeup1 edge_up1 0 {vdd}
vedgeup0 edge_up0 0 {vdd}
vedgedn5 edge_dn5 0 {vdd}
vedgedn4 edge_dn4 0 {vdd}
vedgedn3 edge_dn3 0 {vdd}
vedgedn2 edge_dn2 0 {vdd}
vedgedn1 edge_dn1 0 {vdd}
vedgedn0 edge_dn0 0 {vdd}

* EDGES INTO 50 OHM AND THE PAD
vedge edge_in 0 pwl(0 {vdd} 100p {vdd} 118p 0 350p 0 368p {vdd})
xine 0 vdd_bench edge_in de INVx2_ASAP7_75t_R
xdrve de edge_up5 edge_up4 edge_up3 edge_up2 edge_up1 edge_up0 edge_dn5 edge_dn4 edge_dn3 edge_dn2 edge_dn1 edge_dn0 0 pade vdd 0 tx_driver
xpade pade vdd 0 pad
rterm pade mid 50
cwde de 0 1f

* IDLE, PAD OPEN
vidle idle 0 {vdd}
xini 0 vdd_bench edge_in di INVx2_ASAP7_75t_R
xdrvi di edge_up5 edge_up4 edge_up3 edge_up2 edge_up1 edge_up0 edge_dn5 edge_dn4 edge_dn3 edge_dn2 edge_dn1 edge_dn0 idle padi vdd 0 tx_driver
xpadi padi vdd 0 pad
cwdi di 0 1f

* Operating points start with source stepping because gmin stepping crawls on the stacked gates.
.options gminsteps=0 itl1=15

* The replica's operating point fails at ss_cold without a shunt on every node. 1 GOhm moves no figure.
.options rshunt=1e9

.control
set noaskquit
let zup = 0*vector(64)
let zdn = 0*vector(64)
let zupss = 0*vector(64)
let zdnss = 0*vector(64)
let supply = 0*vector(2)
let todo = 0*vector(7)
let window = 0*vector(2)
let best = 0*vector(2)
let worst_step = 0*vector(2)

* ONE CODE ON BOTH DRIVERS
define pick(code, weight) floor(code/weight) - 2*floor(code/(2*weight))

let item = 0
let phase = 0
let c = 0

op
let supply[0] = v(vdd)
let todo[1] = 63
let todo[2] = 4
let todo[3] = 16
let todo[4] = 32
let todo[5] = 48
let todo[6] = 59
while phase < 2
  let item = 0
  while item < length(todo)
    let c = todo[item]
    foreach bit 5 4 3 2 1 0
      let level = supply[0]*pick(c, 2^$bit)
      alter vup$bit dc = $&level
      alter vdn$bit dc = $&level
    end
    dc vpadup 0.345 0.355 0.005 vpaddn 0.35 0.35 0.01
    let zup[c] = (supply[0] - 0.35)/abs(i(vpadup)[1])
    let zupss[c] = 0.01/abs(i(vpadup)[0] - i(vpadup)[2])
    let zdn[c] = 0.35/abs(i(vpaddn)[1])
    dc vpaddn 0.345 0.355 0.005
    let zdnss[c] = 0.01/abs(i(vpaddn)[0] - i(vpaddn)[2])
    let item = item + 1
  end

* WINDOW AROUND THE PREDICTED 50 OHM CODES
  if phase = 0
    let code_up = (1/50 - 1/zup[0])/((1/zup[63] - 1/zup[0])/63)
    let code_dn = (1/50 - 1/zdn[0])/((1/zdn[63] - 1/zdn[0])/63)
    let window[0] = max(floor(min(code_up, code_dn)) - 2, 0)
    let window[1] = min(ceil(max(code_up, code_dn)) + 2, 63)
    let todo = window[0] + vector(window[1] - window[0] + 2)
  end
  let phase = phase + 1
end

* NEAREST CODES AND LARGEST STEPS IN THE WINDOW
let best[0] = window[0]
let best[1] = window[0]
let c = window[0]
while c <= window[1]
  if abs(zup[c] - 50) < abs(zup[best[0]] - 50)
    let best[0] = c
  end
  if abs(zdn[c] - 50) < abs(zdn[best[1]] - 50)
    let best[1] = c
  end
  if c > window[0]
    let worst_step[0] = max(worst_step[0], abs(zup[c] - zup[c-1]))
    let worst_step[1] = max(worst_step[1], abs(zdn[c] - zdn[c-1]))
  end
  let c = c + 1
end
let zq_up_code = best[0]
let zq_dn_code = best[1]
let zq_up_ohm = zup[best[0]]
let zq_dn_ohm = zdn[best[1]]
let zq_up_ss_ohm = zupss[best[0]]
let zq_dn_ss_ohm = zdnss[best[1]]
let zq_up_step_ohm = worst_step[0]
let zq_dn_step_ohm = worst_step[1]
echo "zq_up_code = $&zq_up_code"
echo "zq_dn_code = $&zq_dn_code"
echo "zq_up_ohm = $&zq_up_ohm"
echo "zq_dn_ohm = $&zq_dn_ohm"
echo "zq_up_ss_ohm = $&zq_up_ss_ohm"
echo "zq_dn_ss_ohm = $&zq_dn_ss_ohm"
echo "zq_up_step_ohm = $&zq_up_step_ohm"
echo "zq_dn_step_ohm = $&zq_dn_step_ohm"

* TABLE AT THE LISTED CODES
foreach listed 0 4 16 32 48 59 63
  let up_large = zup[$listed]
  let up_small = zupss[$listed]
  let dn_large = zdn[$listed]
  let dn_small = zdnss[$listed]
  echo "up_ohm_code$listed = $&up_large"
  echo "up_ss_ohm_code$listed = $&up_small"
  echo "dn_ohm_code$listed = $&dn_large"
  echo "dn_ss_ohm_code$listed = $&dn_small"
end

* CALIBRATED CODES ON EVERY DRIVER
foreach bit 5 4 3 2 1 0
  let level = supply[0]*pick(best[0], 2^$bit)
  alter vup$bit dc = $&level
  alter vedgeup$bit dc = $&level
  let level = supply[0]*pick(best[1], 2^$bit)
  alter vdn$bit dc = $&level
  alter vedgedn$bit dc = $&level
end

* OUTPUT CAPACITANCE
ac lin 1 1g 1g
let pad_cap_ff = abs(imag(i(vpadup)))/(2*pi*1e9)*1e15
echo "pad_cap_ff = $&pad_cap_ff"

* EDGES AND IDLE LEVEL
tran 0.5p 600p
meas tran pad_lo find v(pade) at=95p
meas tran pad_hi find v(pade) at=340p
let swing = pad_hi - pad_lo
let level20 = pad_lo + 0.2*swing
let level80 = pad_lo + 0.8*swing
meas tran rise20 when v(pade)=level20 rise=1
meas tran rise80 when v(pade)=level80 rise=1
meas tran fall80 when v(pade)=level80 fall=1
meas tran fall20 when v(pade)=level20 fall=1
meas tran idle_level find v(padi) at=95p
meas tran idle_level_hi find v(padi) at=340p
let rise_ps = (rise80 - rise20)*1e12
let fall_ps = (fall20 - fall80)*1e12
let swing_mv = swing*1e3
let idle_mv = idle_level*1e3
let idle_hi_mv = idle_level_hi*1e3
echo "rise_20_80_ps = $&rise_ps"
echo "fall_80_20_ps = $&fall_ps"
echo "pad_swing_mv = $&swing_mv"
echo "idle_mv = $&idle_mv"
echo "idle_d_high_mv = $&idle_hi_mv"

* CPU TIME
* ngspice keeps no vector of its own CPU time, so it is read from ps.
set cpu = `ps h -o times -p $$`
let cpu_s = $cpu
echo "cpu_s = $&cpu_s"
.endc
.end
