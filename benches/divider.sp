divider chain from the oscillator clock to div, static moduli and a modulus sequence
* the oscillator's cml buffer is not drawn yet, so its stand in is a 50 ohm source pair
* of 0.4 V differential peak around a 1.4 V common mode
.include $ROOT/spice/divider.spice
.param fclk=2.9e9 tsequence=112n static=1
.option method=trap

vsupply vdd 0 {vdd}
vdivider vdivider 0 {vdd}
ibias vdivider ibias 20u

* clock
vclockp sourcep 0 sin(1.4 0.2 {fclk})
vclockn sourcen 0 sin(1.4 -0.2 {fclk})
rclockp sourcep clkp 50
rclockn sourcen clkn 50

xdut clkp clkn mod3 mod2 mod1 mod0 div ibias vdivider 0 divider

* pfd flip flop as the load
xload div pfd_data 0 0 vdd vdd pfd_q sky130_fd_sc_hd__dfxtp_1
vpfd_data pfd_data 0 0

* moduli 26 to 30 for 20 ns each from 12 ns, then the sequence from 112 ns; the 3.3 GHz run has the sequence alone
vstatic0 static0 0 pwl(0 0 32n 0 32.1n {vdd*static} 52n {vdd*static} 52.1n 0 72n 0 72.1n {vdd*static} 92n {vdd*static} 92.1n 0)
vstatic1 static1 0 pwl(0 {vdd*static} 52n {vdd*static} 52.1n 0 92n 0 92.1n {vdd*static} 112n {vdd*static} 112.1n 0)
vstatic2 static2 0 pwl(0 0 52n 0 52.1n {vdd*static} 112n {vdd*static} 112.1n 0)
vrun run 0 pwl(0 0 {tsequence} 0 {tsequence+0.1n} {vdd})

* the mod register, clocked by div as the logic's mash is, steps through 27 29 26 30 28 once run is high
xroot div 0 0 vdd vdd register_clock sky130_fd_sc_hd__clkbuf_1
xnext2 mod1 run static2 0 0 vdd vdd next2 sky130_fd_sc_hd__a21o_1
xsequence1 mod2 mod0 mod1 0 0 vdd vdd sequence1 sky130_fd_sc_hd__o21ai_1
xnext1 sequence1 run static1 0 0 vdd vdd next1 sky130_fd_sc_hd__a21o_1
xsequence0 mod1 mod0 0 0 vdd vdd sequence0 sky130_fd_sc_hd__xnor2_1
xnext0 sequence0 run static0 0 0 vdd vdd next0 sky130_fd_sc_hd__a21o_1
xregister2 register_clock next2 0 0 vdd vdd bit2 sky130_fd_sc_hd__dfxtp_1
xregister1 register_clock next1 0 0 vdd vdd bit1 sky130_fd_sc_hd__dfxtp_1
xregister0 register_clock next0 0 0 vdd vdd bit0 sky130_fd_sc_hd__dfxtp_1
xbuffer3 vdd 0 0 vdd vdd mod3 sky130_fd_sc_hd__buf_2
xbuffer2 bit2 0 0 vdd vdd mod2 sky130_fd_sc_hd__buf_2
xbuffer1 bit1 0 0 vdd vdd mod1 sky130_fd_sc_hd__buf_2
xbuffer0 bit0 0 0 vdd vdd mod0 sky130_fd_sc_hd__buf_2

.control
set num_threads=1
foreach frequency 2.9e9 3.3e9
  if $frequency = 2.9e9
    let sequence_start = 112n
    let stop_time = 185n
  else
    let sequence_start = 12n
    let stop_time = 90n
    alterparam tsequence=12n
    alterparam static=0
  end
  alterparam fclk=$frequency
  reset
  let tstep = 1/(50*$frequency)
  tran $&tstep $&stop_time 0 $&tstep

  * div edges
  let threshold = 0.5*v(vdd)[0]
  let high = v(div) gt threshold
  let points = length(high)
  let last = points - 1
  let before = last - 1
  let step = high[1,$&last] - high[0,$&before]
  let edges = mean(step gt 0.5)*length(step)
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
  let count_26 = 0
  let count_27 = 0
  let count_28 = 0
  let count_29 = 0
  let count_30 = 0
  let found = vector(5)*0
  let sequence_found = 0
  let previous = 0
  let held = 0
  let held_at = 0
  let intervals = edges - 1
  let k = 0
  while k < intervals
    let start = times[k]
    let stop = times[k + 1]
    if start ge 12n
      if held gt 0
        let cycles = (stop - start)*$frequency
        let counted = floor(cycles + 0.5)
        let miss = abs(counted - held) + (abs(cycles - counted) gt 0.25)
        if held_at lt sequence_start
          let count_error = count_error + miss
          if (held ge 26) & (held le 30)
            let found[held - 26] = found[held - 26] + 1
          end
          let count_26 = count_26*(held ne 26) + counted*(held eq 26)
          let count_27 = count_27*(held ne 27) + counted*(held eq 27)
          let count_28 = count_28*(held ne 28) + counted*(held eq 28)
          let count_29 = count_29*(held ne 29) + counted*(held eq 29)
          let count_30 = count_30*(held ne 30) + counted*(held eq 30)
        else
          let sequence_error = sequence_error + miss
          let following = 27*(previous eq 28) + 29*(previous eq 27) + 26*(previous eq 29) + 30*(previous eq 26) + 28*(previous eq 30)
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
      let held = 16 + 8*(level3 gt threshold) + 4*(level2 gt threshold) + 2*(level1 gt threshold) + (level0 gt threshold)
      let held_at = start
    end
    let k = k + 1
  end
  let count_error = count_error + mean(found lt 1)*5
  if sequence_found lt 5
    let sequence_error = sequence_error + 1
  end

  if $frequency = 2.9e9
    * delay, traced back one edge a stage from the last div edge before the sequence
    let k = 0
    let target = 0
    while k < edges
      if times[k] le 110n
        let target = times[k]
      end
      let k = k + 1
    end
    let early = target - 3n
    meas tran edge3 when v(xdut.clk3)=$&threshold rise=last from=$&early to=$&target > /dev/null
    meas tran edge2 when v(xdut.clk2)=$&threshold rise=last from=$&early to=$&edge3 > /dev/null
    meas tran edge1 when v(xdut.clk1)=$&threshold rise=last from=$&early to=$&edge2 > /dev/null
    meas tran edge0 when v(xdut.out0p)=v(xdut.out0n) rise=last from=$&early to=$&edge1 > /dev/null
    meas tran edgeclock when v(clkp)=v(clkn) rise=last from=$&early to=$&edge0 > /dev/null
    let delay = (target - edgeclock)*1e12
    meas tran supply avg i(vdivider) from=12n to=$&stop_time > /dev/null
    let current = -supply*1e3
    echo "div_count_26 = $&count_26"
    echo "div_count_27 = $&count_27"
    echo "div_count_28 = $&count_28"
    echo "div_count_29 = $&count_29"
    echo "div_count_30 = $&count_30"
    echo "div_count_error = $&count_error"
    echo "div_sequence_error = $&sequence_error"
    echo "div_delay_ps = $&delay"
    echo "div_current_ma = $&current"
  else
    echo "div_fast_sequence_error = $&sequence_error"
  end
end
.endc
.end
