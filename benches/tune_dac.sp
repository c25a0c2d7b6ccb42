tune_dac static levels, step response and ripple

.option method=trap

vdd vdd 0 {vdd}
vdrive drive 0 {vdd}

* code drivers
* before 170 ns the code steps 255 to 767 at 5 ns and 767 to 511 at 160 ns, then toggles 511 and 512 every 10 ns
vcode9 source9 0 dc 0 pwl(0 0 5n 0 5.1n {vdd} 160n {vdd} 160.1n 0 170n 0 170.1n {vdd} 180n {vdd} 180.1n 0 190n 0) r=170n
vcode8 source8 0 dc 0 pulse(0 {vdd} 160n 100p 100p 9.9n 20n)
vcode7 source7 0 dc 0 pulse({vdd} 0 170n 100p 100p 9.9n 20n)
vcode6 source6 0 dc 0 pulse({vdd} 0 170n 100p 100p 9.9n 20n)
vcode5 source5 0 dc 0 pulse({vdd} 0 170n 100p 100p 9.9n 20n)
vcode4 source4 0 dc 0 pulse({vdd} 0 170n 100p 100p 9.9n 20n)
vcode3 source3 0 dc 0 pulse({vdd} 0 170n 100p 100p 9.9n 20n)
vcode2 source2 0 dc 0 pulse({vdd} 0 170n 100p 100p 9.9n 20n)
vcode1 source1 0 dc 0 pulse({vdd} 0 170n 100p 100p 9.9n 20n)
vcode0 source0 0 dc 0 pulse({vdd} 0 170n 100p 100p 9.9n 20n)
xdrive9 source9 0 0 drive drive code9 sky130_fd_sc_hd__buf_2
xdrive8 source8 0 0 drive drive code8 sky130_fd_sc_hd__buf_2
xdrive7 source7 0 0 drive drive code7 sky130_fd_sc_hd__buf_2
xdrive6 source6 0 0 drive drive code6 sky130_fd_sc_hd__buf_2
xdrive5 source5 0 0 drive drive code5 sky130_fd_sc_hd__buf_2
xdrive4 source4 0 0 drive drive code4 sky130_fd_sc_hd__buf_2
xdrive3 source3 0 0 drive drive code3 sky130_fd_sc_hd__buf_2
xdrive2 source2 0 0 drive drive code2 sky130_fd_sc_hd__buf_2
xdrive1 source1 0 0 drive drive code1 sky130_fd_sc_hd__buf_2
xdrive0 source0 0 0 drive drive code0 sky130_fd_sc_hd__buf_2

xdut code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 out vdd 0 tune_dac

* oscillator vtune input
cload out 0 1p

.control
set num_threads=1

* static levels
op
let level = v(vdd)
set supply = "$&level"
foreach code 0 1 255 256 511 512 513 767 768 1023
  foreach k 0 1 2 3 4 5 6 7 8 9
    let level = (floor($code/2^$k) - 2*floor($code/2^($k+1)))*$supply
    alter vcode$k dc = $&level
  end
  op
  let level = v(out)
  set out$code = "$&level"
  echo "out_v_$code = $&level"
end

* lsb and major carries
let lsb = ($out1023 - $out0)/1023
let carry = vector(3)
let carry[0] = ($out256 - $out255)/lsb - 1
let carry[1] = ($out512 - $out511)/lsb - 1
let carry[2] = ($out768 - $out767)/lsb - 1
let worst = carry[0]
if abs(carry[1]) > abs(worst)
  let worst = carry[1]
end
if abs(carry[2]) > abs(worst)
  let worst = carry[2]
end
let lsbmv = lsb*1000
echo "tune_lsb_mv = $&lsbmv"
echo "tune_dnl_lsb = $&worst"

* msb step at 5 ns, toggling from 170 ns
* two-pole fit from the first two moments of the settling error
tran 50p 460n
linearize v(out) v(xdut.switch9) i(vdd)
let dt = 50p
let v0 = v(out)[80]
let vfinal = v(out)[3160]
let rest = (vfinal - v(out)[100,3160])/(vfinal - v0)
let low = v(xdut.switch9)[100,3160] lt $supply/2
let edge = 5n + mean(low)*length(low)*dt
let after = (time[100,3160] - edge) gt 0
let moment0 = mean(rest*after)*length(rest)*dt
let moment1 = mean(rest*after*(time[100,3160] - edge))*length(rest)*dt
let product = moment0^2 - moment1
let root = sqrt(moment0^2 - 4*product)
let tauns = (moment0 + root)/2*1e9
let tau2ns = (moment0 - root)/2*1e9
echo "tune_tau_ns = $&tauns"
echo "tune_tau2_ns = $&tau2ns"

* ripple and supply over the last four toggles
let window = v(out)[7600,9200]
let ripple = (vecmax(window) - vecmin(window))*1000
let current = -mean(i(vdd)[7600,9200])*1e6
echo "tune_ripple_mv = $&ripple"
echo "tune_current_ua = $&current"
.endc
.end
