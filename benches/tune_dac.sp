tune_dac static levels, and its step into the running oscillator core
.include $ROOT/spice/coil.spice
.option method=trap

vdd vdd 0 {vdd}
vdrive drive 0 {vdd}

* code drivers
* the code steps from 384 to 640 across the chirp band at step_at
.param step_at=30n
vcode9 source9 0 dc 0 pwl(0 0 {step_at} 0 {step_at+0.1n} {vdd})
vcode8 source8 0 dc 0 pwl(0 {vdd} {step_at} {vdd} {step_at+0.1n} 0)
vcode7 source7 0 dc 0 pwl(0 {vdd})
vcode6 source6 0 dc 0 pwl(0 0)
vcode5 source5 0 dc 0 pwl(0 0)
vcode4 source4 0 dc 0 pwl(0 0)
vcode3 source3 0 dc 0 pwl(0 0)
vcode2 source2 0 dc 0 pwl(0 0)
vcode1 source1 0 dc 0 pwl(0 0)
vcode0 source0 0 dc 0 pwl(0 0)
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

xdut code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 vtune vdd 0 tune_dac

* the running oscillator core is the load, with its coil, both buffers and their loads as in bench vco_tune
vcore vddcore 0 {vdd}
vbuffer vddbuffer 0 {vdd}

* bias fixture, 20 uA each unless the configuration's include defines bias_oscillator first
.subckt bias_oscillator vco buffer_out buffer_divider vdd
ibv vdd vco 20u
ibo vdd buffer_out 20u
ibd vdd buffer_divider 20u
.ends bias_oscillator
xbias ibv ibo ibd vddbuffer bias_oscillator

xcoil tankp tankn vddcore coil
xvco outp outn tankp tankn vtune band3 band2 band1 band0
+ ptap7 ptap6 ptap5 ptap4 ptap3 ptap2 ptap1 ptap0 pstep2 pstep1 pstep0 ibv vddcore 0 vco_core
xout outp outn op on ibo vddbuffer 0 cml_buf
xdiv outp outn dp dn ibd vddbuffer 0 cml_buf
cop op 0 150f
con on 0 150f
cdp dp 0 40f
cdn dn 0 40f

* the chirp band, the taps as the logic holds them and size code 4
.param band_code=4
vb3 band3 0 {vdd*floor(band_code/8)}
vb2 band2 0 {vdd*(floor(band_code/4) - 2*floor(band_code/8))}
vb1 band1 0 {vdd*(floor(band_code/2) - 2*floor(band_code/4))}
vb0 band0 0 {vdd*(band_code - 2*floor(band_code/2))}
vt7 ptap7 0 0
vt6 ptap6 0 {vdd}
vt5 ptap5 0 0
vt4 ptap4 0 {vdd}
vt3 ptap3 0 0
vt2 ptap2 0 {vdd}
vt1 ptap1 0 0
vt0 ptap0 0 {vdd}
vs2 pstep2 0 {vdd}
vs1 pstep1 0 0
vs0 pstep0 0 0

* kick the tank so it starts at once
.ic v(tankp)=1.9 v(tankn)=1.7

.control
set num_threads=1

* static levels
op
let level = v(vdd)
set supply = "$&level"
foreach code 0 1 255 256 384 511 512 513 640 767 768 1023
  foreach k 0 1 2 3 4 5 6 7 8 9
    let level = (floor($code/2^$k) - 2*floor($code/2^($k+1)))*$supply
    alter vcode$k dc = $&level
  end
  op
  let level = v(vtune)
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

* step into the running core
* a run without the step gives the tank's start and its ripple on vtune, which the difference takes out.
* the settling is written for the loop model's two-pole fit, and its first moment is the path's delay
alterparam step_at = 1
reset
tran 50p 280n 0 20p
linearize v(vtune)
set baseplot = $curplot
alterparam step_at = 30n
reset
tran 50p 280n 0 20p
linearize v(vtune) v(xdut.switch9) i(vdd)
let dt = 50p
let settled = (v(vtune) - {$baseplot}.v(vtune))/($out640 - $out384)
let low = v(xdut.switch9)[400,5599] lt $supply/2
let edge = 20n + mean(low)*length(low)*dt
let after = (time[400,5599] - edge) gt 0
let delay = mean((1 - settled[400,5599])*after)*length(after)*dt*1e9
let edgens = edge*1e9
echo "tune_edge_ns = $&edgens"
echo "tune_delay_ns = $&delay"
set wr_singlescale
set wr_vecnames
wrdata tune_step.txt settled

* ripple at twice the carrier and supply over the last 20 ns
let window = v(vtune)[5200,5600]
let ripple = (vecmax(window) - vecmin(window))*1000
let current = -mean(i(vdd)[5200,5600])*1e6
echo "tune_ripple_mv = $&ripple"
echo "tune_current_ua = $&current"
rusage totaltime
.endc
.end
