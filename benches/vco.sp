vco bench, band coverage, tuning and proportional step
.include $ROOT/spice/coil.spice
.include $ROOT/build/netlist/cml_buf.spice
.option method=trap

* supplies, the core on its own source for its current
vcore vddcore 0 {vdd}
vsupply vdd 0 {vdd}

* bias fixture, 20 uA each unless the configuration's include defines bias_oscillator first
.subckt bias_oscillator vco buffer_out buffer_divider vdd
ibv vdd vco 20u
ibo vdd buffer_out 20u
ibd vdd buffer_divider 20u
.ends bias_oscillator
xbias ibv ibo ibd vdd bias_oscillator

* oscillator, coil and both buffers
xcoil tankp tankn vddcore coil
xvco outp outn tankp tankn vtune band3 band2 band1 band0
+ ptap7 ptap6 ptap5 ptap4 ptap3 ptap2 ptap1 ptap0 pstep2 pstep1 pstep0 ibv vddcore 0 vco_core
xout outp outn op on ibo vdd 0 cml_buf
xdiv outp outn dp dn ibd vdd 0 cml_buf

* output pad load and the first divider cell's clock input
cop op 0 150f
con on 0 150f
cdp dp 0 40f
cdn dn 0 40f

* controls behind 50 ohm
vvt vtsource 0 dc 0.9
rvt vtsource vtune 50
vb3 b3 0 dc 0
vb2 b2 0 dc 0
vb1 b1 0 dc 0
vb0 b0 0 dc 0
rb3 b3 band3 50
rb2 b2 band2 50
rb1 b1 band1 50
rb0 b0 band0 50
vtap tap 0 dc 0
rt7 tap ptap7 50
rt6 tap ptap6 50
rt5 tap ptap5 50
rt4 tap ptap4 50
rt3 tap ptap3 50
rt2 tap ptap2 50
rt1 tap ptap1 50
rt0 tap ptap0 50
vs2 s2 0 dc {vdd}
vs1 s1 0 dc 0
vs0 s0 0 dc 0
rs2 s2 pstep2 50
rs1 s1 pstep1 50
rs0 s0 pstep0 50

* kick the tank so it starts at once
.ic v(tankp)=1.9 v(tankn)=1.7
.csparam supply={vdd}

.control
set num_threads=1
setplot new
set results = $curplot
let frequency = vector(36)*0
let current = 0
let amplitude = 0
let stress = 0
let chirp = 0
let run = 0

* runs 0 to 31 sweep every band at both ends of vtune, then four runs at the chirp band
while run lt 36
  if run lt 32
    let band = floor(run/2)
    let tune = 0.2 + 1.4*(run - 2*floor(run/2))
    let taps = 0
  else
    let band = chirp
    let tune = 0.8 + 0.2*(run - 32)
    let taps = 0
    if run gt 33
      let tune = 0.9
      let taps = supply*(run - 34)
    end
  end
  let bit3 = supply*floor(band/8)
  let bit2 = supply*(floor(band/4) - 2*floor(band/8))
  let bit1 = supply*(floor(band/2) - 2*floor(band/4))
  let bit0 = supply*(band - 2*floor(band/2))
  alter vb3 dc = $&bit3
  alter vb2 dc = $&bit2
  alter vb1 dc = $&bit1
  alter vb0 dc = $&bit0
  alter vvt dc = $&tune
  alter vtap dc = $&taps
  tran 6.4p 13n 0 6.4p

* frequency from rising zero crossings of the tank after 5 ns
  let vd = v(tankp) - v(tankn)
  let last = length(vd) - 1
  let before = last - 1
  let va = vd[0,$&before]
  let vb = vd[1,$&last]
  let ta = time[0,$&before]
  let tb = time[1,$&last]
  let crossing = (va lt 0) * (vb ge 0) * (ta gt 5n)
  let tc = ta - va*(tb - ta)/(vb - va + 1e-30)
  let count = mean(crossing)*length(crossing)
  let first = vecmin(crossing*tc + (1 - crossing))
  let final = vecmax(crossing*tc)
  let f = (count - 1)/(final - first)
  set fvalue = "$&f"

* largest voltage across any oxide or channel, after the kick has gone
  let settled = time gt 1n
  let worst = 0
  foreach pair v(tankp)-v(tankn) v(tankp)-v(xvco.tail) v(tankn)-v(xvco.tail) v(xvco.tail) v(xvco.tunep)-v(vtune) v(xvco.tunen)-v(vtune) v(xvco.propp)-v(xvco.well0) v(xvco.propn)-v(xvco.well0) v(outp)-v(xout.tail) v(outn)-v(xout.tail) v(op)-v(xout.tail) v(on)-v(xout.tail) v(outp)-v(on) v(outn)-v(op) v(outp)-v(xdiv.tail) v(dp)-v(xdiv.tail) v(dn)-v(xdiv.tail) v(outp)-v(dn) v(outn)-v(dp)
    let m = vecmax(abs($pair)*settled)
    let worst = (worst + m + abs(worst - m))/2
  end
  foreach k 0 1 2 3
    foreach pair v(xvco.bankp$k)-v(xvco.bankn$k) v(band$k)-v(xvco.bankp$k) v(band$k)-v(xvco.bankn$k) v(xvco.bankp$k) v(xvco.bankn$k) v(xvco.vbank)-v(xvco.bankp$k) v(xvco.vbank)-v(xvco.bankn$k)
      let m = vecmax(abs($pair)*settled)
      let worst = (worst + m + abs(worst - m))/2
    end
  end
  set svalue = "$&worst"
  let window = time gt 5n
  let idd = -mean(i(vcore)*window)/mean(window)
  let peak = vecmax(abs(vd)*window)
  set ivalue = "$&idd"
  set avalue = "$&peak"
  set tranplot = $curplot
  setplot $results
  destroy $tranplot
  let frequency[$&run] = $fvalue
  let stress = (stress + $svalue + abs(stress - $svalue))/2
  if run eq 34
    let current = $ivalue
    let amplitude = $avalue
  end

* chirp band, the one with the widest margin around 2.74 to 2.86 GHz
  if run eq 31
    let best = -1e12
    let k = 0
    while k lt 16
      let even = 2*k
      let odd = even + 1
      let low = frequency[$&even]
      let high = frequency[$&odd]
      let margin = (2.74e9 - low + high - 2.86e9 - abs(2.74e9 - low - high + 2.86e9))/2
      if margin gt best
        let best = margin
        let chirp = k
      end
      let k = k + 1
    end
  end
  let run = run + 1
end

* adjacent bands overlap as a share of the narrower one
let overlap = 1e3
let k = 0
while k lt 15
  let even = 2*k
  let odd = even + 1
  let next = even + 2
  let after = even + 3
  let low1 = frequency[$&even]
  let high1 = frequency[$&odd]
  let low2 = frequency[$&next]
  let high2 = frequency[$&after]
  let top = (high1 + high2 - abs(high1 - high2))/2
  let bottom = (low1 + low2 + abs(low1 - low2))/2
  let width1 = high1 - low1
  let width2 = high2 - low2
  let narrow = (width1 + width2 - abs(width1 - width2))/2
  let share = 100*(top - bottom)/narrow
  let overlap = (overlap + share - abs(overlap - share))/2
  let k = k + 1
end

let lowest = vecmin(frequency)/1e9
let highest = vecmax(frequency)/1e9
let even = 2*chirp
let odd = even + 1
let chirp_low = frequency[$&even]/1e9
let chirp_high = frequency[$&odd]/1e9
let kvco = (frequency[33] - frequency[32])/0.2/1e6
let step = (frequency[35] - frequency[34])/1e6
let milliamps = current*1e3
let margin_mhz = best/1e6
echo "f_low_ghz = $&lowest"
echo "f_high_ghz = $&highest"
echo "overlap_min_pct = $&overlap"
echo "chirp_band_lo_ghz = $&chirp_low"
echo "chirp_band_hi_ghz = $&chirp_high"
echo "chirp_band_margin_mhz = $&margin_mhz"
echo "kvco_mhz_per_v = $&kvco"
echo "pstep_mhz = $&step"
echo "amplitude_v = $&amplitude"
echo "vco_current_ma = $&milliamps"
echo "max_device_v = $&stress"
echo "chirp band $&chirp"
echo "bands low and high, GHz"
let k = 0
while k lt 16
  let even = 2*k
  let odd = even + 1
  let low = frequency[$&even]/1e9
  let high = frequency[$&odd]/1e9
  echo "band $&k: $&low $&high"
  let k = k + 1
end
.endc
.end
