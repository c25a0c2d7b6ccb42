ota open loop with the first integrator's load

vsupply vdd 0 {vdd}
vground vss 0 0
vfixture fixture 0 {vdd}

* bias current, a bench fixture standing in for the bias cell
ibias fixture ibias 20u

* differential drive around half supply
vcommon common 0 {vdd/2}
vdifference difference 0 dc 0 ac 1
einp inp common difference 0 0.5
einn inn common difference 0 -0.5

xota inp inn outp outn ibias vdd vss ota

* first integrator's load on each side
* the feedback capacitor runs into a 100 fF stand-in for the virtual ground,
* the next integrator's input resistor into its own virtual ground at half supply
xfeedbackp outp groundp sky130_fd_pr__cap_mim_m3_1 W=18.4 L=18.4 MF=1 m=1
xfeedbackn outn groundn sky130_fd_pr__cap_mim_m3_1 W=18.4 L=18.4 MF=1 m=1
cgroundp groundp 0 100f
cgroundn groundn 0 100f
rleakp groundp common 1g
rleakn groundn common 1g
xnextp outp common vss sky130_fd_pr__res_xhigh_po_0p35 L=14.2 mult=1 m=1
xnextn outn common vss sky130_fd_pr__res_xhigh_po_0p35 L=14.2 mult=1 m=1
cwirep outp 0 20f
cwiren outn 0 20f

.control
set num_threads=1
op
let ota_current_ua = -1e6 * i(vsupply)
let ota_cm_v = (v(outp) + v(outn)) / 2
print ota_current_ua ota_cm_v

ac dec 40 10k 20g
let differential = v(outp) - v(outn)
let gain_db = db(differential)
let phase_deg = 180 / pi * cph(differential)
meas ac ota_gain_db find gain_db at=10k
meas ac ota_ugf_hz when gain_db=0
meas ac ota_phase_ugf_deg find phase_deg at=ota_ugf_hz
let ota_ugf_mhz = ota_ugf_hz / 1e6
let ota_pm_deg = 180 + ota_phase_ugf_deg
print ota_ugf_mhz ota_pm_deg

* swing where the incremental gain stays above half its peak
dc vdifference -0.2 0.2 0.0005
let output = v(outp) - v(outn)
let slope = deriv(output)
let peak = vecmax(slope)
let index = 0
let low = 0
let high = 0
let found = 0
while index < length(slope)
  if slope[index] >= 0.5 * peak
    if found = 0
      let low = output[index]
      let found = 1
    end
    let high = output[index]
  end
  let index = index + 1
end
let ota_swing_v = high - low
print ota_swing_v
.endc
.end
