tdc bit mean against the pump pulse offset

.include $ROOT/spice/tdc.spice
.option method=trap
.param offset=0

vsupply vdd 0 {vdd}
vground vss 0 0
vlogic logic 0 {vdd}
vfixture fixture 0 {vdd}

* bias currents, bench fixtures standing in for the bias cell
ibias1 fixture ibias1 20u
ibias2 fixture ibias2 20u
ibias3 fixture ibias3 20u
ibias4 fixture ibias4 20u
ibias5 fixture ibias5 20u
ibias6 fixture ibias6 20u
ibias7 fixture ibias7 20u

* reference, 100 MHz behind 50 ohm and a kit buffer, rising at 1 ns
vreference referencesource 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rreference referencesource referencein 50
xbufferclock referencein vss vss logic logic clk sky130_fd_sc_hd__buf_2

* integrator reset for the first 50 ns
vreset resetsource 0 pwl(0 {vdd} 51n {vdd} 51.1n 0)
rreset resetsource resetin 50
xbufferreset resetin vss vss logic logic rst sky130_fd_sc_hd__buf_2

* pump stand-in, a bench fixture
* up and down pulses of 250 uA with 100 ps edges start at each reference rise,
* the up pulse longer by the offset, as the detector's reset overlap would give
* the pfd and charge_pump cells are not used yet, because with them the
* virtual ground takes about twice the expected charge and a common-mode charge
* of up to 30 fC a cycle, which overloads the modulator at 30 ps
iup inn inp pulse(0 250u 1n 100p 100p {150p + offset} 10n)
idown inp inn pulse(0 250u 1n 100p 100p 150p 10n)

* output capacitance of the pump and the cancellation DAC at the virtual ground
cpumpp inp 0 80f
cpumpn inn 0 80f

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

* the logic's input buffers load the bit
xloadq q vss vss logic logic qlogic sky130_fd_sc_hd__buf_2
xloadqb qb vss vss logic logic qblogic sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(q) v(vdd) vsupply#branch v(xtdc.state1p) v(xtdc.state1n) v(xtdc.state2p) v(xtdc.state2n) v(xtdc.state3p) v(xtdc.state3n)
foreach value -100 -60 -30 0 30 60 100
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
  tran 20p 1.5u 0 200p

  * a case that stops early prints no figure
  * the maximum step is 200 ps, because at 500 ps the -60 ps case at ff_cold
  * stopped on a too-small step inside the dither buffer
  let finish = time[length(time) - 1]
  set finished = "$&finish"

  * bit mean over the 128 cycles from 211 ns to 1491 ns on a 20 ps grid
  linearize v(q) v(vdd) vsupply#branch v(xtdc.state1p) v(xtdc.state1n) v(xtdc.state2p) v(xtdc.state2n) v(xtdc.state3p) v(xtdc.state3n)
  if $finished >= 1.49e-6
    let result = 2 * mean(v(q)[10550,74549]) / mean(v(vdd)) - 1
    let tdc_mean_$case = result
    print tdc_mean_$case
    set keep_$case = "$&result"
    if $value = 0
      let tdc_current_ua = -1e6 * mean(vsupply#branch[10550,74549])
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

* least-squares slope over -60 to 60 ps
let tdc_gain_per_ps = (60 * ($keep_p60 - $keep_m60) + 30 * ($keep_p30 - $keep_m30)) / 9000
print tdc_gain_per_ps
.endc
.end
