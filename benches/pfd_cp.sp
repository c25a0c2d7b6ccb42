pfd and charge pump, charge per reference cycle against phase offset
.param offset=0
.option method=trap

* supply and bias fixture
vsupply vdd 0 {vdd}
ibias vdd ibias 20u

* reference and divider edges behind 50 ohm and a kit buffer
vref refsource 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
vdiv divsource 0 pulse(0 {vdd} {2n+offset} 100p 100p 4.9n 10n)
rref refsource refdrive 50
rdiv divsource divdrive 50
xrefbuffer refdrive 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xdivbuffer divdrive 0 0 vdd vdd div sky130_fd_sc_hd__buf_2

xpfd ref div up upb dn dnb win vdd 0 pfd
xpump up upb dn dnb outp outn ibias vdd 0 charge_pump

* virtual ground of the first integrator
vgroundp outp 0 0.9
vgroundn outn 0 0.9

.control
set num_threads=1
compose offsets values (-400) (-200) (-80) (-40) (-20) (-10) (-5) 0 5 10 20 40 80 200 400
let charge = offsets*0
let index = 0
let resetwidth = 0
let windowwidth = 0

* the first cycle settles the flip-flops from the operating point, so the second is measured
foreach name m400 m200 m80 m40 m20 m10 m5 0 5 10 20 40 80 200 400
  let picoseconds = const.offsets[const.index]
  let seconds = picoseconds*1e-12
  alterparam offset = $&seconds
  reset
  tran 1p 21n 11n 5p
  let half = v(vdd)/2
  * differential charge, half the difference of the two sides
  let chargep = integ(i(vgroundp))
  let chargen = integ(i(vgroundn))
  let femto = (chargep[length(chargep)-1] - chargen[length(chargen)-1])/2*1e15
  let const.charge[const.index] = femto
  echo "cp_q_fc_$name = $&femto"
  if const.offsets[const.index] = 0
    let uphigh = integ(v(up) gt half)
    let winhigh = integ(v(win) gt half)
    let const.resetwidth = uphigh[length(uphigh)-1]*1e12
    let const.windowwidth = winhigh[length(winhigh)-1]*1e9
  end
  let const.index = const.index + 1
end
setplot const

* gain from a least-squares line over +-80 ps
let inside = abs(offsets) le 80
let count = mean(inside)*length(inside)
let offsetmean = mean(inside*offsets)*length(inside)/count
let chargemean = mean(inside*charge)*length(inside)/count
let numerator = mean(inside*(offsets-offsetmean)*(charge-chargemean))
let denominator = mean(inside*(offsets-offsetmean)^2)
let gain = numerator/denominator
echo "cp_gain_fc_per_ps = $&gain"

let zero = charge[7]
echo "cp_q0_fc = $&zero"

* dead zone: the smallest offset from which every larger one, of either sign, is within 10% of the line
* a miss at 400 ps also reports 400, the largest offset swept, so read that value as a failure
let error = abs(charge - gain*offsets) gt 0.1*abs(gain*offsets)
let deadzone = 5
let step = 6
while step ge 0
  if error[step] + error[14-step] gt 0
    let deadzone = abs(offsets[max(step-1, 0)])
  end
  let step = step - 1
end
echo "cp_deadzone_ps = $&deadzone"
echo "pfd_reset_ps = $&resetwidth"
echo "win_ns = $&windowwidth"
.endc
.end
