v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p0 lab=d}
C {devices/ipin.sym} -400 40 0 0 {name=p1 lab=db}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=outp}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=outn}
C {devices/ipin.sym} -400 160 0 0 {name=p4 lab=ibias}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 240 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M1
L=2
W=1
nf=1
mult=10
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
L=2
W=1
nf=1
mult=2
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
T {steered sink, 4 uA} 340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M3
L=2
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 70 0 1 {name=l9 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 580 100 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 620 130 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 100 0 1 {name=l12 sig_type=std_logic lab=vss}
T {source reference, 2 uA} 640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=M4
L=2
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
C {devices/lab_pin.sym} 920 130 0 1 {name=l13 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 880 100 0 0 {name=l14 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 920 70 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 100 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {source diode} 940 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=M5
L=2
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
C {devices/lab_pin.sym} 1220 130 0 1 {name=l17 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l18 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {source, 2 uA} 1240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=M6
L=2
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
C {devices/lab_pin.sym} 1520 130 0 1 {name=l21 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l22 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1520 70 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {source, 2 uA} 1540 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M7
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
C {devices/lab_pin.sym} 20 370 0 1 {name=l25 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 400 0 0 {name=l26 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 20 430 0 1 {name=l27 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 400 0 1 {name=l28 sig_type=std_logic lab=vss}
T {switch, d high draws 2 uA net from outp} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M8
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
C {devices/lab_pin.sym} 320 370 0 1 {name=l29 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 280 400 0 0 {name=l30 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 320 430 0 1 {name=l31 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 400 0 1 {name=l32 sig_type=std_logic lab=vss}
T {switch} 340 440 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 400 0 0 {name=C1
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 370 0 0 {name=l33 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 600 430 0 0 {name=l34 sig_type=std_logic lab=vss}
T {wire load} 640 440 0 0 0.2 0.2 {}
