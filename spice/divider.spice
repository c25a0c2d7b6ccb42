.subckt divider clkp clkn mod3 mod2 mod1 mod0 div ibias vdd vss
* bits 2 to 0 are held until the next div edge, because the last cell samples mod3 just before
* that edge. Every bit presented after one div edge then sets the cycle that starts at the next.
xhold2 div mod2 vss vss vdd vdd hold2 sky130_fd_sc_hd__dfxtp_1 $ captures at the div edge, before the logic moves the bits 0.1 ns or more later
xhold1 div mod1 vss vss vdd vdd hold1 sky130_fd_sc_hd__dfxtp_1
xhold0 div mod0 vss vss vdd vdd hold0 sky130_fd_sc_hd__dfxtp_1
* the first cell's swallow loop stays in cml, as cell 1's modulus flip-flop drives its swallow pair
x0 clkp clkn hold0 modin0p modin0n modout0p modout0n out0p out0n ibias vdd vss div_cml23 $ at the oscillator rate
x1 out0p out0n hold1 modout2 modout2_n modin0p modin0n out1p out1n ibias vdd vss div_cml23 $ at half rate
xinvert modout2 vss vss vdd vdd modout2_n sky130_fd_sc_hd__inv_1 $ cell 1's swallow pair wants both polarities
x1c out1p out1n clk2 vdd vss cml2cmos $ rail to rail clock for the tspc cells
x2 clk2 hold2 modout3 modout2 clk3 vdd vss div_tspc23 $ to 0.72 GHz
x3 clk3 mod3 vdd modout3 clk4 vdd vss div_tspc23 $ last cell, its modin held high
xout modout3 vss vss vdd vdd div sky130_fd_sc_hd__clkbuf_2 $ drives the pfd and the logic's clock root
.ends
