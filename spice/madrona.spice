.subckt madrona reference clock div q out_p out_n coil_p coil_n
+ band3 band2 band1 band0 pstep2 pstep1 pstep0 ptap7 ptap6 ptap5 ptap4 ptap3 ptap2 ptap1 ptap0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 mod3 mod2 mod1 mod0
+ cancel6 cancel5 cancel4 cancel3 cancel2 cancel1 cancel0 dither tdc_rst
+ vdd_oscillator vdd_buffer vdd_divider vdd_detector vdd_tdc vdd_tune vss

* reference buffers
* the detector, the modulator and the logic each take the reference from a buffer of their own,
* so the modulator's clock load does not delay the detector's edge
xreference reference vss vss vdd_detector vdd_detector clock sky130_fd_sc_hd__buf_2
xreference_pfd reference vss vss vdd_detector vdd_detector reference_pfd sky130_fd_sc_hd__buf_2
xreference_tdc reference vss vss vdd_detector vdd_detector reference_tdc sky130_fd_sc_hd__buf_2

* bias
* outputs 13 to 15 are spares and go to ground
xbias vdd_tune vss vss vss ibias12 ibias11 ibias10 ibias9 ibias8 ibias7 ibias6 ibias5 ibias4 ibias3 ibias2
+ ibias1 ibias0 vdd_tune vss bias

xsynthesizer coil_p coil_n out_p out_n div vtune band3 band2 band1 band0 pstep2 pstep1 pstep0
+ ptap7 ptap6 ptap5 ptap4 ptap3 ptap2 ptap1 ptap0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ mod3 mod2 mod1 mod0 ibias9 ibias10 ibias11 ibias12 vdd_oscillator vdd_buffer vdd_divider vdd_tune vss
+ madrona_synthesizer
xdetector reference_pfd reference_tdc div q cancel6 cancel5 cancel4 cancel3 cancel2 cancel1 cancel0 dither tdc_rst
+ ibias0 ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ibias7 ibias8 vdd_detector vdd_tdc vss madrona_detector
.ends madrona

* oscillator, buffers, divider and tune dac
* the coil's centre tap is the oscillator's supply, outside this cell
.subckt madrona_synthesizer coil_p coil_n out_p out_n div vtune band3 band2 band1 band0 pstep2 pstep1 pstep0
+ ptap7 ptap6 ptap5 ptap4 ptap3 ptap2 ptap1 ptap0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ mod3 mod2 mod1 mod0 ibias_oscillator ibias_output ibias_feed ibias_divider
+ vdd_oscillator vdd_buffer vdd_divider vdd_tune vss
xvco tank_p tank_n coil_p coil_n vtune band3 band2 band1 band0 ptap7 ptap6 ptap5 ptap4 ptap3 ptap2 ptap1 ptap0
+ pstep2 pstep1 pstep0 ibias_oscillator vdd_oscillator vss vco_core
xoutput tank_p tank_n out_p out_n ibias_output vdd_buffer vss cml_buf
xfeed tank_p tank_n clock_p clock_n ibias_feed vdd_buffer vss cml_buf
xdivider clock_p clock_n mod3 mod2 mod1 mod0 div ibias_divider vdd_divider vss divider
xtune code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 vtune vdd_tune vss tune_dac
.ends madrona_synthesizer

* phase detector, pump, cancellation dac and tdc
* the tdc's reset also holds the detector, so the pump moves no charge into a held tdc
.subckt madrona_detector reference_pfd reference_tdc div q cancel6 cancel5 cancel4 cancel3 cancel2 cancel1 cancel0
+ dither tdc_rst ibias_pump ibias_cancel ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ibias7 vdd_detector vdd_tdc vss
xpfd reference_pfd div tdc_rst up upb dn dnb win vdd_detector vss pfd
xpump up upb dn dnb tdc_p tdc_n ibias_pump vdd_detector vss charge_pump
xcancel cancel6 cancel5 cancel4 cancel3 cancel2 cancel1 cancel0 win tdc_p tdc_n ibias_cancel vdd_detector vss cancel_dac
xtdc tdc_p tdc_n reference_tdc dither tdc_rst q qb ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ibias7 vdd_tdc vss tdc
.ends madrona_detector
