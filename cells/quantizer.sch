v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p0 lab=inp}
C {devices/ipin.sym} -400 40 0 0 {name=p1 lab=inn}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=dither}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -400 160 0 0 {name=p4 lab=q}
C {devices/opin.sym} -400 200 0 0 {name=p5 lab=qb}
C {devices/ipin.sym} -400 240 0 0 {name=p6 lab=ibias}
C {devices/iopin.sym} -400 280 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 320 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 100 0 0 {name=R1
W=1.41
L=1.41
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 70 0 0 {name=l1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 0 130 0 0 {name=l2 sig_type=std_logic lab=gatep}
C {devices/lab_pin.sym} -20 100 0 0 {name=l3 sig_type=std_logic lab=vss}
T {input resistor, 2 kohm, turns the dither current into 32 mV and lets the kickback settle} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 300 100 0 0 {name=R2
W=1.41
L=1.41
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 70 0 0 {name=l4 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 300 130 0 0 {name=l5 sig_type=std_logic lab=gaten}
C {devices/lab_pin.sym} 280 100 0 0 {name=l6 sig_type=std_logic lab=vss}
T {input resistor, 2 kohm} 340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M1
L=2
W=1
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 70 0 1 {name=l7 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 580 100 0 0 {name=l8 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 620 130 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 100 0 1 {name=l10 sig_type=std_logic lab=vss}
T {bias diode, 20 uA in} 640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M2
L=2
W=1
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 70 0 1 {name=l11 sig_type=std_logic lab=dithertail}
C {devices/lab_pin.sym} 880 100 0 0 {name=l12 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 920 130 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 100 0 1 {name=l14 sig_type=std_logic lab=vss}
T {dither current, 16 uA} 940 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M3
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l15 sig_type=std_logic lab=gaten}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l16 sig_type=std_logic lab=dither}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l17 sig_type=std_logic lab=dithertail}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l18 sig_type=std_logic lab=vss}
T {dither steering} 1240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=M4
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 70 0 1 {name=l19 sig_type=std_logic lab=gatep}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l20 sig_type=std_logic lab=ditherb}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l21 sig_type=std_logic lab=dithertail}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l22 sig_type=std_logic lab=vss}
T {dither steering} 1540 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M5
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=l23 sig_type=std_logic lab=ditherb}
C {devices/lab_pin.sym} -20 400 0 0 {name=l24 sig_type=std_logic lab=dither}
C {devices/lab_pin.sym} 20 430 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l26 sig_type=std_logic lab=vss}
T {dither inverter} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=M6
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 430 0 1 {name=l27 sig_type=std_logic lab=ditherb}
C {devices/lab_pin.sym} 280 400 0 0 {name=l28 sig_type=std_logic lab=dither}
C {devices/lab_pin.sym} 320 370 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 400 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {dither inverter} 340 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M7
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 370 0 1 {name=l31 sig_type=std_logic lab=clockb}
C {devices/lab_pin.sym} 580 400 0 0 {name=l32 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 620 430 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 400 0 1 {name=l34 sig_type=std_logic lab=vss}
T {clock inverter, the latch evaluates while clk is low} 640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=M8
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 430 0 1 {name=l35 sig_type=std_logic lab=clockb}
C {devices/lab_pin.sym} 880 400 0 0 {name=l36 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 920 370 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 400 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {clock inverter} 940 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M9
L=0.15
W=8
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l39 sig_type=std_logic lab=strongtail}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l40 sig_type=std_logic lab=clockb}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l42 sig_type=std_logic lab=vss}
T {evaluate switch} 1240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=M10
L=0.15
W=8
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l43 sig_type=std_logic lab=nodep}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l44 sig_type=std_logic lab=gatep}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l45 sig_type=std_logic lab=strongtail}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l46 sig_type=std_logic lab=vss}
T {input pair} 1540 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=M11
L=0.15
W=8
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 670 0 1 {name=l47 sig_type=std_logic lab=noden}
C {devices/lab_pin.sym} -20 700 0 0 {name=l48 sig_type=std_logic lab=gaten}
C {devices/lab_pin.sym} 20 730 0 1 {name=l49 sig_type=std_logic lab=strongtail}
C {devices/lab_pin.sym} 20 700 0 1 {name=l50 sig_type=std_logic lab=vss}
T {input pair} 40 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=M12
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 670 0 1 {name=l51 sig_type=std_logic lab=latchn}
C {devices/lab_pin.sym} 280 700 0 0 {name=l52 sig_type=std_logic lab=latchp}
C {devices/lab_pin.sym} 320 730 0 1 {name=l53 sig_type=std_logic lab=nodep}
C {devices/lab_pin.sym} 320 700 0 1 {name=l54 sig_type=std_logic lab=vss}
T {regeneration} 340 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=M13
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 670 0 1 {name=l55 sig_type=std_logic lab=latchp}
C {devices/lab_pin.sym} 580 700 0 0 {name=l56 sig_type=std_logic lab=latchn}
C {devices/lab_pin.sym} 620 730 0 1 {name=l57 sig_type=std_logic lab=noden}
C {devices/lab_pin.sym} 620 700 0 1 {name=l58 sig_type=std_logic lab=vss}
T {regeneration} 640 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 700 0 0 {name=M14
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 730 0 1 {name=l59 sig_type=std_logic lab=latchn}
C {devices/lab_pin.sym} 880 700 0 0 {name=l60 sig_type=std_logic lab=latchp}
C {devices/lab_pin.sym} 920 670 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 700 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {regeneration} 940 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 700 0 0 {name=M15
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 730 0 1 {name=l63 sig_type=std_logic lab=latchp}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l64 sig_type=std_logic lab=latchn}
C {devices/lab_pin.sym} 1220 670 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 700 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {regeneration} 1240 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 700 0 0 {name=M16
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 730 0 1 {name=l67 sig_type=std_logic lab=latchn}
C {devices/lab_pin.sym} 1480 700 0 0 {name=l68 sig_type=std_logic lab=clockb}
C {devices/lab_pin.sym} 1520 670 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 700 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {precharge} 1540 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M17
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l71 sig_type=std_logic lab=latchp}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l72 sig_type=std_logic lab=clockb}
C {devices/lab_pin.sym} 20 970 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {precharge} 40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=M18
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1030 0 1 {name=l75 sig_type=std_logic lab=nodep}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l76 sig_type=std_logic lab=clockb}
C {devices/lab_pin.sym} 320 970 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 1000 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {precharge} 340 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=M19
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l79 sig_type=std_logic lab=noden}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l80 sig_type=std_logic lab=clockb}
C {devices/lab_pin.sym} 620 970 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {precharge} 640 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=M20
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 970 0 1 {name=l83 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l84 sig_type=std_logic lab=latchn}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l85 sig_type=std_logic lab=stackp}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l86 sig_type=std_logic lab=vss}
T {set side} 940 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=M21
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l87 sig_type=std_logic lab=stackp}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l88 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l90 sig_type=std_logic lab=vss}
T {set side} 1240 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1000 0 0 {name=M22
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 1030 0 1 {name=l91 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l92 sig_type=std_logic lab=latchn}
C {devices/lab_pin.sym} 1520 970 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 1000 0 1 {name=l94 sig_type=std_logic lab=vdd}
T {set side} 1540 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=M23
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l95 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l96 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l98 sig_type=std_logic lab=vdd}
T {set side} 40 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1300 0 0 {name=M24
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1270 0 1 {name=l99 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l100 sig_type=std_logic lab=latchp}
C {devices/lab_pin.sym} 320 1330 0 1 {name=l101 sig_type=std_logic lab=stackn}
C {devices/lab_pin.sym} 320 1300 0 1 {name=l102 sig_type=std_logic lab=vss}
T {reset side} 340 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1300 0 0 {name=M25
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1270 0 1 {name=l103 sig_type=std_logic lab=stackn}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l104 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 620 1330 0 1 {name=l105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1300 0 1 {name=l106 sig_type=std_logic lab=vss}
T {reset side} 640 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1300 0 0 {name=M26
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1330 0 1 {name=l107 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l108 sig_type=std_logic lab=latchp}
C {devices/lab_pin.sym} 920 1270 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 1300 0 1 {name=l110 sig_type=std_logic lab=vdd}
T {reset side} 940 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1300 0 0 {name=M27
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1330 0 1 {name=l111 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l112 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1220 1270 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 1300 0 1 {name=l114 sig_type=std_logic lab=vdd}
T {reset side} 1240 1340 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 1300 0 0 {name=C1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 1270 0 0 {name=l115 sig_type=std_logic lab=gatep}
C {devices/lab_pin.sym} 1500 1330 0 0 {name=l116 sig_type=std_logic lab=vss}
T {wire load} 1540 1340 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1600 0 0 {name=C2
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l117 sig_type=std_logic lab=gaten}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l118 sig_type=std_logic lab=vss}
T {wire load} 40 1640 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 1600 0 0 {name=C3
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 1570 0 0 {name=l119 sig_type=std_logic lab=latchp}
C {devices/lab_pin.sym} 300 1630 0 0 {name=l120 sig_type=std_logic lab=vss}
T {wire load} 340 1640 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 1600 0 0 {name=C4
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 1570 0 0 {name=l121 sig_type=std_logic lab=latchn}
C {devices/lab_pin.sym} 600 1630 0 0 {name=l122 sig_type=std_logic lab=vss}
T {wire load} 640 1640 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 1600 0 0 {name=C7
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 1570 0 0 {name=l123 sig_type=std_logic lab=clockb}
C {devices/lab_pin.sym} 900 1630 0 0 {name=l124 sig_type=std_logic lab=vss}
T {wire load} 940 1640 0 0 0.2 0.2 {}
