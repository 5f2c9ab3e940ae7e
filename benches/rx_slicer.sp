rx_slicer clk-to-q, input offset and offset trim range
.include $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp
.param vcm=0.52

* SUPPLIES
vdd vdd 0 {vdd}
vtrim vdd_trim 0 {vdd}
vbench vdd_bench 0 {vdd}

* CLOCK
* The kit inverter turns the PWL over, so clk rises near 0, 125 ps and so on.
vck clk_src 0 pulse({vdd} 0 0 17p 17p 45.5p 125p)
xck 0 vdd_bench clk_src clk_drv INVx2_ASAP7_75t_R
cck clk_drv 0 {3f*cap_scale}
vick clk_drv clk 0

* TIMING SLICER INPUTS
* The preamp output resistance and the 1 fF wire between blocks. The 5 mV input
* changes sign in every precharge phase up to 1 ns, so q toggles. After that inp
* steps up by 50 mV and then inn steps down by 50 mV, each for one clock period,
* without changing the decision, to give the input capacitance.
vp inp_src 0 pwl(0 {vcm+2.5m}
+ 80p {vcm+2.5m} 90p {vcm-2.5m} 205p {vcm-2.5m} 215p {vcm+2.5m} 330p {vcm+2.5m} 340p {vcm-2.5m}
+ 455p {vcm-2.5m} 465p {vcm+2.5m} 580p {vcm+2.5m} 590p {vcm-2.5m} 705p {vcm-2.5m} 715p {vcm+2.5m}
+ 830p {vcm+2.5m} 840p {vcm-2.5m} 955p {vcm-2.5m} 965p {vcm+2.5m} 1080p {vcm+2.5m} 1090p {vcm+52.5m})
vn inn_src 0 pwl(0 {vcm-2.5m}
+ 80p {vcm-2.5m} 90p {vcm+2.5m} 205p {vcm+2.5m} 215p {vcm-2.5m} 330p {vcm-2.5m} 340p {vcm+2.5m}
+ 455p {vcm+2.5m} 465p {vcm-2.5m} 580p {vcm-2.5m} 590p {vcm+2.5m} 705p {vcm+2.5m} 715p {vcm-2.5m}
+ 830p {vcm-2.5m} 840p {vcm+2.5m} 955p {vcm+2.5m} 965p {vcm-2.5m} 1205p {vcm-2.5m} 1215p {vcm-52.5m})
rp inp_src inp_drv {2.5k*res_scale}
rn inn_src inn_drv {2.5k*res_scale}
cwp inp_drv 0 {1f*cap_scale*rx_wire_scale}
cwn inn_drv 0 {1f*cap_scale*rx_wire_scale}
vip inp_drv inp 0
vin inn_drv inn 0

xdut inp inn clk 0 0 0 0 0 0 0 q vdd 0 rx_slicer
cq q 0 {1f*cap_scale}
xload 0 vdd_bench q q_load INVx2_ASAP7_75t_R

* TRIM SLICER
* A second slicer on the same clock takes static inputs and codes, which the
* search below changes with alter between short runs.
vps inps_src 0 dc {vcm}
vns inns_src 0 dc {vcm}
rps inps_src inps {2.5k*res_scale}
rns inns_src inns {2.5k*res_scale}
cwps inps 0 {1f*cap_scale*rx_wire_scale}
cwns inns 0 {1f*cap_scale*rx_wire_scale}
v6 ofs6 0 dc 0
v5 ofs5 0 dc 0
v4 ofs4 0 dc 0
v3 ofs3 0 dc 0
v2 ofs2 0 dc 0
v1 ofs1 0 dc 0
v0 ofs0 0 dc 0
xtrim inps inns clk ofs6 ofs5 ofs4 ofs3 ofs2 ofs1 ofs0 qs vdd_trim 0 rx_slicer
cqs qs 0 {1f*cap_scale}
xloads 0 vdd_bench qs qs_load INVx2_ASAP7_75t_R

.control
tran 0.25p 1400p
let supply = v(vdd)[0]
let common = v(inps_src)[0]
let half = supply/2
set supply = "$&supply"
set common = "$&common"
set halfway = "$&half"

* CLK TO Q, 5 MV
let tck4 = -1
let tck5 = -1
let tq4 = -1
let tq5 = -1
meas tran tck4 when v(clk)=$halfway rise=5
meas tran tck5 when v(clk)=$halfway rise=6
meas tran tq4 when v(q)=$halfway rise=1 td=480p
meas tran tq5 when v(q)=$halfway fall=1 td=605p
let ckq_rise_ps = (tq4 - tck4)*1e12
let ckq_fall_ps = (tq5 - tck5)*1e12
if tq4 lt tck4
  let ckq_rise_ps = 999
end
if tq5 lt tck5
  let ckq_fall_ps = 999
end
let resolves_5mv_40ps = (ckq_rise_ps lt 40)*(ckq_fall_ps lt 40)
echo "ckq_rise_ps = $&ckq_rise_ps"
echo "ckq_fall_ps = $&ckq_fall_ps"
echo "resolves_5mv_40ps = $&resolves_5mv_40ps"

* POWER AND INPUT CAPACITANCE
meas tran idut avg i(vdd) from=250p to=1000p
let power_uw = -idut*supply*1e6
echo "power_uw = $&power_uw"
meas tran qclk integ i(vick) from=995p to=1055p
let clk_cin_ff = qclk/supply*1e15
meas tran qinp integ i(vip) from=1080p to=1205p
meas tran qinn integ i(vin) from=1205p to=1330p
let inp_cin_ff = qinp/50m*1e15
let inn_cin_ff = -qinn/50m*1e15
echo "clk_cin_ff = $&clk_cin_ff"
echo "inp_cin_ff = $&inp_cin_ff"
echo "inn_cin_ff = $&inn_cin_ff"

* THRESHOLD SEARCH
* Each code gets its own bisection of short runs. Only DC values are altered,
* never parameters, so the netlist is not parsed again between runs. Loop
* variables live in the const plot because every run makes a new plot.
* Some operating points need source stepping, because an off trim plate sees
* only leakage. ngspice falls back to it by itself.
* Comparisons use gt and lt, because ngspice takes > in a let as output
* redirection, which once drove a sign bit to 31 times vdd.
setplot const
let codes = vector(9)
let codes[1] = 1
let codes[2] = 31
let codes[3] = 32
let codes[4] = 63
let codes[5] = -1
let codes[6] = -31
let codes[7] = -32
let codes[8] = -63
let shifts = vector(9)
let k = 0
while k lt length(codes)
  let code = codes[k]
  let magnitude = abs(code)
  let bit = vector(7)
  let bit[6] = code gt 0
  let index = 0
  while index lt 6
    let bit[index] = floor(magnitude/2^index) - 2*floor(magnitude/2^(index + 1))
    let index = index + 1
  end
  let level = bit*$supply
  alter v6 dc = level[6]
  alter v5 dc = level[5]
  alter v4 dc = level[4]
  alter v3 dc = level[3]
  alter v2 dc = level[2]
  alter v1 dc = level[1]
  alter v0 dc = level[0]

  let low = -0.25
  let high = 0.25
  let step = 0
  while step lt 12
    let middle = (low + high)/2
    let inp_level = $common + middle/2
    let inn_level = $common - middle/2
    alter vps dc = inp_level
    alter vns dc = inn_level
    tran 0.5p 200p
    set decision = 0
    meas tran qend find v(qs) at=190p
    set decision = "$&qend"
    setplot const
    destroy all
    if $decision gt $halfway
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let shifts[k] = (low + high)/2*1e3
  let k = k + 1
end

let offset_mv = shifts[0]
let trim = shifts - offset_mv
let trim_p1_mv = trim[1]
let trim_p31_mv = trim[2]
let trim_p32_mv = trim[3]
let trim_p63_mv = trim[4]
let trim_n1_mv = trim[5]
let trim_n31_mv = trim[6]
let trim_n32_mv = trim[7]
let trim_n63_mv = trim[8]
echo "offset_mv = $&offset_mv"
echo "trim_p1_mv = $&trim_p1_mv"
echo "trim_p31_mv = $&trim_p31_mv"
echo "trim_p32_mv = $&trim_p32_mv"
echo "trim_p63_mv = $&trim_p63_mv"
echo "trim_n1_mv = $&trim_n1_mv"
echo "trim_n31_mv = $&trim_n31_mv"
echo "trim_n32_mv = $&trim_n32_mv"
echo "trim_n63_mv = $&trim_n63_mv"

* RANGE AND STEP
* The range is the smaller of the two ends. The step is the mean over the whole
* range, and the carry step from 31 to 32 must stay positive for a monotonic trim.
let trim_range_mv = (trim_p63_mv - trim_n63_mv)/2 - abs(trim_p63_mv + trim_n63_mv)/2
let trim_step_mv = (trim_p63_mv - trim_n63_mv)/126
let carry_p = trim_p32_mv - trim_p31_mv
let carry_n = trim_n31_mv - trim_n32_mv
let trim_carry_mv = (carry_p + carry_n)/2 - abs(carry_p - carry_n)/2
echo "trim_range_mv = $&trim_range_mv"
echo "trim_step_mv = $&trim_step_mv"
echo "trim_carry_mv = $&trim_carry_mv"

* CPU TIME
* ngspice keeps no vector of its own CPU time, so it is read from ps.
set cpu = `ps h -o times -p $$`
let cpu_s = $cpu
echo "cpu_s = $&cpu_s"
.endc
.end
