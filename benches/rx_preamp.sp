rx_preamp gain at the four input states, loaded by both slicers
.include $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp

.option rshunt=1e12

* SUPPLIES
* The slicers have their own supply so that power_mw is the preamp alone.
vdd vdd 0 {vdd}
vslicer vdd_slicer 0 {vdd}
vbench vdd_bench 0 {vdd}

* LINE AND REPLICA
* The line source stands for the pad, driven by our driver and the far end in
* parallel (25 Ohm), and the replica source for the half-strength driver against
* its 100 Ohm load (50 Ohm). Only vline carries the ac source, so the slopes come
* from the far-end part alone.
vline line_src 0 dc {vdd/2} ac 1
rline line_src line 25
vrep rep_src 0 dc {vdd/2}
rrep rep_src rep 50

xdut line rep outp outn vdd 0 rx_preamp
cwp outp 0 {1f*cap_scale*rx_wire_scale}
cwn outn 0 {1f*cap_scale*rx_wire_scale}

* SLICER CLOCKS
* Each PWL is inverted by its kit inverter, so clk rises at 0 and clkb at 62.5 ps.
* Both clocks are low at the operating point, so both slicers load the preamp as
* in precharge. With one slicer latched the operating point did not converge
* at ss_cold.
vck clk_src 0 pulse({vdd} 0 0 17p 17p 45.5p 125p)
xck 0 vdd_bench clk_src clk INVx2_ASAP7_75t_R
cck clk 0 {3f*cap_scale}
vckb clkb_src 0 pulse({vdd} 0 62.5p 17p 17p 45.5p 125p)
xckb 0 vdd_bench clkb_src clkb INVx2_ASAP7_75t_R
cckb clkb 0 {3f*cap_scale}

* SLICERS
xslicera outp outn clk 0 0 0 0 0 0 0 qa vdd_slicer 0 rx_slicer
xslicerb outp outn clkb 0 0 0 0 0 0 0 qb vdd_slicer 0 rx_slicer
cqa qa 0 {3f*cap_scale}
cqb qb 0 {3f*cap_scale}

.control
setplot const
let supply = @vdd[dc]
let line_levels = vector(4)
let line_levels[0] = 0
let line_levels[1] = supply / 2
let line_levels[2] = supply / 2
let line_levels[3] = supply
let rep_levels = vector(4)
let rep_levels[0] = supply / 4
let rep_levels[1] = supply / 4
let rep_levels[2] = 3 * supply / 4
let rep_levels[3] = 3 * supply / 4
let slopes = vector(4) * 0
let large = vector(4) * 0
let outcm = vector(4) * 0
let powers = vector(4) * 0
let outd = vector(4) * 0
let ind = vector(4) * 0

* FOUR INPUT STATES
* Line at 0, vdd/2, vdd/2 and vdd against the replica at vdd/4, vdd/4, 3vdd/4
* and 3vdd/4, so each state holds 175 mV of hybrid difference at 0.7 V. The
* slope is the small-signal gain at the state, from line alone with the replica
* held, because a 10 mV DC step resolves to only a few percent at the default
* tolerances. A state whose analysis fails keeps zero gain.
let k = 0
while k < 4
  let rep_level = rep_levels[k]
  let line_level = line_levels[k]
  alter vrep dc = $&rep_level
  alter vline dc = $&line_level
  set before = "$curplot"
  dc vline $&line_level $&line_level 0.01
  set state_op = "$curplot"
  strcmp unchanged "$before" "$state_op"
  if $unchanged ne 0
    let ratio = (v(outp) - v(outn)) / (v(line) - v(rep))
    let common = (v(outp) + v(outn)) / 2
    let power = -i(vdd) * supply * 1e3
    let output = v(outp) - v(outn)
    let input = v(line) - v(rep)
    setplot const
    let large[k] = {$state_op}.ratio
    let outd[k] = {$state_op}.output
    let ind[k] = {$state_op}.input
    let outcm[k] = {$state_op}.common
    let powers[k] = {$state_op}.power
    ac lin 1 100meg 100meg
    set state_ac = "$curplot"
    strcmp unchanged "$state_op" "$state_ac"
    if $unchanged ne 0
      let slope = real((v(outp) - v(outn)) / (v(line) - v(rep)))
      setplot const
      let slopes[k] = {$state_ac}.slope
    end
  end
  setplot const
  let k = k + 1
end

let gain_s1 = slopes[0]
let gain_s2 = slopes[1]
let gain_s3 = slopes[2]
let gain_s4 = slopes[3]
print gain_s1 gain_s2 gain_s3 gain_s4
let gain_large_s1 = large[0]
let gain_large_s2 = large[1]
let gain_large_s3 = large[2]
let gain_large_s4 = large[3]
print gain_large_s1 gain_large_s2 gain_large_s3 gain_large_s4
let outcm_s1 = outcm[0]
let outcm_s2 = outcm[1]
let outcm_s3 = outcm[2]
let outcm_s4 = outcm[3]
print outcm_s1 outcm_s2 outcm_s3 outcm_s4

* LEVEL TO LEVEL
* The far bit steps the hybrid input by vdd/2 between states 1 and 2 (our bit at 0) and
* between 3 and 4 (our bit at 1), and both bits change together between 1 and 4 and
* between 3 and 2. Each gain is the output step over the input step between the two
* operating points. Our bit alone (1 to 3 with the far bit at 0, 2 to 4 at 1) leaves the
* input where it was, so its output step is the echo that the preamp itself adds.
let gain_level_s12 = (outd[1] - outd[0]) / (ind[1] - ind[0])
let gain_level_s34 = (outd[3] - outd[2]) / (ind[3] - ind[2])
let gain_level_s14 = (outd[3] - outd[0]) / (ind[3] - ind[0])
let gain_level_s32 = (outd[1] - outd[2]) / (ind[1] - ind[2])
print gain_level_s12 gain_level_s34 gain_level_s14 gain_level_s32
let levels = vector(4)
let levels[0] = gain_level_s12
let levels[1] = gain_level_s34
let levels[2] = gain_level_s14
let levels[3] = gain_level_s32
let gain_level = mean(levels)
let gain_level_spread_pct = (vecmax(levels) - vecmin(levels)) / gain_level * 100
print gain_level gain_level_spread_pct
let echo_step_far0_mv = (outd[2] - outd[0]) * 1e3
let echo_step_far1_mv = (outd[3] - outd[1]) * 1e3
print echo_step_far0_mv echo_step_far1_mv

* SPREAD AND POWER
* power_mw is the worst of the four states.
let failed_analyses = 4 * mean(slopes eq 0)
let gain_min = vecmin(slopes)
let gain_spread_pct = (vecmax(slopes) - gain_min) / mean(slopes) * 100
print gain_min gain_spread_pct
let power_mw = vecmax(powers)
let power_mean_mw = mean(powers)
print power_mw power_mean_mw

* BANDWIDTH
* Line and replica both at mid-rail. The -3 dB point is interpolated from the
* first sample below it, so a response that never falls reports zero.
let mid = supply / 2
alter vrep dc = $&mid
alter vline dc = $&mid
set before = "$curplot"
ac dec 40 100meg 200g
set sweep = "$curplot"
strcmp unchanged "$before" "$sweep"
if $unchanged = 0
  let frequency = vector(2)
  let response = vector(2) * 0
else
  let response = mag(v(outp) - v(outn))
end
let target = response[0] / sqrt(2)
let bandwidth_ghz = 0
let k = 1
while k < length(response)
  if response[k] < target
    let slope = (target - response[k-1]) / (response[k] - response[k-1])
    let bandwidth_ghz = real(frequency[k-1] + slope * (frequency[k] - frequency[k-1])) / 1e9
    let k = length(response)
  end
  let k = k + 1
end
let gain_ac = response[0]
print gain_ac bandwidth_ghz
let failed_analyses = failed_analyses + (bandwidth_ghz eq 0)
print failed_analyses

* CPU TIME
* ngspice keeps no vector of its own CPU time, so it is read from ps.
set cpu = `ps h -o times -p $$`
let cpu_s = $cpu
echo "cpu_s = $&cpu_s"
.endc
.end
