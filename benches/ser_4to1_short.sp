ser_4to1 retiming at two phases of the 2 GHz clock
* Written by benches/gen/ser_4to1_deck.py from benches/gen/ser_4to1.sp.in; edit those.
.include $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp

.option noinit
.param phase=0

* At ss_cold the off stacks leave nodes with almost no conductance, and the operating point fails
* or the transient stalls on tiny steps. A 10 GOhm shunt on every node costs under 0.1 nA a node.
.option rshunt=1e10

* SUPPLIES
vip vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* 2 GHZ CLOCK
* Every PWL below drives an inverting kit cell, so the pin level is the complement of the source.
vclk clk_src 0 pulse({vdd} 0 {100p+phase} 17p 17p 233p 500p)
xclk_buf 0 vdd_bench clk_src clk INVx5_ASAP7_75t_R
cw_clk clk 0 {3f*cap_scale} $ clock wire between blocks

* 4 GHZ PHASES
* ck2 and ck3 start high so that the operating point sees complementary flop clocks.
vck0 ck0_src 0 pulse({vdd} 0 100p 17p 17p 108p 250p)
vck1 ck1_src 0 pulse({vdd} 0 162.5p 17p 17p 108p 250p)
vck2 ck2_src 0 pulse(0 {vdd} 100p 17p 17p 108p 250p)
vck3 ck3_src 0 pulse(0 {vdd} 162.5p 17p 17p 108p 250p)
xck0_buf 0 vdd_bench ck0_src ck0_drive INVx3_ASAP7_75t_R
xck1_buf 0 vdd_bench ck1_src ck1_drive INVx3_ASAP7_75t_R
xck2_buf 0 vdd_bench ck2_src ck2_drive INVx3_ASAP7_75t_R
xck3_buf 0 vdd_bench ck3_src ck3_drive INVx3_ASAP7_75t_R
cw_ck0 ck0_drive 0 {3f*cap_scale} $ clock wire between blocks
cw_ck1 ck1_drive 0 {3f*cap_scale} $ clock wire between blocks
cw_ck2 ck2_drive 0 {3f*cap_scale} $ clock wire between blocks
cw_ck3 ck3_drive 0 {3f*cap_scale} $ clock wire between blocks
vsense_ck0 ck0_drive ck0 0
vsense_ck1 ck1_drive ck1 0
vsense_ck2 ck2_drive ck2 0
vsense_ck3 ck3_drive ck3 0

* WORDS
* PRBS7 (x^7 + x^6 + 1 from all ones) from bit 48 on. Word m carries bits 8m to 8m+7, bit
* 8m+j on tx_d(j), and changes about 30 ps after the m-th rising edge of clk.
vd0 d0_src 0 pwl(0 {vdd} 1630p {vdd} 1647p 0 3630p 0 3647p {vdd} 4630p {vdd} 4647p 0 5130p 0 5147p {vdd}) td={phase}
vd1 d1_src 0 pwl(0 0 630p 0 647p {vdd} 1630p {vdd} 1647p 0 3130p 0 3147p {vdd} 3630p {vdd} 3647p 0 4130p 0 4147p {vdd} 4630p {vdd} 4647p 0 5130p 0 5147p {vdd}) td={phase}
vd2 d2_src 0 pwl(0 0 630p 0 647p {vdd} 1130p {vdd} 1147p 0 1630p 0 1647p {vdd} 3630p {vdd} 3647p 0 5130p 0 5147p {vdd}) td={phase}
vd3 d3_src 0 pwl(0 0 630p 0 647p {vdd} 1630p {vdd} 1647p 0 2630p 0 2647p {vdd} 3130p {vdd} 3147p 0 4130p 0 4147p {vdd} 4630p {vdd} 4647p 0 5130p 0 5147p {vdd} 5630p {vdd} 5647p 0) td={phase}
vd4 d4_src 0 pwl(0 0 1130p 0 1147p {vdd} 1630p {vdd} 1647p 0 2630p 0 2647p {vdd} 4130p {vdd} 4147p 0 5130p 0 5147p {vdd} 5630p {vdd} 5647p 0) td={phase}
vd5 d5_src 0 pwl(0 0 1630p 0 1647p {vdd} 2130p {vdd} 2147p 0 3630p 0 3647p {vdd} 4630p {vdd} 4647p 0 5630p 0 5647p {vdd}) td={phase}
vd6 d6_src 0 pwl(0 {vdd} 630p {vdd} 647p 0 1130p 0 1147p {vdd} 1630p {vdd} 1647p 0 5130p 0 5147p {vdd}) td={phase}
vd7 d7_src 0 pwl(0 0 630p 0 647p {vdd} 3130p {vdd} 3147p 0 4130p 0 4147p {vdd}) td={phase}
xd0_buf 0 vdd_bench d0_src tx_d0 INVx2_ASAP7_75t_R
xd1_buf 0 vdd_bench d1_src tx_d1 INVx2_ASAP7_75t_R
xd2_buf 0 vdd_bench d2_src tx_d2 INVx2_ASAP7_75t_R
xd3_buf 0 vdd_bench d3_src tx_d3 INVx2_ASAP7_75t_R
xd4_buf 0 vdd_bench d4_src tx_d4 INVx2_ASAP7_75t_R
xd5_buf 0 vdd_bench d5_src tx_d5 INVx2_ASAP7_75t_R
xd6_buf 0 vdd_bench d6_src tx_d6 INVx2_ASAP7_75t_R
xd7_buf 0 vdd_bench d7_src tx_d7 INVx2_ASAP7_75t_R
cw_tx_d0 tx_d0 0 {1f*cap_scale} $ wire from the logic
cw_tx_d1 tx_d1 0 {1f*cap_scale} $ wire from the logic
cw_tx_d2 tx_d2 0 {1f*cap_scale} $ wire from the logic
cw_tx_d3 tx_d3 0 {1f*cap_scale} $ wire from the logic
cw_tx_d4 tx_d4 0 {1f*cap_scale} $ wire from the logic
cw_tx_d5 tx_d5 0 {1f*cap_scale} $ wire from the logic
cw_tx_d6 tx_d6 0 {1f*cap_scale} $ wire from the logic
cw_tx_d7 tx_d7 0 {1f*cap_scale} $ wire from the logic

* SERIALISER
xser0 tx_d0 tx_d4 clk ser0 vdd 0 ser_2to1
xser1 tx_d1 tx_d5 clk ser1 vdd 0 ser_2to1
xser2 tx_d2 tx_d6 clk ser2 vdd 0 ser_2to1
xser3 tx_d3 tx_d7 clk ser3 vdd 0 ser_2to1
cw_ser0 ser0 0 {1f*cap_scale} $ wire between blocks
cw_ser1 ser1 0 {1f*cap_scale} $ wire between blocks
cw_ser2 ser2 0 {1f*cap_scale} $ wire between blocks
cw_ser3 ser3 0 {1f*cap_scale} $ wire between blocks
vsense_ser0 ser0 ser0_pin 0
xser4 ser3 ser2 ser1 ser0_pin ck3 ck2 ck1 ck0 q vdd 0 ser_4to1
cw_q q 0 {5f*cap_scale} $ pre-driver inputs of driver and replica, and wire

.control
set num_threads=1
compose expected values 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0
+ 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0
+ 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1
+ 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0
let phase_index = 0
let errors = 0
let phases_passing = 0

while phase_index < 2
  let phase_now = 125e-12*phase_index
  alterparam phase = $&phase_now
  reset
  save v(vdd) v(q) v(clk) v(ck0) v(ck1) v(ck2) v(ck3) v(ser0_pin) v(ser1) v(ser2) v(ser3)
  save v(xser4.early2) v(xser4.early3) v(xser4.ck3_local) v(xser4.ck1_local)
  save i(vip) i(vsense_ck0) i(vsense_ck1) i(vsense_ck2) i(vsense_ck3) i(vsense_ser0)
  tran 1p 6100p
  linearize
  let step = time[1] - time[0]
  let last = length(time) - 2
  let supply = v(vdd)[0]
  let half = 0.5*supply

  * FRAME REFERENCE
  * The first rising edge of ck0 after 1.3 ns starts the compared frames.
  let index = floor(1.3e-9/step) - 1
  let searching = 1
  while searching
    let index = index + 1
    let searching = ((v(ck0)[index] gt half) | (v(ck0)[index+1] le half)) & (index lt last)
  end
  let frame_start = time[index] + step*(half - v(ck0)[index])/(v(ck0)[index+1] - v(ck0)[index])
  let searching = 1
  while searching
    let index = index + 1
    let searching = ((v(q)[index] gt half) eq (v(q)[index+1] gt half)) & (index lt last)
  end
  let q_cross = time[index] + step*(half - v(q)[index])/(v(q)[index+1] - v(q)[index])
  let select_delay = q_cross - frame_start - 62.5e-12*floor((q_cross - frame_start)/62.5e-12)

  * SAMPLES AT MID UI
  let sampled = vector(72)*0
  let bit = 0
  while bit < 72
    let index = floor((frame_start + select_delay + 31.25e-12 + 62.5e-12*bit)/step + 0.5)
    let sampled[bit] = v(q)[index] gt half
    let bit = bit + 1
  end

  * ERRORS AT THE BEST FRAME ALIGNMENT
  * Only whole 4 UI frames are tried, so a wrong bit order inside a word still counts.
  let best = 72
  let best_lag = 0
  let lag = 0
  while lag le 24
    let lag_end = lag + 71
    let mismatch = mean(abs(sampled - expected[lag,lag_end]))*72
    if mismatch lt best
      let best = mismatch
      let best_lag = lag
    end
    let lag = lag + 4
  end
  echo errors_phase_$&phase_index = $&best
  set errors_now = "$&best"

  if phase_index eq 0

    * LATENCY
    * Word m is applied at the m-th rising edge of clk and its bit 0 starts sample 8m - lag.
    let index = -1
    let searching = 1
    while searching
      let index = index + 1
      let searching = ((v(clk)[index] gt half) | (v(clk)[index+1] le half)) & (index lt last)
    end
    let clk_first = time[index] + step*(half - v(clk)[index])/(v(clk)[index+1] - v(clk)[index])
    let word = ceil(best_lag/8)
    let latency = frame_start + select_delay + 62.5e-12*(8*word - best_lag) - clk_first - 500e-12*word
    let latency_ps = 1e12*latency
    let latency_ui = latency/62.5e-12
    let select_delay_ps = 1e12*select_delay
    echo latency_ps = $&latency_ps
    echo latency_ui = $&latency_ui
    echo select_delay_ps = $&select_delay_ps

    * SETUP AND HOLD OF EVERY RETIMING FLOP
    * Data crossings are taken on the 1 ps grid against the 50% rising edge of the local flop
    * clock, inside the compared span.
    let end_index = length(time) - 1
    let grid = time[1,end_index]
    let span = (time gt 1.3e-9) * (time lt 5.9e-9)
    let inside = span[1,end_index]
    let index = floor(1.3e-9/step) - 1
    let searching = 1
    while searching
      let index = index + 1
      let searching = ((v(xser4.ck3_local)[index] gt half) | (v(xser4.ck3_local)[index+1] le half)) & (index lt last)
    end
    let since = grid - time[index] - 250e-12*floor((grid - time[index])/250e-12)
    let setup_ck3 = 1
    let hold_ck3 = 1
    foreach net ser0_pin ser1 ser2 ser3
      let above = v($net) gt half
      let change = abs(above[1,end_index] - above[0,last])*inside
      let setup_ck3 = min(setup_ck3, vecmin(250e-12 - since + 1 - change))
      let hold_ck3 = min(hold_ck3, vecmin(since + 1 - change))
    end
    let index = floor(1.3e-9/step) - 1
    let searching = 1
    while searching
      let index = index + 1
      let searching = ((v(xser4.ck1_local)[index] gt half) | (v(xser4.ck1_local)[index+1] le half)) & (index lt last)
    end
    let since = grid - time[index] - 250e-12*floor((grid - time[index])/250e-12)
    let setup_ck1 = 1
    let hold_ck1 = 1
    foreach net xser4.early2 xser4.early3
      let above = v($net) gt half
      let change = abs(above[1,end_index] - above[0,last])*inside
      let setup_ck1 = min(setup_ck1, vecmin(250e-12 - since + 1 - change))
      let hold_ck1 = min(hold_ck1, vecmin(since + 1 - change))
    end
    let setup_ck3_ps = 1e12*setup_ck3
    let hold_ck3_ps = 1e12*hold_ck3
    let setup_ck1_ps = 1e12*setup_ck1
    let hold_ck1_ps = 1e12*hold_ck1
    let setup_min_ps = min(setup_ck3_ps, setup_ck1_ps)
    let hold_min_ps = min(hold_ck3_ps, hold_ck1_ps)
    echo setup_ck3_ps = $&setup_ck3_ps
    echo hold_ck3_ps = $&hold_ck3_ps
    echo setup_ck1_ps = $&setup_ck1_ps
    echo hold_ck1_ps = $&hold_ck1_ps
    echo setup_min_ps = $&setup_min_ps
    echo hold_min_ps = $&hold_min_ps

    * UI WIDTHS
    * Each interval between q crossings, less the nearest whole number of UIs.
    let index = floor(frame_start/step)
    let stop_index = floor((frame_start + 62.5e-12*72)/step)
    let previous = 0
    let ui_error_min = 1
    let ui_error_max = -1
    let ui_widths = 0
    while index < stop_index
      let toggled = (v(q)[index] gt half) ne (v(q)[index+1] gt half)
      if toggled
        let crossing = time[index] + step*(half - v(q)[index])/(v(q)[index+1] - v(q)[index])
        if previous gt 0
          let interval = crossing - previous
          let width_error = interval - 62.5e-12*floor(interval/62.5e-12 + 0.5)
          let ui_error_min = min(ui_error_min, width_error)
          let ui_error_max = max(ui_error_max, width_error)
          let ui_widths = ui_widths + 1
        end
        let previous = crossing
      end
      let index = index + 1
    end
    let ui_error_min_ps = 1e12*ui_error_min
    let ui_error_max_ps = 1e12*ui_error_max
    echo ui_error_min_ps = $&ui_error_min_ps
    echo ui_error_max_ps = $&ui_error_max_ps
    echo ui_widths = $&ui_widths

    * POWER
    * Average over 4 ns, a whole number of 2 GHz cycles, from the IP supply alone.
    let first = floor(frame_start/step)
    let final = floor((frame_start + 4e-9)/step)
    let power_mw = -1e3*supply*mean(i(vip)[first,final])
    echo power_mw = $&power_mw

    * INPUT CAPACITANCE
    * Charge through each pin over one rising and one falling edge, divided by twice the swing.
    foreach pin 0 1 2 3
      let index = floor((2.55e-9 + 62.5e-12*$pin)/step) - 1
      let searching = 1
      while searching
        let index = index + 1
        let searching = ((v(ck$pin)[index] gt half) | (v(ck$pin)[index+1] le half)) & (index lt last)
      end
      let first = index - floor(40e-12/step)
      let final = index + floor(60e-12/step)
      let charge_rise = mean(i(vsense_ck$pin)[first,final])*(final - first + 1)*step
      let first = first + floor(125e-12/step)
      let final = final + floor(125e-12/step)
      let charge_fall = mean(i(vsense_ck$pin)[first,final])*(final - first + 1)*step
      let cin_ff = 1e15*(charge_rise - charge_fall)/(2*supply)
      echo cin_ff_ck$pin = $&cin_ff
    end
    let index = floor(2e-9/step) - 1
    let searching = 1
    while searching
      let index = index + 1
      let searching = ((v(ser0_pin)[index] gt half) | (v(ser0_pin)[index+1] le half)) & (index lt last)
    end
    let first = index - floor(40e-12/step)
    let final = index + floor(60e-12/step)
    let charge_rise = mean(i(vsense_ser0)[first,final])*(final - first + 1)*step
    let index = final - 1
    let searching = 1
    while searching
      let index = index + 1
      let searching = ((v(ser0_pin)[index] le half) | (v(ser0_pin)[index+1] gt half)) & (index lt last)
    end
    let first = index - floor(40e-12/step)
    let final = index + floor(60e-12/step)
    let charge_fall = mean(i(vsense_ser0)[first,final])*(final - first + 1)*step
    let cin_d_ff = 1e15*(charge_rise - charge_fall)/(2*supply)
    echo cin_d_ff = $&cin_d_ff
  end

  destroy all
  setplot const
  let errors = errors + $errors_now
  if $errors_now eq 0
    let phases_passing = phases_passing + 1
  end
  let phase_index = phase_index + 1
end
echo errors = $&errors
echo phases_passing = $&phases_passing
echo bits_per_phase = 72

* CPU TIME
* ngspice keeps no vector of its own CPU time, so it is read from ps.
set cpu = `ps h -o times -p $$`
let cpu_s = $cpu
echo "cpu_s = $&cpu_s"
.endc
.end
