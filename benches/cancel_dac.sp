cancellation dac, charge per reference cycle against code
.param code=0
.param unsigned={code+64*(1-sgn(code+0.5))}
.option method=trap

* supply
vsupply vdd 0 {vdd}

* bias fixtures, 20 uA each unless the configuration's include defines bias_pump_cancel first
.subckt bias_pump_cancel pump cancel vdd
ibiasdac vdd cancel 20u
ibiaspump vdd pump 20u
.ends bias_pump_cancel
xbias ibiaspump ibiasdac vdd bias_pump_cancel

* reference and divider in phase, behind 50 ohm and a kit buffer each
vref refsource 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
vdiv divsource 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rref refsource refdrive 50
rdiv divsource divdrive 50
xrefbuffer refdrive 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xdivbuffer divdrive 0 0 vdd vdd div sky130_fd_sc_hd__buf_2

* window from the pfd, whose switch outputs drive the pump into its own fixture
* no tdc here, so the hold is tied low
xpfd ref div 0 up upb dn dnb win vdd 0 pfd
xpump up upb dn dnb pumpp pumpn ibiaspump vdd 0 charge_pump
vpumpp pumpp 0 0.9
vpumpn pumpn 0 0.9

* two's-complement code from kit buffers
vcode6 codesource6 0 {vdd*(floor(unsigned/64)-2*floor(unsigned/128))}
vcode5 codesource5 0 {vdd*(floor(unsigned/32)-2*floor(unsigned/64))}
vcode4 codesource4 0 {vdd*(floor(unsigned/16)-2*floor(unsigned/32))}
vcode3 codesource3 0 {vdd*(floor(unsigned/8)-2*floor(unsigned/16))}
vcode2 codesource2 0 {vdd*(floor(unsigned/4)-2*floor(unsigned/8))}
vcode1 codesource1 0 {vdd*(floor(unsigned/2)-2*floor(unsigned/4))}
vcode0 codesource0 0 {vdd*(unsigned-2*floor(unsigned/2))}
xcodebuffer6 codesource6 0 0 vdd vdd code6 sky130_fd_sc_hd__buf_2
xcodebuffer5 codesource5 0 0 vdd vdd code5 sky130_fd_sc_hd__buf_2
xcodebuffer4 codesource4 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
xcodebuffer3 codesource3 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
xcodebuffer2 codesource2 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xcodebuffer1 codesource1 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xcodebuffer0 codesource0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2

xdac code6 code5 code4 code3 code2 code1 code0 win outp outn ibiasdac vdd 0 cancel_dac

* virtual ground of the first integrator
vgroundp outp 0 0.9
vgroundn outn 0 0.9

.control
set num_threads=1
compose codes values (-64) (-32) (-1) 0 1 32 63
let charge = codes*0
let index = 0

* the references settle within two cycles, so the third is measured
foreach name m64 m32 m1 0 1 32 63
  let value = const.codes[const.index]
  alterparam code = $&value
  reset
  tran 1p 31n 21n 10p
  * differential charge, half the difference of the two sides
  let chargep = integ(i(vgroundp))
  let chargen = integ(i(vgroundn))
  let femto = (chargep[length(chargep)-1] - chargen[length(chargen)-1])/2*1e15
  let const.charge[const.index] = femto
  echo "cancel_q_fc_$name = $&femto"
  let const.index = const.index + 1
end
setplot const

* least-squares line over the seven codes
let codemean = mean(codes)
let chargemean = mean(charge)
let slope = mean((codes-codemean)*(charge-chargemean))/mean((codes-codemean)^2)
let residual = abs(charge - chargemean - slope*(codes-codemean))/slope
let worst = vecmax(residual)
echo "cancel_lsb_fc = $&slope"
echo "cancel_inl_lsb = $&worst"
.endc
.end
