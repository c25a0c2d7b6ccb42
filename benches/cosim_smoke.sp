cosim smoke test of the loop logic in ngspice

* reference at 100 MHz with its rising edge at 1.05 ns, divider edge 0.5 ns later, as in lock
vref ref_source 0 pulse(0 1.8 1n 100p 100p 4.9n 10n)
rref ref_source clk_ref 50
cref clk_ref 0 2f
vdiv div_source 0 pulse(0 1.8 1.5n 100p 100p 4.9n 10n)
rdiv div_source clk_div 50
cdiv clk_div 0 2f
vreset reset_source 0 pwl(0 0 20n 0 20.1n 1.8)
rreset reset_source rst_n 50
creset rst_n 0 2f

* bit changes on the reference's falling edge: 100 cycles of a pseudo-random pattern,
* 20 zeros, 250 ones, then zeros
vbit bit_source 0 pwl(
+ 0n 0 16n 0 16.1n 1.8 56n 1.8 56.1n 0 86n 0 86.1n 1.8 96n 1.8 96.1n 0 106n 0 106.1n 1.8 126n 1.8
+ 126.1n 0 136n 0 136.1n 1.8 146n 1.8 146.1n 0 156n 0 156.1n 1.8 166n 1.8 166.1n 0 176n 0 176.1n 1.8
+ 186n 1.8 186.1n 0 206n 0 206.1n 1.8 216n 1.8 216.1n 0 236n 0 236.1n 1.8 246n 1.8 246.1n 0 256n 0
+ 256.1n 1.8 276n 1.8 276.1n 0 306n 0 306.1n 1.8 326n 1.8 326.1n 0 366n 0 366.1n 1.8 376n 1.8 376.1n 0
+ 386n 0 386.1n 1.8 416n 1.8 416.1n 0 436n 0 436.1n 1.8 446n 1.8 446.1n 0 456n 0 456.1n 1.8 476n 1.8
+ 476.1n 0 526n 0 526.1n 1.8 536n 1.8 536.1n 0 546n 0 546.1n 1.8 576n 1.8 576.1n 0 586n 0 586.1n 1.8
+ 646n 1.8 646.1n 0 686n 0 686.1n 1.8 726n 1.8 726.1n 0 736n 0 736.1n 1.8 746n 1.8 746.1n 0 756n 0
+ 756.1n 1.8 776n 1.8 776.1n 0 786n 0 786.1n 1.8 796n 1.8 796.1n 0 806n 0 806.1n 1.8 816n 1.8 816.1n 0
+ 826n 0 826.1n 1.8 836n 1.8 836.1n 0 866n 0 866.1n 1.8 896n 1.8 896.1n 0 906n 0 906.1n 1.8 926n 1.8
+ 926.1n 0 956n 0 956.1n 1.8 966n 1.8 966.1n 0 976n 0 976.1n 1.8 986n 1.8 986.1n 0 1196n 0 1196.1n 1.8
+ 3696n 1.8 3696.1n 0)
rbit bit_source tdc_bit 50
cbit tdc_bit 0 2f

* logic
ainputs [clk_ref clk_div rst_n tdc_bit] [d_clk_ref d_clk_div d_rst_n d_tdc_bit] to_digital
.model to_digital adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)

alogic [d_clk_ref d_clk_div d_rst_n d_tdc_bit]
+ [d_loop_hold d_band3 d_band2 d_band1 d_band0 d_pstep2 d_pstep1 d_pstep0
+  d_ptap7 d_ptap6 d_ptap5 d_ptap4 d_ptap3 d_ptap2 d_ptap1 d_ptap0
+  d_dac9 d_dac8 d_dac7 d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0
+  d_mod3 d_mod2 d_mod1 d_mod0
+  d_cancel6 d_cancel5 d_cancel4 d_cancel3 d_cancel2 d_cancel1 d_cancel0
+  d_dither d_tdc_rst
+  d_e17 d_e16 d_e15 d_e14 d_e13 d_e12 d_e11 d_e10 d_e9 d_e8 d_e7 d_e6 d_e5 d_e4 d_e3 d_e2 d_e1 d_e0]
+ null loop_logic
.model loop_logic d_cosim(simulation="ivlng" sim_args=["build/rtl/loop_cosim.vvp"] delay=1e-12)

aoutputs [d_ptap0 d_dac9 d_dac8 d_dac7 d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0
+ d_mod3 d_mod2 d_mod1 d_mod0 d_tdc_rst d_loop_hold]
+ [ptap0 dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 mod3 mod2 mod1 mod0 tdc_rst loop_hold] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=50p t_fall=50p)

.save v(tdc_bit) v(ptap0) v(dac9) v(dac8) v(dac7) v(dac6) v(dac5) v(dac4) v(dac3) v(dac2) v(dac1)
+ v(dac0) v(mod3) v(mod2) v(mod1) v(mod0) v(tdc_rst) v(loop_hold)

.control
set num_threads=1
tran 20p 3750n
linearize

* vectors are indexed by time in steps of 20 ps
let step = 20e-12
let mod_value = (8 * v(mod3) + 4 * v(mod2) + 2 * v(mod1) + v(mod0)) / 1.8
let dac_value = (512 * v(dac9) + 256 * v(dac8) + 128 * v(dac7) + 64 * v(dac6) + 32 * v(dac5)
+ + 16 * v(dac4) + 8 * v(dac3) + 4 * v(dac2) + 2 * v(dac1) + v(dac0)) / 1.8

* ptap0 after each rising edge against the bit before it, cycles 5 to 369, once the loop is released
let mismatches = 0
let cycle = 5
while cycle < 370
  let before = floor((10e-9 * cycle - 0.95e-9) / step + 0.5)
  let after = floor((10e-9 * cycle + 4.05e-9) / step + 0.5)
  if v(loop_hold)[before] < 0.9
    if abs(v(ptap0)[after] - v(tdc_bit)[before]) > 0.9
      let mismatches = mismatches + 1
    end
  end
  let cycle = cycle + 1
end

* modulus 3 ns after each divider edge, divider cycles 20 to 119
let mod_sum = 0
let mod_min = 99
let mod_max = -99
let cycle = 20
while cycle < 120
  let index = floor((10e-9 * cycle + 4.55e-9) / step + 0.5)
  let value = floor(mod_value[index] + 0.5)
  let mod_sum = mod_sum + value
  if value < mod_min
    let mod_min = value
  end
  if value > mod_max
    let mod_max = value
  end
  let cycle = cycle + 1
end
let mod_mean = mod_sum / 100

* tune code over the last 16 cycles before the run of ones and the last 16 cycles of it
let dac_before = 0
let dac_after = 0
let cycle = 0
while cycle < 16
  let dac_before = dac_before + floor(dac_value[floor((10e-9 * (cycle + 104) + 4.05e-9) / step + 0.5)] + 0.5)
  let dac_after = dac_after + floor(dac_value[floor((10e-9 * (cycle + 354) + 4.05e-9) / step + 0.5)] + 0.5)
  let cycle = cycle + 1
end
let dac_rise = (dac_after - dac_before) / 16

* the loop and the tdc leave reset by 300 ns
let tdc_released = 0
if v(loop_hold)[floor(300e-9 / step)] < 0.9 & v(tdc_rst)[floor(300e-9 / step)] < 0.9
  let tdc_released = 1
end

* the 250 ones give an overload reset of the tdc every 24 cycles, 10 in all, and the loop stays released
let overload_resets = 0
let hold_after_release = 0
let cycle = 120
while cycle < 370
  let index = floor((10e-9 * cycle + 4.05e-9) / step + 0.5)
  if v(tdc_rst)[index] > 0.9
    let overload_resets = overload_resets + 1
  end
  if v(loop_hold)[index] > 0.9
    let hold_after_release = hold_after_release + 1
  end
  let cycle = cycle + 1
end

* 250 ones at 15/256 of a code each give 14.6 codes
let cosim_ok = 0
if mismatches = 0 & mod_min >= 10 & mod_max <= 14 & abs(mod_mean - 11.8) <= 0.02 & dac_rise >= 12 & dac_rise <= 17 & tdc_released & overload_resets = 10 & hold_after_release = 0
  let cosim_ok = 1
end

echo ptap_mismatches = $&mismatches
echo mod_min = $&mod_min
echo mod_max = $&mod_max
echo mod_mean = $&mod_mean
echo dac_rise = $&dac_rise
echo overload_resets = $&overload_resets
echo cosim_ok = $&cosim_ok
.endc

.end
