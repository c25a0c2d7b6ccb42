bias currents, supply sensitivity and start-up

.option method=trap

* supply ramps in 10 us, en rises at 11 us
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vdrive drive 0 dc {vdd} pwl(0 0 10u {vdd})
venable source 0 dc {vdd} pwl(0 0 11u 0 11.0001u {vdd})
xdrive source 0 0 drive drive en sky130_fd_sc_hd__buf_2

xdut en ibias15 ibias14 ibias13 ibias12 ibias11 ibias10 ibias9 ibias8 ibias7 ibias6 ibias5 ibias4 ibias3 ibias2 ibias1 ibias0 vdd 0 bias

* consuming blocks' diode-connected nmos
vmeasure15 ibias15 load15 0
xload15 load15 load15 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
vmeasure14 ibias14 load14 0
xload14 load14 load14 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
vmeasure13 ibias13 load13 0
xload13 load13 load13 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
vmeasure12 ibias12 load12 0
xload12 load12 load12 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
vmeasure11 ibias11 load11 0
xload11 load11 load11 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
vmeasure10 ibias10 load10 0
xload10 load10 load10 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
vmeasure9 ibias9 load9 0
xload9 load9 load9 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
vmeasure8 ibias8 load8 0
xload8 load8 load8 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
vmeasure7 ibias7 load7 0
xload7 load7 load7 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
vmeasure6 ibias6 load6 0
xload6 load6 load6 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
vmeasure5 ibias5 load5 0
xload5 load5 load5 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
vmeasure4 ibias4 load4 0
xload4 load4 load4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
vmeasure3 ibias3 load3 0
xload3 load3 load3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
vmeasure2 ibias2 load2 0
xload2 load2 load2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
vmeasure1 ibias1 load1 0
xload1 load1 load1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
vmeasure0 ibias0 load0 0
xload0 load0 load0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1

.control
set num_threads=1

* output currents
op
let supply = v(vdd)
set supply = "$&supply"
let current = vector(16)*0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let current[$k] = i(vmeasure$k)
end
let average = mean(current)
let spread = (vecmax(current) - vecmin(current))/average*100
let total = -i(vdd)*1e6
let averageua = average*1e6
set average = "$&average"
echo "ibias_ua = $&averageua"
echo "ibias_spread_pct = $&spread"
echo "bias_current_ua = $&total"

* supply sensitivity
foreach factor 0.95 1.05
  let level = $factor*$supply
  alter vdd dc = $&level
  alter vdrive dc = $&level
  alter venable dc = $&level
  op
  let current = vector(16)*0
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let current[$k] = i(vmeasure$k)
  end
  let level = mean(current)
  set mean$factor = "$&level"
end
let sensitivity = ($mean1.05 - $mean0.95)/$average*100
echo "ibias_vdd_sens_pct = $&sensitivity"

* disabled
alter vdd dc = $supply
alter vdrive dc = $supply
alter venable dc = 0
op
let total = -i(vdd)*1e6
echo "bias_off_current_ua = $&total"

* power-up
tran 10n 20u
linearize i(vmeasure0) i(vmeasure1) i(vmeasure2) i(vmeasure3) i(vmeasure4) i(vmeasure5) i(vmeasure6) i(vmeasure7) i(vmeasure8) i(vmeasure9) i(vmeasure10) i(vmeasure11) i(vmeasure12) i(vmeasure13) i(vmeasure14) i(vmeasure15)
let ok = 1
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let early = i(vmeasure$k)[1200]
  let final = i(vmeasure$k)[2000]
  if abs(early/final - 1) > 0.1
    let ok = 0
  end
end
echo "startup_ok = $&ok"
.endc
.end
