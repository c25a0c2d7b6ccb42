tdc bit mean against the phase offset at the phase detector

.include $ROOT/spice/pfd.spice
.include $ROOT/spice/tdc.spice
.option method=trap reltol=1e-4
.param offset=0
.param slide=0 slide_start=0 lock_time=0 release=51.3n

vsupply vdd 0 {vdd}
vpump vddpump 0 {vdd}
vground vss 0 0
vlogic logic 0 {vdd}
vfixture fixture 0 {vdd}

* bias fixtures, 20 uA each unless the configuration's include defines bias_pump_tdc first
.subckt bias_pump_tdc pump tdc1 tdc2 tdc3 tdc4 tdc5 tdc6 tdc7 vdd
ibias1 vdd tdc1 20u
ibias2 vdd tdc2 20u
ibias3 vdd tdc3 20u
ibias4 vdd tdc4 20u
ibias5 vdd tdc5 20u
ibias6 vdd tdc6 20u
ibias7 vdd tdc7 20u
ibias8 vdd pump 20u
.ends bias_pump_tdc
xbias ibias8 ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ibias7 fixture bias_pump_tdc

* reference and divider, 100 MHz behind 50 ohm, the divider later by the offset
* the pfd takes the reference through its own 50 ohm and not from the tdc clock,
* because the clock buffer's load would delay the reference by about 45 ps
vreference referencesource 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rreference referencesource ref 50
vlocked lockedsource 0 pulse(0 {vdd} {1n + offset} 100p 100p 4.9n 10n)
rdivider dividersource div 50

* divider sliding against the reference until the lock time, as at the idle modulus while the tdc
* is held, and locked to it after; both sources are low at that time
vsliding slidingsource 0 pulse(0 {vdd} {1n + slide_start} 100p 100p 4.9n {10n + slide})
bdivider dividersource 0 v = time < {lock_time} ? v(slidingsource) : v(lockedsource)

* tdc clock from the reference through a kit buffer
rclock referencesource clockin 50
xbufferclock clockin vss vss logic logic clk sky130_fd_sc_hd__buf_2

* integrator reset, released 0.3 ns after a rising reference edge as the logic releases it
vreset resetsource 0 pwl(0 {vdd} {release} {vdd} {release + 0.1n} 0)
rreset resetsource resetin 50
xbufferreset resetin vss vss logic logic rst sky130_fd_sc_hd__buf_2

* phase detector and charge pump on their own supply source, so that the
* supply current figure stays the tdc's alone, the detector held by the tdc's reset
xpfd ref div rst up upb dn dnb win vddpump vss pfd
xpump up upb dn dnb inp inn ibias8 vddpump vss charge_pump

* prbs dither from the logic, changing 0.3 ns after each reference rise
vdither dithersource 0 pwl(
+ 0 0 1.3n 0 1.4n {vdd} 21.3n {vdd} 21.4n 0 31.3n 0 31.4n {vdd} 71.3n {vdd} 71.4n 0 81.3n 0
+ 81.4n {vdd} 101.3n {vdd} 101.4n 0 131.3n 0 131.4n {vdd} 151.3n {vdd} 151.4n 0 161.3n 0
+ 161.4n {vdd} 171.3n {vdd} 171.4n 0 191.3n 0 191.4n {vdd} 201.3n {vdd} 201.4n 0 211.3n 0
+ 211.4n {vdd} 241.3n {vdd} 241.4n 0 251.3n 0 251.4n {vdd} 281.3n {vdd} 281.4n 0 301.3n 0
+ 301.4n {vdd} 321.3n {vdd} 321.4n 0 341.3n 0 341.4n {vdd} 351.3n {vdd} 351.4n 0 361.3n 0
+ 361.4n {vdd} 371.3n {vdd} 371.4n 0 381.3n 0 381.4n {vdd} 391.3n {vdd} 391.4n 0 401.3n 0
+ 401.4n {vdd} 471.3n {vdd} 471.4n 0 531.3n 0 531.4n {vdd} 541.3n {vdd} 541.4n 0 591.3n 0
+ 591.4n {vdd} 611.3n {vdd} 611.4n 0 651.3n 0 651.4n {vdd} 661.3n {vdd} 661.4n 0 671.3n 0
+ 671.4n {vdd} 681.3n {vdd} 681.4n 0 711.3n 0 711.4n {vdd} 751.3n {vdd} 751.4n 0 771.3n 0
+ 771.4n {vdd} 781.3n {vdd} 781.4n 0 811.3n 0 811.4n {vdd} 821.3n {vdd} 821.4n 0 831.3n 0
+ 831.4n {vdd} 851.3n {vdd} 851.4n 0 871.3n 0 871.4n {vdd} 901.3n {vdd} 901.4n 0 911.3n 0
+ 911.4n {vdd} 921.3n {vdd} 921.4n 0 931.3n 0 931.4n {vdd} 941.3n {vdd} 941.4n 0 961.3n 0
+ 961.4n {vdd} 1011.3n {vdd} 1011.4n 0 1021.3n 0 1021.4n {vdd} 1031.3n {vdd} 1031.4n 0
+ 1071.3n 0 1071.4n {vdd} 1101.3n {vdd} 1101.4n 0 1131.3n 0 1131.4n {vdd} 1141.3n {vdd}
+ 1141.4n 0 1161.3n 0 1161.4n {vdd} 1171.3n {vdd} 1171.4n 0 1191.3n 0 1191.4n {vdd}
+ 1211.3n {vdd} 1211.4n 0 1221.3n 0 1221.4n {vdd} 1241.3n {vdd} 1241.4n 0 1251.3n 0
+ 1251.4n {vdd} 1261.3n {vdd} 1261.4n 0 1271.3n 0 1271.4n {vdd} 1291.3n {vdd} 1291.4n 0
+ 1301.3n 0 1301.4n {vdd} 1341.3n {vdd} 1341.4n 0 1351.3n 0 1351.4n {vdd} 1371.3n {vdd}
+ 1371.4n 0 1401.3n 0 1401.4n {vdd} 1421.3n {vdd} 1421.4n 0 1431.3n 0 1431.4n {vdd}
+ 1441.3n {vdd} 1441.4n 0 1461.3n 0 1461.4n {vdd} 1471.3n {vdd} 1471.4n 0 1481.3n 0
+ 1481.4n {vdd} 1511.3n {vdd} 1511.4n 0)
rdither dithersource ditherin 50
xbufferdither ditherin vss vss logic logic dither sky130_fd_sc_hd__buf_2

xtdc inp inn clk dither rst q qb ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ibias7 vdd vss tdc
* a start near the common mode keeps the hold resistors' model from overflowing in the first iterations,
* and every integrator starts there too, as in bench tdc_fractional
.nodeset v(inp)={vdd/2} v(inn)={vdd/2} v(xtdc.common)={vdd/2} v(xtdc.state1p)={vdd/2} v(xtdc.state1n)={vdd/2} v(xtdc.state2p)={vdd/2} v(xtdc.state2n)={vdd/2} v(xtdc.state3p)={vdd/2} v(xtdc.state3n)={vdd/2} v(xtdc.ground2p)={vdd/2} v(xtdc.ground2n)={vdd/2} v(xtdc.ground3p)={vdd/2} v(xtdc.ground3n)={vdd/2}

* the logic's input buffers load the bit
xloadq q vss vss logic logic qlogic sky130_fd_sc_hd__buf_2
xloadqb qb vss vss logic logic qblogic sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(q) v(vdd) vsupply#branch v(inp) v(inn) v(xtdc.state1p) v(xtdc.state1n) v(xtdc.state2p) v(xtdc.state2n) v(xtdc.state3p) v(xtdc.state3n)
let lowest = 0.9
let highest = 0.9
foreach value -60 -30 0 30 60
  let magnitude = abs($value)
  set label = p
  if $value < 0
    set label = m
  end
  if $value = 0
    set label = ""
  end
  set case = $label$&magnitude
  let shift = 1e-12 * $value
  alterparam offset = $&shift
  reset
  tran 20p 745n 0 200p

  * a case that stops early prints no figure
  * reltol is 1e-4, because at the default 1e-3 the 200 ps steps mistime the
  * pulses of the phase detector by up to 30 ps from cycle to cycle
  let finish = time[length(time) - 1]
  set finished = "$&finish"

  * bit mean over the 64 cycles from 101 ns to 741 ns on a 20 ps grid
  linearize v(q) v(vdd) vsupply#branch v(inp) v(inn) v(xtdc.state1p) v(xtdc.state1n) v(xtdc.state2p) v(xtdc.state2n) v(xtdc.state3p) v(xtdc.state3n)
  if $finished >= 7.41e-7
    let result = 2 * mean(v(q)[5050,37049]) / mean(v(vdd)) - 1
    let tdc_mean_$case = result
    print tdc_mean_$case
    set keep_$case = "$&result"

    * worst input common mode once the reset has ended
    let common = (v(inp) + v(inn)) / 2
    let lowcase = vecmin(common[2550,37049])
    let highcase = vecmax(common[2550,37049])
    if lowcase < const.lowest
      let const.lowest = lowcase
    end
    if highcase > const.highest
      let const.highest = highcase
    end
    if $value = 0
      let tdc_current_ua = -1e6 * mean(vsupply#branch[5050,37049])
      print tdc_current_ua
    end
  end

  let state1 = v(xtdc.state1p) - v(xtdc.state1n)
  let state2 = v(xtdc.state2p) - v(xtdc.state2n)
  let state3 = v(xtdc.state3p) - v(xtdc.state3n)
  set extension = ".txt"
  wrdata tdc_bit_$case$extension v(q) state1 state2 state3
  destroy all
end

* hold
* the divider slides 0.3 ns a cycle from 2.6 ns late for 20 held cycles, the reset falls 0.3 ns after the
* rising edge at 201 ns, the detector follows on the falling edge at 206 ns, and the divider locks to the
* reference at 208.5 ns, before its next edge
alterparam offset = 0
alterparam slide = 3e-10
alterparam slide_start = 2.6e-9
alterparam lock_time = 2.085e-7
alterparam release = 2.013e-7
reset
tran 20p 211n 0 200p
let finish = time[length(time) - 1]
set finished = "$&finish"
if $finished >= 2.1e-7
  * the first integrator's mean over the nanosecond 4 ns after the release, before the first reference
  * edge that the detector passes; it is read this late because charge left on the input capacitors reaches
  * the state only after the release, and the feedback dac adds up to 12 mV by then
  let state1 = v(xtdc.state1p) - v(xtdc.state1n)
  let inside = (time ge 204.85e-9) * (time le 205.85e-9)
  let area = integ(state1 * inside)
  let tdc_release_state1_mv = 1e3 * area[length(area) - 1] / 1e-9
  print tdc_release_state1_mv
end
destroy all

* least-squares slope over -60 to 60 ps
let tdc_gain_per_ps = (60 * ($keep_p60 - $keep_m60) + 30 * ($keep_p30 - $keep_m30)) / 9000
print tdc_gain_per_ps

* the common mode farther from 0.9 V
let tdc_common_mode_v = const.lowest
if 0.9 - const.lowest < const.highest - 0.9
  let tdc_common_mode_v = const.highest
end
print tdc_common_mode_v
.endc
.end
