divider chain behind its cml buffer, every modulus 16 to 31 and a changing sequence, across the loop's band
.include $ROOT/spice/divider.spice
.param fclk=2.8e9 tank=1.0
.option method=trap klu

vsupply vdd 0 {vdd}
* the divider's supply rises over the first nanosecond, as gmin stepping finds no operating point of its
* powered latches and flip-flops at most corners. Unpowered, it converges at once and starts the same way
* every run. Its bias, clock coupling and level shift settle through 16 to 500 kOhm, so they start near their
* levels: the coupling capacitors take their charge from these initial conditions in the operating point
vdivider vdivider 0 pwl(0 0 1n {vdd})
.ic v(xdut.x0.reference)={0.64*vdd} v(xdut.x0.mirror)={0.44*vdd} v(xdut.x0.ckp)={0.64*vdd} v(xdut.x0.ckn)={0.64*vdd}
.ic v(xdut.x1.reference)={0.64*vdd} v(xdut.x1.mirror)={0.44*vdd} v(xdut.x1.ckp)={0.64*vdd} v(xdut.x1.ckn)={0.64*vdd}
.ic v(xdut.out0p)={vdd-0.25} v(xdut.out0n)={vdd-0.25} v(xdut.out1p)={vdd-0.25} v(xdut.out1n)={vdd-0.25}
.ic v(xdut.x1c.gp)={vdd/2} v(xdut.x1c.gn)={vdd/2}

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
.model register d_dff(clk_delay=1p set_delay=100p reset_delay=100p ic=0 rise_delay=1p fall_delay=1p)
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

* the bits reach the divider as in the loop, through a bridge of 50 ps edges and kit buffers, from the
* logic's clock to output delay. That delay steps from cycle to cycle through eight values from 1 ps, as
* the cosimulated logic gives it, to 3 ns, as a routed logic with its clock tree may give it, each a copy
* of the register that a ring of flip-flops selects, and the ring's start moves with the frequency
.param shift=0
.model late0 d_dff(clk_delay={1p + 3n/7*(0 + shift - 8*floor((0 + shift)/8))} ic=0 rise_delay=1p fall_delay=1p)
.model late1 d_dff(clk_delay={1p + 3n/7*(1 + shift - 8*floor((1 + shift)/8))} ic=0 rise_delay=1p fall_delay=1p)
.model late2 d_dff(clk_delay={1p + 3n/7*(2 + shift - 8*floor((2 + shift)/8))} ic=0 rise_delay=1p fall_delay=1p)
.model late3 d_dff(clk_delay={1p + 3n/7*(3 + shift - 8*floor((3 + shift)/8))} ic=0 rise_delay=1p fall_delay=1p)
.model late4 d_dff(clk_delay={1p + 3n/7*(4 + shift - 8*floor((4 + shift)/8))} ic=0 rise_delay=1p fall_delay=1p)
.model late5 d_dff(clk_delay={1p + 3n/7*(5 + shift - 8*floor((5 + shift)/8))} ic=0 rise_delay=1p fall_delay=1p)
.model late6 d_dff(clk_delay={1p + 3n/7*(6 + shift - 8*floor((6 + shift)/8))} ic=0 rise_delay=1p fall_delay=1p)
.model late7 d_dff(clk_delay={1p + 3n/7*(7 + shift - 8*floor((7 + shift)/8))} ic=0 rise_delay=1p fall_delay=1p)
.model ring_first d_dff(clk_delay=1p ic=1 rise_delay=1p fall_delay=2p)
.model ring d_dff(clk_delay=1p ic=0 rise_delay=1p fall_delay=2p)
.model pick d_and(rise_delay=1p fall_delay=1p)
.model merge d_or(rise_delay=1p fall_delay=1p)
.model present dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
* the select flip-flops fall after they rise, so the bits do not glitch as the ring moves
aselect0 select7 clock_d null null select0 null ring_first
aselect1 select0 clock_d null null select1 null ring
aselect2 select1 clock_d null null select2 null ring
aselect3 select2 clock_d null null select3 null ring
aselect4 select3 clock_d null null select4 null ring
aselect5 select4 clock_d null null select5 null ring
aselect6 select5 clock_d null null select6 null ring
aselect7 select6 clock_d null null select7 null ring
alate0_3 next3_d clock_d null null late0_3 null late0
alate1_3 next3_d clock_d null null late1_3 null late1
alate2_3 next3_d clock_d null null late2_3 null late2
alate3_3 next3_d clock_d null null late3_3 null late3
alate4_3 next3_d clock_d null null late4_3 null late4
alate5_3 next3_d clock_d null null late5_3 null late5
alate6_3 next3_d clock_d null null late6_3 null late6
alate7_3 next3_d clock_d null null late7_3 null late7
apick0_3 [select0 late0_3] picked0_3 pick
apick1_3 [select1 late1_3] picked1_3 pick
apick2_3 [select2 late2_3] picked2_3 pick
apick3_3 [select3 late3_3] picked3_3 pick
apick4_3 [select4 late4_3] picked4_3 pick
apick5_3 [select5 late5_3] picked5_3 pick
apick6_3 [select6 late6_3] picked6_3 pick
apick7_3 [select7 late7_3] picked7_3 pick
amerge3 [picked0_3 picked1_3 picked2_3 picked3_3 picked4_3 picked5_3 picked6_3 picked7_3] shown3_d merge
alate0_2 next2_d clock_d null null late0_2 null late0
alate1_2 next2_d clock_d null null late1_2 null late1
alate2_2 next2_d clock_d null null late2_2 null late2
alate3_2 next2_d clock_d null null late3_2 null late3
alate4_2 next2_d clock_d null null late4_2 null late4
alate5_2 next2_d clock_d null null late5_2 null late5
alate6_2 next2_d clock_d null null late6_2 null late6
alate7_2 next2_d clock_d null null late7_2 null late7
apick0_2 [select0 late0_2] picked0_2 pick
apick1_2 [select1 late1_2] picked1_2 pick
apick2_2 [select2 late2_2] picked2_2 pick
apick3_2 [select3 late3_2] picked3_2 pick
apick4_2 [select4 late4_2] picked4_2 pick
apick5_2 [select5 late5_2] picked5_2 pick
apick6_2 [select6 late6_2] picked6_2 pick
apick7_2 [select7 late7_2] picked7_2 pick
amerge2 [picked0_2 picked1_2 picked2_2 picked3_2 picked4_2 picked5_2 picked6_2 picked7_2] shown2_d merge
alate0_1 next1_d clock_d null null late0_1 null late0
alate1_1 next1_d clock_d null null late1_1 null late1
alate2_1 next1_d clock_d null null late2_1 null late2
alate3_1 next1_d clock_d null null late3_1 null late3
alate4_1 next1_d clock_d null null late4_1 null late4
alate5_1 next1_d clock_d null null late5_1 null late5
alate6_1 next1_d clock_d null null late6_1 null late6
alate7_1 next1_d clock_d null null late7_1 null late7
apick0_1 [select0 late0_1] picked0_1 pick
apick1_1 [select1 late1_1] picked1_1 pick
apick2_1 [select2 late2_1] picked2_1 pick
apick3_1 [select3 late3_1] picked3_1 pick
apick4_1 [select4 late4_1] picked4_1 pick
apick5_1 [select5 late5_1] picked5_1 pick
apick6_1 [select6 late6_1] picked6_1 pick
apick7_1 [select7 late7_1] picked7_1 pick
amerge1 [picked0_1 picked1_1 picked2_1 picked3_1 picked4_1 picked5_1 picked6_1 picked7_1] shown1_d merge
alate0_0 next0_d clock_d null null late0_0 null late0
alate1_0 next0_d clock_d null null late1_0 null late1
alate2_0 next0_d clock_d null null late2_0 null late2
alate3_0 next0_d clock_d null null late3_0 null late3
alate4_0 next0_d clock_d null null late4_0 null late4
alate5_0 next0_d clock_d null null late5_0 null late5
alate6_0 next0_d clock_d null null late6_0 null late6
alate7_0 next0_d clock_d null null late7_0 null late7
apick0_0 [select0 late0_0] picked0_0 pick
apick1_0 [select1 late1_0] picked1_0 pick
apick2_0 [select2 late2_0] picked2_0 pick
apick3_0 [select3 late3_0] picked3_0 pick
apick4_0 [select4 late4_0] picked4_0 pick
apick5_0 [select5 late5_0] picked5_0 pick
apick6_0 [select6 late6_0] picked6_0 pick
apick7_0 [select7 late7_0] picked7_0 pick
amerge0 [picked0_0 picked1_0 picked2_0 picked3_0 picked4_0 picked5_0 picked6_0 picked7_0] shown0_d merge
apresent [shown3_d shown2_d shown1_d shown0_d] [shown3 shown2 shown1 shown0] present
xbuffer3 shown3 0 0 vdd vdd mod3 sky130_fd_sc_hd__buf_2
xbuffer2 shown2 0 0 vdd vdd mod2 sky130_fd_sc_hd__buf_2
xbuffer1 shown1 0 0 vdd vdd mod1 sky130_fd_sc_hd__buf_2
xbuffer0 shown0 0 0 vdd vdd mod0 sky130_fd_sc_hd__buf_2

.control
set num_threads=1
let count_total = 0
let sequence_total = 0
let setup_worst = 1e6
let delay = 0
let current = 0
foreach frequency 2.73e9 2.80e9 2.87e9
  alterparam fclk=$frequency
  * the delays' ring starts three places on at each frequency
  let start_place = 3*floor(($frequency - 2.73e9)/7e7 + 0.5)
  alterparam shift=$&start_place
  reset
  * a failed operating point must stop the run, not fall back to source stepping or a transient one,
  * and reset restores both, so they are turned off after it
  optran 1 1 0 0 1n 0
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

  * every interval against the bits presented after the edge before it, read 0.3 ns before the edge that starts it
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
      let sample = stop - 0.3n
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
