.subckt pfd ref div hold up upb dn dnb win vdd vss

* input buffers
* the window has its own buffer and div drives a matching spare one, so that both flip-flops see equal loads and edges
xrefbuf ref vss vss vdd vdd refi sky130_fd_sc_hd__buf_2
xdivbuf div vss vss vdd vdd divi sky130_fd_sc_hd__buf_2
xwinbuf ref vss vss vdd vdd refw sky130_fd_sc_hd__buf_1
xdivspare div vss vss vdd vdd divspare sky130_fd_sc_hd__buf_1
xdivspareload1 divspare vss vss vdd vdd divsparedelay sky130_fd_sc_hd__clkdlybuf4s50_1
xdivspareload2 vss divspare vss vss vdd vdd divsparegate sky130_fd_sc_hd__and2b_1
xdivspareload3 vss divspare vss vss vdd vdd divsparelate sky130_fd_sc_hd__dlxtn_1

* phase flip-flops
* both outputs of the flip-flop are used, so that up and upb leave it within one gate of each other
xupff refi vdd resetb vss vss vdd vdd qup qupb sky130_fd_sc_hd__dfrbp_1
xdnff divi vdd resetb vss vss vdd vdd qdn qdnb sky130_fd_sc_hd__dfrbp_1

* hold, kept to the falling edge after it ends
* the logic ends the tdc's reset just after a rising edge, so a detector let go with it would take a late
* divider edge as the first of the cycle and read it almost a period early. a latch open while the reference
* is low keeps the detector held to the falling edge, so it takes the divider edge nearer its reference edge,
* early or late by up to half a period, and the or gate holds it from the hold's own rise. a flip-flop in its
* place left a latch with no defined state at DC, and the operating point failed at ss_hot
xholdlate hold refw vss vss vdd vdd holdlate sky130_fd_sc_hd__dlxtn_1
xheld hold holdlate vss vss vdd vdd held sky130_fd_sc_hd__or2_1

* delayed reset, and held while held is high
* one delay gate keeps both outputs high for at least 0.15 ns at ff_cold, so the pump has no dead zone
* the hold enters the same and-or-invert gate as the two outputs, so the reset stays one gate and one delay
* each flip-flop reaches the gate through a buffer of its own: the gate's output swings when the trailing
* flip-flop rises, and on a bare output its Miller charge slowed the trailing edge by 5 to 9 ps
xupsense qup vss vss vdd vdd qupsense sky130_fd_sc_hd__buf_1
xdnsense qdn vss vss vdd vdd qdnsense sky130_fd_sc_hd__buf_1
xboth qupsense qdnsense held vss vss vdd vdd both sky130_fd_sc_hd__a21oi_1
xresetdelay both vss vss vdd vdd resetb sky130_fd_sc_hd__dlygate4sd1_1
* spare gate with swapped inputs, so that each buffer drives one A1 and one A2 input
xbothspare qdnsense qupsense held vss vss vdd vdd bothspare sky130_fd_sc_hd__a21oi_1

* switch drivers
xupbuf qup vss vss vdd vdd up sky130_fd_sc_hd__buf_2
xupbbuf qupb vss vss vdd vdd upb sky130_fd_sc_hd__buf_2
xdnbuf qdn vss vss vdd vdd dn sky130_fd_sc_hd__buf_2
xdnbbuf qdnb vss vss vdd vdd dnb sky130_fd_sc_hd__buf_2

* cancellation window
* five clkdlybuf4s50 give about 1.9 ns at tt. dlygate4sd3 stays out, because its 0.42 by 0.5 um hvt pfet
* fails the BSIM4 parameter check at ss and 125 °C, which aborts the analysis
xwindelay1 refw vss vss vdd vdd refd1 sky130_fd_sc_hd__clkdlybuf4s50_1
xwindelay2 refd1 vss vss vdd vdd refd2 sky130_fd_sc_hd__clkdlybuf4s50_1
xwindelay3 refd2 vss vss vdd vdd refd3 sky130_fd_sc_hd__clkdlybuf4s50_1
xwindelay4 refd3 vss vss vdd vdd refd4 sky130_fd_sc_hd__clkdlybuf4s50_1
xwindelay5 refd4 vss vss vdd vdd refd5 sky130_fd_sc_hd__clkdlybuf4s50_1
xwingate refd5 refw vss vss vdd vdd wini sky130_fd_sc_hd__and2b_1
* the window's driver is an and gate of buf_2's strength, so the hold closes it without moving its edges
xwinout held wini vss vss vdd vdd win sky130_fd_sc_hd__and2b_2
.ends
