hybrid bench, driver and replica on one data stream into the trace
.include $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp
.include $ROOT/benches/channel.sp

* SUPPLIES
vdrv vdd_drv 0 {vdd}
vrep vdd_rep 0 {vdd}
vpads vdd_pad 0 {vdd}
vbench vdd_bench 0 {vdd}
vmid mid 0 {vdd/2}
vquiet quiet 0 0

* CODE PINS, SET BY ALTER
vup5 zq_up5 0 0
vup4 zq_up4 0 0
vup3 zq_up3 0 0
vup2 zq_up2 0 0
vup1 zq_up1 0 0
vup0 zq_up0 0 0
vdn5 zq_dn5 0 0
vdn4 zq_dn4 0 0
vdn3 zq_dn3 0 0
vdn2 zq_dn2 0 0
vdn1 zq_dn1 0 0
vdn0 zq_dn0 0 0
vbal5 bal5 0 0
vbal4 bal4 0 0
vbal3 bal3 0 0
vbal2 bal2 0 0
vbal1 bal1 0 0
vbal0 bal0 0 0

* PRBS7 AT 16 GB/S, SEVEN LEAD BITS AND 48 PATTERN BITS
* vdata is printed by benches/gen/hybrid_pattern.py.
* vflip pulls the data input low for the pull-up calibration at DC and is zero in transient.
vdata data_in 0 pwl(
+ 0p {vdd} 53.5p {vdd} 71.5p 0 116p 0 134p {vdd} 178.5p {vdd} 196.5p 0 303.5p 0 321.5p {vdd}
+ 803.5p {vdd} 821.5p 0 866p 0 884p {vdd} 1178.5p {vdd} 1196.5p 0 1303.5p 0 1321.5p {vdd}
+ 1553.5p {vdd} 1571.5p 0 1616p 0 1634p {vdd} 1678.5p {vdd} 1696.5p 0 1741p 0 1759p {vdd}
+ 1928.5p {vdd} 1946.5p 0 2178.5p 0 2196.5p {vdd} 2303.5p {vdd} 2321.5p 0 2366p 0 2384p {vdd}
+ 2553.5p {vdd} 2571.5p 0 2616p 0 2634p {vdd} 2678.5p {vdd} 2696.5p 0 2803.5p 0 2821.5p {vdd}
+ 2928.5p {vdd} 2946.5p 0 3116p 0 3134p {vdd} 3178.5p {vdd} 3196.5p 0 3241p 0 3259p {vdd}
+ 3303.5p {vdd} 3321.5p 0 3366p 0 3384p {vdd})
vflip data_in data_src 0
xin 0 vdd_bench data_src d INVx2_ASAP7_75t_R
cwd d 0 1f

* DRIVER, PAD AND TRACE
xdrv d zq_up5 zq_up4 zq_up3 zq_up2 zq_up1 zq_up0 zq_dn5 zq_dn4 zq_dn3 zq_dn2 zq_dn1 zq_dn0 quiet pad vdd_drv 0 tx_driver
cwline pad 0 1f
xpad pad vdd_pad 0 pad
xtrace pad far trace3mm
xfarpad far vdd_pad 0 pad
rfar far mid 50

* REPLICA
xrep d zq_up5 zq_up4 zq_up3 zq_up2 zq_up1 zq_up0 zq_dn5 zq_dn4 zq_dn3 zq_dn2 zq_dn1 zq_dn0 quiet bal5 bal4 bal3 bal2 bal1 bal0 rep vdd_rep 0 tx_replica
cwrep rep 0 1f

* The hybrid is linear in the balance code, so two transients give the residual at every code.
* The code with the least peak is then run on its own to confirm it.
.options interp

* The replica's operating point fails at ss_cold without a shunt on every node. 1 GOhm moves no figure.
.options rshunt=1e9

.control
set noaskquit
let supply = 0*vector(2)
let vsupply = 0
let vlevel = 0
let vhalf = 0
let trial = 0*vector(2)
let code = 0*vector(2)
let zbest = 0*vector(2)
let fit = 0*vector(2)
let balance = 0*vector(3)
let peaks = 0*vector(64)
let first = 0*vector(2838)
let slope = 0*vector(2838)
let swing = 0*vector(2)
let sample = 0
let b = 0
let level = 0
define pick(value, weight) floor(value/weight) - 2*floor(value/(2*weight))

op
let supply[0] = v(vdd_drv)
let vsupply = supply[0]
let vhalf = supply[0]/2

* IMPEDANCE CALIBRATION, SUCCESSIVE APPROXIMATION AGAINST THE LINE AT DC
alter vflip dc = $&vsupply
foreach bit 5 4 3 2 1 0
  let trial[0] = code[0] + 2^$bit
  foreach k 5 4 3 2 1 0
    let level = supply[0]*pick(trial[0], 2^$k)
    alter vup$k dc = $&level
  end
  op
  if (supply[0] - v(pad))/abs(i(vmid)) >= 50
    let code[0] = trial[0]
  end
end
alter vflip dc = 0
foreach bit 5 4 3 2 1 0
  let trial[1] = code[1] + 2^$bit
  foreach k 5 4 3 2 1 0
    let level = supply[0]*pick(trial[1], 2^$k)
    alter vdn$k dc = $&level
  end
  op
  if v(pad)/abs(i(vmid)) >= 50
    let code[1] = trial[1]
  end
end

* NEAREST OF THE LAST TWO CODES
foreach k 5 4 3 2 1 0
  let level = supply[0]*pick(code[0], 2^$k)
  alter vup$k dc = $&level
  let level = supply[0]*pick(code[1], 2^$k)
  alter vdn$k dc = $&level
end
alter vflip dc = $&vsupply
op
let zbest[0] = (supply[0] - v(pad))/abs(i(vmid))
alter vflip dc = 0
op
let zbest[1] = v(pad)/abs(i(vmid))
foreach k 5 4 3 2 1 0
  let level = supply[0]*pick(min(code[0] + 1, 63), 2^$k)
  alter vup$k dc = $&level
  let level = supply[0]*pick(min(code[1] + 1, 63), 2^$k)
  alter vdn$k dc = $&level
end
alter vflip dc = $&vsupply
op
if abs((supply[0] - v(pad))/abs(i(vmid)) - 50) < abs(zbest[0] - 50)
  let code[0] = min(code[0] + 1, 63)
end
alter vflip dc = 0
op
if abs(v(pad)/abs(i(vmid)) - 50) < abs(zbest[1] - 50)
  let code[1] = min(code[1] + 1, 63)
end
foreach k 5 4 3 2 1 0
  let level = supply[0]*pick(code[0], 2^$k)
  alter vup$k dc = $&level
  let level = supply[0]*pick(code[1], 2^$k)
  alter vdn$k dc = $&level
end
let zq_up_code = code[0]
let zq_dn_code = code[1]
echo "zq_up_code = $&zq_up_code"
echo "zq_dn_code = $&zq_dn_code"

* RESIDUAL AT BALANCE CODES 0 AND 16
* Plot names are not known ahead, so both residuals are copied into vectors made before the first analysis.
tran 1p 3.4375n
let sample = 0
while sample < 2838
  let first[sample] = v(pad)[sample + 600] - v(rep)[sample + 600]
  let sample = sample + 1
end
let swing[0] = vecmax(v(pad)[600,3437]) - vecmin(v(pad)[600,3437])
foreach k 4
  alter vbal$k dc = $&vsupply
end
tran 1p 3.4375n
let sample = 0
while sample < 2838
  let slope[sample] = (v(pad)[sample + 600] - v(rep)[sample + 600] - first[sample])/16
  let sample = sample + 1
end

* LEAST PEAK OVER THE WHOLE RANGE
let balance[0] = 0
let balance[1] = 1
let b = -32
while b < 32
  let peaks[b + 32] = vecmax(abs(first + b*slope))
  if peaks[b + 32] < balance[1]
    let balance[0] = b
    let balance[1] = peaks[b + 32]
  end
  let b = b + 1
end
let bal_code = balance[0]
let bal_margin_low = balance[0] + 32
let bal_margin_high = 31 - balance[0]
let echo_pct_code0 = 100*peaks[32]/swing[0]
let echo_pct_null_fit = 100*balance[1]/swing[0]
let pad_swing_mv = 1e3*swing[0]
echo "bal_code = $&bal_code"
echo "bal_margin_low = $&bal_margin_low"
echo "bal_margin_high = $&bal_margin_high"
echo "pad_swing_mv = $&pad_swing_mv"
echo "echo_pct_code0 = $&echo_pct_code0"
echo "echo_pct_null_fit = $&echo_pct_null_fit"

* CONFIRM AT THE NULL
let trial[1] = balance[0] + 64*(balance[0] lt 0)
foreach k 5 4 3 2 1 0
  let trial[0] = supply[0]*(floor(trial[1]/2^$k) - 2*floor(trial[1]/2^($k+1)))
  let vlevel = trial[0]
  echo "bal pin $k at $&vlevel V"
  alter vbal$k dc = $&vlevel
end
tran 1p 3.4375n
let residual = abs(v(pad) - v(rep))
meas tran echo_peak max residual from=0.6n to=3.4375n
let echo_pct_null = 100*echo_peak/swing[0]
echo "echo_pct_null = $&echo_pct_null"

* DELAYS AT MID-SWING, FOUR RISING AND FOUR FALLING EDGES
meas tran pad_r1 trig v(d) val=$&vhalf rise=5 targ v(pad) val=$&vhalf rise=5
meas tran pad_r2 trig v(d) val=$&vhalf rise=6 targ v(pad) val=$&vhalf rise=6
meas tran pad_r3 trig v(d) val=$&vhalf rise=7 targ v(pad) val=$&vhalf rise=7
meas tran pad_r4 trig v(d) val=$&vhalf rise=8 targ v(pad) val=$&vhalf rise=8
meas tran pad_f1 trig v(d) val=$&vhalf fall=5 targ v(pad) val=$&vhalf fall=5
meas tran pad_f2 trig v(d) val=$&vhalf fall=6 targ v(pad) val=$&vhalf fall=6
meas tran pad_f3 trig v(d) val=$&vhalf fall=7 targ v(pad) val=$&vhalf fall=7
meas tran pad_f4 trig v(d) val=$&vhalf fall=8 targ v(pad) val=$&vhalf fall=8
meas tran rep_r1 trig v(d) val=$&vhalf rise=5 targ v(rep) val=$&vhalf rise=5
meas tran rep_r2 trig v(d) val=$&vhalf rise=6 targ v(rep) val=$&vhalf rise=6
meas tran rep_r3 trig v(d) val=$&vhalf rise=7 targ v(rep) val=$&vhalf rise=7
meas tran rep_r4 trig v(d) val=$&vhalf rise=8 targ v(rep) val=$&vhalf rise=8
meas tran rep_f1 trig v(d) val=$&vhalf fall=5 targ v(rep) val=$&vhalf fall=5
meas tran rep_f2 trig v(d) val=$&vhalf fall=6 targ v(rep) val=$&vhalf fall=6
meas tran rep_f3 trig v(d) val=$&vhalf fall=7 targ v(rep) val=$&vhalf fall=7
meas tran rep_f4 trig v(d) val=$&vhalf fall=8 targ v(rep) val=$&vhalf fall=8
let delay_pad_ps = 1e12*(pad_r1 + pad_r2 + pad_r3 + pad_r4 + pad_f1 + pad_f2 + pad_f3 + pad_f4)/8
let delay_rep_ps = 1e12*(rep_r1 + rep_r2 + rep_r3 + rep_r4 + rep_f1 + rep_f2 + rep_f3 + rep_f4)/8
let delay_mismatch_ps = delay_rep_ps - delay_pad_ps
echo "delay_pad_ps = $&delay_pad_ps"
echo "delay_rep_ps = $&delay_rep_ps"
echo "delay_mismatch_ps = $&delay_mismatch_ps"

* POWER OVER THE PATTERN
meas tran drv_current avg i(vdrv) from=0.4375n to=3.4375n
meas tran rep_current avg i(vrep) from=0.4375n to=3.4375n
let driver_power_mw = -1e3*supply[0]*drv_current
let replica_power_mw = -1e3*supply[0]*rep_current
echo "driver_power_mw = $&driver_power_mw"
echo "replica_power_mw = $&replica_power_mw"

* CPU TIME
* ngspice keeps no vector of its own CPU time, so it is read from ps.
set cpu = `ps h -o times -p $$`
let cpu_s = $cpu
echo "cpu_s = $&cpu_s"
.endc
.end
