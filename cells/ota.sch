v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p0 lab=inp}
C {devices/ipin.sym} -400 40 0 0 {name=p1 lab=inn}
C {devices/opin.sym} -400 80 0 0 {name=p2 lab=outp}
C {devices/opin.sym} -400 120 0 0 {name=p3 lab=outn}
C {devices/ipin.sym} -400 160 0 0 {name=p4 lab=ibias}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 240 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M1
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 70 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 100 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 130 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l4 sig_type=std_logic lab=vss}
T {bias diode, 20 uA in} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M2
L=0.5
W=4
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 70 0 1 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 100 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 320 130 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {tail, 200 uA at 10 times the diode} 340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 100 0 0 {name=M3
L=0.25
W=20
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 70 0 1 {name=l9 sig_type=std_logic lab=drainn}
C {devices/lab_pin.sym} 580 100 0 0 {name=l10 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 620 130 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 100 0 1 {name=l12 sig_type=std_logic lab=vss}
T {input pair, lvt for headroom at 0.9 V common mode} 640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 100 0 0 {name=M4
L=0.25
W=20
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 70 0 1 {name=l13 sig_type=std_logic lab=drainp}
C {devices/lab_pin.sym} 880 100 0 0 {name=l14 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 920 130 0 1 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 920 100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {input pair} 940 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M5
L=0.25
W=16
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l17 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l18 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l19 sig_type=std_logic lab=drainn}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l20 sig_type=std_logic lab=vss}
T {cascode, about 40 dB with the integrator load} 1240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=M6
L=0.25
W=16
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 70 0 1 {name=l21 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l22 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l23 sig_type=std_logic lab=drainp}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l24 sig_type=std_logic lab=vss}
T {cascode} 1540 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M7
L=0.5
W=4
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 430 0 1 {name=l25 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 400 0 0 {name=l26 sig_type=std_logic lab=sensey}
C {devices/lab_pin.sym} 20 370 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 400 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {load, 100 uA at 5 times the sense diode} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=M8
L=0.5
W=4
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 430 0 1 {name=l29 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 280 400 0 0 {name=l30 sig_type=std_logic lab=sensey}
C {devices/lab_pin.sym} 320 370 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 400 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {load} 340 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M9
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 370 0 1 {name=l33 sig_type=std_logic lab=commonx}
C {devices/lab_pin.sym} 580 400 0 0 {name=l34 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 620 430 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 400 0 1 {name=l36 sig_type=std_logic lab=vss}
T {common-mode sense tail, 20 uA} 640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=M10
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 370 0 1 {name=l37 sig_type=std_logic lab=commony}
C {devices/lab_pin.sym} 880 400 0 0 {name=l38 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 920 430 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 400 0 1 {name=l40 sig_type=std_logic lab=vss}
T {common-mode sense tail, 20 uA} 940 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 400 0 0 {name=M11
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l41 sig_type=std_logic lab=sensex}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l42 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l43 sig_type=std_logic lab=commonx}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l44 sig_type=std_logic lab=vss}
T {output sense pair} 1240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 400 0 0 {name=M12
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l45 sig_type=std_logic lab=sensey}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l46 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l47 sig_type=std_logic lab=commonx}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l48 sig_type=std_logic lab=vss}
T {reference side} 1540 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 700 0 0 {name=M13
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 670 0 1 {name=l49 sig_type=std_logic lab=sensex}
C {devices/lab_pin.sym} -20 700 0 0 {name=l50 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 20 730 0 1 {name=l51 sig_type=std_logic lab=commony}
C {devices/lab_pin.sym} 20 700 0 1 {name=l52 sig_type=std_logic lab=vss}
T {output sense pair} 40 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 700 0 0 {name=M14
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 670 0 1 {name=l53 sig_type=std_logic lab=sensey}
C {devices/lab_pin.sym} 280 700 0 0 {name=l54 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 320 730 0 1 {name=l55 sig_type=std_logic lab=commony}
C {devices/lab_pin.sym} 320 700 0 1 {name=l56 sig_type=std_logic lab=vss}
T {reference side} 340 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 700 0 0 {name=M15
L=0.5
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
C {devices/lab_pin.sym} 620 730 0 1 {name=l57 sig_type=std_logic lab=sensex}
C {devices/lab_pin.sym} 580 700 0 0 {name=l58 sig_type=std_logic lab=sensex}
C {devices/lab_pin.sym} 620 670 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 700 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {sense load} 640 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 700 0 0 {name=M16
L=0.5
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
C {devices/lab_pin.sym} 920 730 0 1 {name=l61 sig_type=std_logic lab=sensey}
C {devices/lab_pin.sym} 880 700 0 0 {name=l62 sig_type=std_logic lab=sensey}
C {devices/lab_pin.sym} 920 670 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 700 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {sense diode, sets the load gates} 940 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=M17
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 670 0 1 {name=l65 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l66 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1220 730 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 700 0 1 {name=l68 sig_type=std_logic lab=vss}
T {cascode bias branch, 20 uA} 1240 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 700 0 0 {name=M18
L=0.5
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
C {devices/lab_pin.sym} 1520 730 0 1 {name=l69 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1480 700 0 0 {name=l70 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1520 670 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 700 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {mirror diode} 1540 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M19
L=0.5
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
C {devices/lab_pin.sym} 20 1030 0 1 {name=l73 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l74 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 20 970 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {mirror, 20 uA} 40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=M20
L=2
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
C {devices/lab_pin.sym} 320 970 0 1 {name=l77 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l78 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 320 1030 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1000 0 1 {name=l80 sig_type=std_logic lab=vss}
T {cascode gate near 1.05 V} 340 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 1000 0 0 {name=R1
W=0.35
L=35
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 970 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 1030 0 0 {name=l82 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l83 sig_type=std_logic lab=vss}
T {half supply, 260 kohm} 640 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 1000 0 0 {name=R2
W=0.35
L=35
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 970 0 0 {name=l84 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 900 1030 0 0 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l86 sig_type=std_logic lab=vss}
T {half supply, 260 kohm} 940 1040 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1000 0 0 {name=C1
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 970 0 0 {name=l87 sig_type=std_logic lab=drainn}
C {devices/lab_pin.sym} 1200 1030 0 0 {name=l88 sig_type=std_logic lab=vss}
T {wire load} 1240 1040 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 1000 0 0 {name=C2
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 970 0 0 {name=l89 sig_type=std_logic lab=drainp}
C {devices/lab_pin.sym} 1500 1030 0 0 {name=l90 sig_type=std_logic lab=vss}
T {wire load} 1540 1040 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1300 0 0 {name=C3
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1270 0 0 {name=l91 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l92 sig_type=std_logic lab=vss}
T {wire load} 40 1340 0 0 0.2 0.2 {}
