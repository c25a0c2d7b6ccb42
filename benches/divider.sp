divider chain behind its cml buffer, every modulus 16 to 31 and a changing sequence, across the loop's band
.include $ROOT/spice/divider.spice
.param fclk=2.8e9 tank=1.0
.option method=trap klu
* a tera-ohm shunt on every node lets source stepping pass the converter's self-biased nodes,
* which float while the supply is stepped up, as at ss_cold
.option gshunt=1e-12

vsupply vdd 0 {vdd}
vdivider vdivider 0 {vdd}

* tank swing, 1.0 V differential peak around the supply as the coil's centre tap holds it,
* below the 1.06 to 1.36 V that bench vco finds at the corners
vtankp sourcep 0 sin({vdd} {tank/2} {fclk})
vtankn sourcen 0 sin({vdd} {-tank/2} {fclk})
rtankp sourcep outp 50
rtankn sourcen outn 50

* bias cell outputs 11 and 12 as in the loop, the others shorted
xbias vdd 0 0 0 ibias12 ibias11 0 0 0 0 0 0 0 0 0 0 0 vdd 0 bias
xbuffer_divider outp outn clock_p clock_n ibias11 vdd 0 cml_buf
xdut clock_p clock_n mod3 mod2 mod1 mod0 div ibias12 vdivider 0 divider

* pfd flip flop as the load
xload div pfd_data 0 0 vdd vdd pfd_q sky130_fd_sc_hd__dfxtp_1
vpfd_data pfd_data 0 0

* the logic's modulus register, clocked by div, gives 16 until run, then 17 to 31 and 16 once each,
* then 27 29 26 30 28 and again to the end. The flip-flops are event driven and the next state is
* computed from their outputs, so only the kit buffers that drive the bits are transistors.
vrun run 0 pwl(0 0 12n 0 12.1n {vdd})
aclock [div] [clock_d] sense
.model sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model register d_dff(clk_delay=300p set_delay=100p reset_delay=100p ic=0 rise_delay=10p fall_delay=10p)
.model drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
aregister3 next3_d clock_d null null bit3_d null register
aregister2 next2_d clock_d null null bit2_d null register
aregister1 next1_d clock_d null null bit1_d null register
aregister0 next0_d clock_d null null bit0_d null register
aregister_mode mode_next_d clock_d null null mode_d null register
aout [bit3_d bit2_d bit1_d bit0_d mode_d] [bit3 bit2 bit1 bit0 mode] drive
ain [next3 next2 next1 next0 mode_next] [next3_d next2_d next1_d next0_d mode_next_d] sense
bstate state 0 v=(v(bit3) > vdd/2 ? 8 : 0) + (v(bit2) > vdd/2 ? 4 : 0) + (v(bit1) > vdd/2 ? 2 : 0) + (v(bit0) > vdd/2 ? 1 : 0)
bsequence sequence 0 v=abs(v(state) - 11) < 0.5 ? 13 : (abs(v(state) - 13) < 0.5 ? 10 : (abs(v(state) - 10) < 0.5 ? 14 : (abs(v(state) - 14) < 0.5 ? 12 : 11)))
bnext next 0 v=v(run) < vdd/2 ? 0 : (v(mode) > vdd/2 ? v(sequence) : (v(state) > 14.5 ? 0 : v(state) + 1))
bnext3 next3 0 v=vdd*(floor(v(next)/8 + 0.01) - 2*floor(v(next)/16 + 0.01))
bnext2 next2 0 v=vdd*(floor(v(next)/4 + 0.01) - 2*floor(v(next)/8 + 0.01))
bnext1 next1 0 v=vdd*(floor(v(next)/2 + 0.01) - 2*floor(v(next)/4 + 0.01))
bnext0 next0 0 v=vdd*(floor(v(next) + 0.01) - 2*floor(v(next)/2 + 0.01))
bmode mode_next 0 v=v(run) < vdd/2 ? 0 : (v(mode) > vdd/2 ? vdd : (v(state) > 14.5 ? vdd : 0))
xbuffer3 bit3 0 0 vdd vdd mod3 sky130_fd_sc_hd__buf_2
xbuffer2 bit2 0 0 vdd vdd mod2 sky130_fd_sc_hd__buf_2
xbuffer1 bit1 0 0 vdd vdd mod1 sky130_fd_sc_hd__buf_2
xbuffer0 bit0 0 0 vdd vdd mod0 sky130_fd_sc_hd__buf_2

.control
set num_threads=1
* a failed operating point must stop the run, not fall back to a transient one
optran 1 1 1 0 1n 0
let count_total = 0
let sequence_total = 0
let setup_worst = 1e6
let delay = 0
let current = 0
foreach frequency 2.73e9 2.80e9 2.87e9
  alterparam fclk=$frequency
  reset
  let tstep = 1/(40*$frequency)
  let stop_time = 12n + 620/$frequency
  tran $&tstep $&stop_time 0 $&tstep
  let name = floor($frequency/1e6 + 0.5)
  set label = "$&name"

  * div edges
  let threshold = 0.5*v(vdd)[0]
  let high = v(div) gt threshold
  let points = length(high)
  let last = points - 1
  let before = last - 1
  let step = high[1,$&last] - high[0,$&before]
  * the count is rounded, as mean times length can fall just short of it
  let edges = floor(mean(step gt 0.5)*length(step) + 0.5)
  let times = vector(edges)
  let k = 0
  while k < edges
    let rank = k + 1
    meas tran edge when v(div)=$&threshold rise=$&rank > /dev/null
    let times[k] = edge
    let k = k + 1
  end

  * every interval against the bits presented 2 ns after the edge before it
  let count_error = 0
  let sequence_error = 0
  let found = vector(16)*0
  let sequence_found = 0
  let previous = 0
  let held = 0
  let held_mode = 0
  let intervals = edges - 1
  let k = 0
  while k < intervals
    let start = times[k]
    let stop = times[k + 1]
    if start ge 6n
      if held gt 0
        let cycles = (stop - start)*$frequency
        let counted = floor(cycles + 0.5)
        let miss = abs(counted - held) + (abs(cycles - counted) gt 0.25)
        if (held_mode eq 0) | (held lt 26)
          let count_error = count_error + miss
          let found[held - 16] = found[held - 16] + 1
        else
          let sequence_error = sequence_error + miss
          let following = 29*(previous eq 27) + 26*(previous eq 29) + 30*(previous eq 26) + 28*(previous eq 30) + 27*(previous eq 28)
          if (sequence_found gt 0) & (following ne held)
            let sequence_error = sequence_error + 1
          end
          let previous = held
          let sequence_found = sequence_found + 1
        end
      end
      let sample = start + 2n
      meas tran level0 find v(mod0) at=$&sample > /dev/null
      meas tran level1 find v(mod1) at=$&sample > /dev/null
      meas tran level2 find v(mod2) at=$&sample > /dev/null
      meas tran level3 find v(mod3) at=$&sample > /dev/null
      meas tran level_mode find v(mode) at=$&sample > /dev/null
      let held = 16 + 8*(level3 gt threshold) + 4*(level2 gt threshold) + 2*(level1 gt threshold) + (level0 gt threshold)
      let held_mode = level_mode gt threshold
    end
    let k = k + 1
  end
  let count_error = count_error + mean(found lt 1)*16
  if sequence_found lt 6
    let sequence_error = sequence_error + 6 - sequence_found
  end

  * swallow setup at cell 0, from the swallow pair reaching 80% of its swing to the clock edge
  * that decides, which is the second rising clock after the edge of cell 0's output that launched it
  let swallow = v(xdut.x0.swallow) - v(xdut.x0.swallow_n)
  let settled = time gt 6n
  let level = 0.6*vecmax(swallow*settled)
  let above = swallow gt level
  let rises = above[1,$&last] - above[0,$&before]
  let enables = floor(mean(rises gt 0.5)*length(rises) + 0.5)
  let setup = 1e6
  let k = 0
  while k < enables
    let rank = k + 1
    meas tran enable when swallow=$&level rise=$&rank > /dev/null
    if enable gt 6n
      let early = enable - 0.6n
      meas tran launch when v(xdut.out0p)=v(xdut.out0n) rise=last from=$&early to=$&enable > /dev/null
      meas tran decide when v(xdut.x0.ckp)=v(xdut.x0.ckn) rise=2 from=$&launch > /dev/null
      let margin = (decide - enable)*1e12
      let setup = (setup + margin - abs(setup - margin))/2
    end
    let k = k + 1
  end
  if enables lt 8
    let setup = -1000
  end

  echo "div_count_error_$label = $&count_error"
  echo "div_sequence_error_$label = $&sequence_error"
  echo "div_swallow_setup_{$label}_ps = $&setup"
  let count_total = count_total + count_error
  let sequence_total = sequence_total + sequence_error
  let setup_worst = (setup_worst + setup - abs(setup_worst - setup))/2

  if $frequency = 2.80e9
    * delay, traced back one edge a stage from the last div edge of the run
    let target = times[edges - 1]
    let early = target - 3n
    meas tran edge3 when v(xdut.clk3)=$&threshold rise=last from=$&early to=$&target > /dev/null
    meas tran edge2 when v(xdut.clk2)=$&threshold rise=last from=$&early to=$&edge3 > /dev/null
    meas tran edge1 when v(xdut.out1p)=v(xdut.out1n) rise=last from=$&early to=$&edge2 > /dev/null
    meas tran edge0 when v(xdut.out0p)=v(xdut.out0n) rise=last from=$&early to=$&edge1 > /dev/null
    meas tran edgeclock when v(clock_p)=v(clock_n) rise=last from=$&early to=$&edge0 > /dev/null
    let delay = (target - edgeclock)*1e12
    meas tran supply avg i(vdivider) from=6n to=$&stop_time > /dev/null
    let current = -supply*1e3
  end
end
echo "div_count_error = $&count_total"
echo "div_sequence_error = $&sequence_total"
echo "div_swallow_setup_ps = $&setup_worst"
echo "div_delay_ps = $&delay"
echo "div_current_ma = $&current"
.endc
.end
