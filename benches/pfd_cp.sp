pfd and charge pump, charge per reference cycle against phase offset
.param offset=0
.option method=trap

* supply
vsupply vdd 0 {vdd}

* bias fixture, 20 uA unless the configuration's include defines bias_pump first
.subckt bias_pump pump vdd
ibias vdd pump 20u
.ends bias_pump
xbias ibias vdd bias_pump

* reference and divider edges behind 50 ohm and a kit buffer
vref refsource 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
vdiv divsource 0 pulse(0 {vdd} {2n+offset} 100p 100p 4.9n 10n)
rref refsource refdrive 50
rdiv divsource divdrive 50
xrefbuffer refdrive 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xdivbuffer divdrive 0 0 vdd vdd div sky130_fd_sc_hd__buf_2

* the hold through a kit buffer, as the logic drives the tdc's reset. it ends at the start for the sweep,
* and just after the second rising edge for the release
.param hold_end=1p
vhold holdsource 0 pwl(0 {vdd} {hold_end} {vdd} {hold_end + 0.1n} 0)
rhold holdsource holddrive 50
xholdbuffer holddrive 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2

xpfd ref div hold up upb dn dnb win vdd 0 pfd
xpump up upb dn dnb outp outn ibias vdd 0 charge_pump

* virtual ground of the first integrator
vgroundp outp 0 0.9
vgroundn outn 0 0.9

.control
set num_threads=1
compose offsets values (-400) (-300) (-200) (-100) (-80) (-40) (-20) (-10) (-5) 0 5 10 20 40 80 100 200 300 400
let charge = offsets*0
let uprise = offsets*0
let dnrise = offsets*0
let index = 0
let resetwidth = 0
let windowwidth = 0

* the first cycle settles the flip-flops from the operating point, so the second is measured
foreach name m400 m300 m200 m100 m80 m40 m20 m10 m5 0 5 10 20 40 80 100 200 300 400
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

  * each output's rise after its own input's rise at the detector
  * each signal is one pulse in the window, which rises at its centre less half its width; the signal
  * is scaled from 40 to 60% of the supply and clipped, so that the integrals do not round to the time step
  let low = 0.4*v(vdd)
  let span = 0.2*v(vdd)
  let refscaled = (v(ref) - low)/span
  let divscaled = (v(div) - low)/span
  let upscaled = (v(up) - low)/span
  let dnscaled = (v(dn) - low)/span
  let refhigh = refscaled*(refscaled gt 0)*(refscaled lt 1) + (refscaled ge 1)
  let divhigh = divscaled*(divscaled gt 0)*(divscaled lt 1) + (divscaled ge 1)
  let uphigh = upscaled*(upscaled gt 0)*(upscaled lt 1) + (upscaled ge 1)
  let dnhigh = dnscaled*(dnscaled gt 0)*(dnscaled lt 1) + (dnscaled ge 1)
  let refwidth = integ(refhigh)
  let divwidth = integ(divhigh)
  let upwidth = integ(uphigh)
  let dnwidth = integ(dnhigh)
  let refmoment = integ(time*refhigh)
  let divmoment = integ(time*divhigh)
  let upmoment = integ(time*uphigh)
  let dnmoment = integ(time*dnhigh)
  let last = length(time) - 1
  let refedge = refmoment[last]/refwidth[last] - refwidth[last]/2
  let divedge = divmoment[last]/divwidth[last] - divwidth[last]/2
  let upedge = upmoment[last]/upwidth[last] - upwidth[last]/2
  let dnedge = dnmoment[last]/dnwidth[last] - dnwidth[last]/2
  let const.uprise[const.index] = (upedge - refedge)*1e12
  let const.dnrise[const.index] = (dnedge - divedge)*1e12
  if const.offsets[const.index] = 0
    let upabove = integ(v(up) gt half)
    let winhigh = integ(v(win) gt half)
    let const.resetwidth = upabove[last]*1e12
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

let zero = charge[9]
echo "cp_q0_fc = $&zero"

* dead zone: the smallest offset from which every larger one, of either sign, is within 10% of the line
* a miss at 400 ps also reports 400, the largest offset swept, so read that value as a failure
let error = abs(charge - gain*offsets) gt 0.1*abs(gain*offsets)
let deadzone = 5
let step = 8
while step ge 0
  if error[step] + error[18-step] gt 0
    let deadzone = abs(offsets[max(step-1, 0)])
  end
  let step = step - 1
end
echo "cp_deadzone_ps = $&deadzone"
echo "pfd_reset_ps = $&resetwidth"
echo "win_ns = $&windowwidth"

* input order
* the charge's departure from the gain's line through zero, in ps, at three offsets of each sign
let departure = charge/gain - offsets
foreach position 1 3 6 12 15 17
  let value = departure[$position]
  let picked = offsets[$position]
  if picked < 0
    let magnitude = -picked
    echo "order_departure_ps_m$&magnitude = $&value"
  else
    echo "order_departure_ps_p$&picked = $&value"
  end
end
* each order's line over 20 to 100 ps of its own sign, and the step between their intercepts
let lag = (offsets ge 20) * (offsets le 100)
let lead = (offsets le -20) * (offsets ge -100)
let lagcount = mean(lag)*length(lag)
let leadcount = mean(lead)*length(lead)
let lagoffset = mean(lag*offsets)*length(lag)/lagcount
let leadoffset = mean(lead*offsets)*length(lead)/leadcount
let lagcharge = mean(lag*charge)*length(lag)/lagcount
let leadcharge = mean(lead*charge)*length(lead)/leadcount
let lagslope = mean(lag*(offsets-lagoffset)*(charge-lagcharge))/mean(lag*(offsets-lagoffset)^2)
let leadslope = mean(lead*(offsets-leadoffset)*(charge-leadcharge))/mean(lead*(offsets-leadoffset)^2)
let lagintercept = lagcharge - lagslope*lagoffset
let leadintercept = leadcharge - leadslope*leadoffset
let order = 2*(lagintercept - leadintercept)/(lagslope + leadslope)
echo "order_offset_ps = $&order"
* the detector's own delays at 100 ps, where the reference leads (up) or lags (dn)
let upleading = uprise[15]
let uptrailing = uprise[3]
let dnleading = dnrise[3]
let dntrailing = dnrise[15]
echo "pfd_up_leading_ps = $&upleading"
echo "pfd_up_trailing_ps = $&uptrailing"
echo "pfd_dn_leading_ps = $&dnleading"
echo "pfd_dn_trailing_ps = $&dntrailing"

* side of the first pulse after the hold
* the hold ends just after the edge at 12 ns, and the charge from 18 to 27 ns holds the first pulse that the
* detector passes, with the divider edge 1.06 ns after the reference edge and 3 ns before it
alterparam hold_end = 12.3e-9
alterparam offset = 1.06e-9
reset
tran 1p 27n 18n 5p
let chargep = integ(i(vgroundp))
let chargen = integ(i(vgroundn))
let pfd_release_late_fc = (chargep[length(chargep)-1] - chargen[length(chargen)-1])/2*1e15
echo "pfd_release_late_fc = $&pfd_release_late_fc"
destroy all
alterparam offset = 7e-9
reset
tran 1p 27n 18n 5p
let chargep = integ(i(vgroundp))
let chargen = integ(i(vgroundn))
let pfd_release_early_fc = (chargep[length(chargep)-1] - chargen[length(chargen)-1])/2*1e15
echo "pfd_release_early_fc = $&pfd_release_early_fc"
destroy all

* release
* the detector leaves its hold when its flip-flops' reset rises, after the falling edge that follows the hold's end
alterparam offset = 0
alterparam hold_end = 12.3e-9
reset
tran 1p 20n
let half = mean(v(vdd))/2
meas tran falling when v(ref)=$&half fall=2
meas tran released when v(xpfd.resetb)=$&half rise=1
let pfd_release_ns = (released - falling)*1e9
echo "pfd_release_ns = $&pfd_release_ns"
.endc
.end
