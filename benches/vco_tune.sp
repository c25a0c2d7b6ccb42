vco tuning curve at one band, for the loop model
.include $ROOT/spice/coil.spice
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
.param band_code=8 pstep_code=4
.csparam supply={vdd}
.csparam band={band_code}
.csparam code={pstep_code}

.control
set num_threads=1
setplot new
set results = $curplot
let frequency = vector(10)*0
let bit3 = supply*floor(band/8)
let bit2 = supply*(floor(band/4) - 2*floor(band/8))
let bit1 = supply*(floor(band/2) - 2*floor(band/4))
let bit0 = supply*(band - 2*floor(band/2))
let step2 = supply*floor(code/4)
let step1 = supply*(floor(code/2) - 2*floor(code/4))
let step0 = supply*(code - 2*floor(code/2))
alter vb3 dc = $&bit3
alter vb2 dc = $&bit2
alter vb1 dc = $&bit1
alter vb0 dc = $&bit0
alter vs2 dc = $&step2
alter vs1 dc = $&step1
alter vs0 dc = $&step0
let run = 0

* runs 0 to 7 step vtune from 0.2 to 1.6 V, runs 8 and 9 set every tap low, then high, at 0.9 V
while run lt 10
  let tune = 0.2 + 0.2*run
  let taps = 0
  if run gt 7
    let tune = 0.9
    let taps = supply*(run - 8)
  end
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
  set tranplot = $curplot
  setplot $results
  destroy $tranplot
  let frequency[$&run] = $fvalue
  let run = run + 1
end

let f_vt0p2_ghz = frequency[0]/1e9
echo "f_vt0p2_ghz = $&f_vt0p2_ghz"
let f_vt0p4_ghz = frequency[1]/1e9
echo "f_vt0p4_ghz = $&f_vt0p4_ghz"
let f_vt0p6_ghz = frequency[2]/1e9
echo "f_vt0p6_ghz = $&f_vt0p6_ghz"
let f_vt0p8_ghz = frequency[3]/1e9
echo "f_vt0p8_ghz = $&f_vt0p8_ghz"
let f_vt1p0_ghz = frequency[4]/1e9
echo "f_vt1p0_ghz = $&f_vt1p0_ghz"
let f_vt1p2_ghz = frequency[5]/1e9
echo "f_vt1p2_ghz = $&f_vt1p2_ghz"
let f_vt1p4_ghz = frequency[6]/1e9
echo "f_vt1p4_ghz = $&f_vt1p4_ghz"
let f_vt1p6_ghz = frequency[7]/1e9
echo "f_vt1p6_ghz = $&f_vt1p6_ghz"
let f_taps_low_ghz = frequency[8]/1e9
echo "f_taps_low_ghz = $&f_taps_low_ghz"
let f_taps_high_ghz = frequency[9]/1e9
echo "f_taps_high_ghz = $&f_taps_high_ghz"
.endc
.end
