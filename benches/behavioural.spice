* behavioural stand-ins with the ports of the transistor blocks

.subckt beh_pfd ref div hold up upb dn dnb win vdd vss
aref [ref div hold] [dref ddiv dhold] bridge_in
aone one one_source
aup one dref null reset_both dup null dff
adn one ddiv null reset_both ddn null dff
areset [dup ddn] reset_pair and_reset
* the hold resets both flip-flops and closes the window, kept to the falling edge after it ends
arefb dref drefb invert
aholdlate dhold drefb null null dholdlate null dff
aheld [dhold dholdlate] dheld or_hold
aresethold [reset_pair dheld] reset_both or_hold
aholdb dheld dholdb invert
aref_late dref dref_late window_delay
awin [dref dref_late dholdb] dwin and_window
aout [dup ddn dwin] [up dn win] bridge_out
aupb dup dupb invert
adnb ddn ddnb invert
aoutb2 [dupb ddnb] [upb dnb] bridge_out
.model one_source d_pullup(load=1e-15)
.model bridge_in adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1e-12 fall_delay=1e-12)
.model bridge_out dac_bridge(out_low=0 out_high=1.8 t_rise=50e-12 t_fall=50e-12)
.model dff d_dff(clk_delay=100e-12 reset_delay=100e-12)
* the reset path is slowed so both outputs overlap for 150 ps
.model and_reset d_and(rise_delay=150e-12 fall_delay=50e-12)
.model window_delay d_inverter(rise_delay=2e-9 fall_delay=2e-9)
.model and_window d_and(rise_delay=50e-12 fall_delay=50e-12)
.model or_hold d_or(rise_delay=1e-12 fall_delay=1e-12)
.model invert d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.ends

.subckt beh_charge_pump up upb dn dnb outp outn ibias vdd vss
bplus vss outp i = 250u*(v(up) - v(dn))/1.8
bminus outn vss i = 250u*(v(up) - v(dn))/1.8
vbias ibias vss 0.6
.ends

.subckt beh_cancel_dac code6 code5 code4 code3 code2 code1 code0 win outp outn ibias vdd vss
* code c gives c/64 of 1.33 times 250 uA x 357 ps, spread over the 2 ns window, as the transistor DAC at typical
bvalue value vss v = (-64*v(code6) + 32*v(code5) + 16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0))/1.8
bplus vss outp i = v(value)/64*1.33*250u*357p/2n*v(win)/1.8
bminus outn vss i = v(value)/64*1.33*250u*357p/2n*v(win)/1.8
vbias ibias vss 0.6
.ends

.subckt beh_tdc inp inn clk dither rst q qb vdd vss
* first-order modulator: the integrator state is the net charge over the full scale
vgroundp inp middle 0
vgroundn inn middle 0
vmiddle middle vss 0.9
bcharge vss state i = time > 0 ? (i(vgroundp) - i(vgroundn))/2 - 2u*(2*v(q)/1.8 - 1) - 1e-3*v(state)*v(rst)/1.8 : 0
cstate state vss 20f
acompare [state_sign clk] [dsign dclk] bridge_in
bsign state_sign vss v = v(state) > 0 ? 1.8 : 0
aclkb dclk dclkb invert
alatch dsign dclkb null null dq dqb dff
aout [dq dqb] [q qb] bridge_out
.model bridge_in adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1e-12 fall_delay=1e-12)
.model bridge_out dac_bridge(out_low=0 out_high=1.8 t_rise=50e-12 t_fall=50e-12)
.model invert d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model dff d_dff(clk_delay=100e-12)
.ends

.subckt beh_tune_dac code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 out vdd vss
bladder ladder_source vss v = (512*v(code9) + 256*v(code8) + 128*v(code7) + 64*v(code6) + 32*v(code5) + 16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0))/1024
rfirst ladder_source ladder 1k
cfirst ladder vss 0.94p
rsecond ladder out 7.5k
.ends

* oscillator and divider in the phase domain
* theta is the oscillator's excess phase in cycles against fc, e the divider's accumulated modulus error from the logic
.subckt osc_divider_phase vtune ptap7 ptap6 ptap5 ptap4 ptap3 ptap2 ptap1 ptap0
+ e17 e16 e15 e14 e13 e12 e11 e10 e9 e8 e7 e6 e5 e4 e3 e2 e1 e0 hold div vdd vss
+ fc=2.78e9 vmid=0.9 f0=2.78e9 k1=120e6 k2=0 k3=0 ftap=0.29e6 theta0=0 sawstart=0
cvtune vtune vss 1p
cptap ptap0 vss 2f
cptap1 ptap1 vss 2f
cptap2 ptap2 vss 2f
cptap3 ptap3 vss 2f
cptap4 ptap4 vss 2f
cptap5 ptap5 vss 2f
cptap6 ptap6 vss 2f
cptap7 ptap7 vss 2f
bfrequency frequency vss v = {f0} - {fc} + {k1}*(v(vtune) - {vmid}) + {k2}*(v(vtune) - {vmid})^2 + {k3}*(v(vtune) - {vmid})^3
+ + {ftap}*(v(ptap0) + v(ptap1) + v(ptap2) + v(ptap3) + v(ptap4) + v(ptap5) + v(ptap6) + v(ptap7) - 4*v(vdd))/v(vdd)
* the phase stays at zero in the operating point and while hold is high, so the run starts from its preset phase
btheta vss theta i = time > 2n ? 1e-9*v(frequency)*(v(hold) < 0.5*v(vdd) ? 1 : 0) : 0
ctheta theta vss 1n
* the leak gives the node a path in the operating point and lasts 1000 s
rtheta theta vss 1e12
bword word vss v = (-131072*v(e17) + 65536*v(e16) + 32768*v(e15) + 16384*v(e14) + 8192*v(e13) + 4096*v(e12)
+ + 2048*v(e11) + 1024*v(e10) + 512*v(e9) + 256*v(e8) + 128*v(e7) + 64*v(e6) + 32*v(e5) + 16*v(e4) + 8*v(e3)
+ + 4*v(e2) + 2*v(e1) + v(e0))/65536/v(vdd)
* the sawtooth in ns crosses zero at each reference edge, 5 ns after sawstart
vsawtooth sawtooth vss pulse(-5 5 {sawstart} {10n - 1p} 1p 0 10n)
bedge edge vss v = (v(word) - v(theta) - {theta0})/{fc}*1e9
bdiv div vss v = 0.5*v(vdd)*(1 + tanh((v(sawtooth) - v(edge))/0.02))
.ends
