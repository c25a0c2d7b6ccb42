v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 400 0 0 {name=p1 lab=up}
C {ipin.sym} -400 440 0 0 {name=p2 lab=upb}
C {ipin.sym} -400 480 0 0 {name=p3 lab=dn}
C {ipin.sym} -400 520 0 0 {name=p4 lab=dnb}
C {iopin.sym} -400 560 0 0 {name=p5 lab=outp}
C {iopin.sym} -400 600 0 0 {name=p6 lab=outn}
C {iopin.sym} -400 640 0 0 {name=p7 lab=ibias}
C {iopin.sym} -400 680 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 720 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=Mreference
L=1
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=2
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 400 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 430 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l4 sig_type=std_logic lab=vss}
T {ibias diode, 10 uA a unit} 60 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=Mpmirror
L=1
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=2
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 370 0 1 {name=l5 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 480 400 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 520 430 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 400 0 1 {name=l8 sig_type=std_logic lab=vss}
T {20 uA into the source diode} 560 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=Mpreference
L=1
W=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=2
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 430 0 1 {name=l9 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 980 400 0 0 {name=l10 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1020 370 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 400 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {source diode, 10 uA a unit} 1060 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=Mncascodefeed
L=1
W=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 430 0 1 {name=l13 sig_type=std_logic lab=ncascode}
C {lab_pin.sym} 1480 400 0 0 {name=l14 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1520 370 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 400 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {10 uA for the sink cascode bias} 1560 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=Mncascodebias
L=2
W=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 370 0 1 {name=l17 sig_type=std_logic lab=ncascode}
C {lab_pin.sym} 1980 400 0 0 {name=l18 sig_type=std_logic lab=ncascode}
C {lab_pin.sym} 2020 430 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 400 0 1 {name=l20 sig_type=std_logic lab=vss}
T {weak diode, gate one overdrive above the unit} 2060 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 400 0 0 {name=Mpcascodefeed
L=1
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2520 370 0 1 {name=l21 sig_type=std_logic lab=pcascode}
C {lab_pin.sym} 2480 400 0 0 {name=l22 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2520 430 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 400 0 1 {name=l24 sig_type=std_logic lab=vss}
T {10 uA for the source cascode bias} 2560 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 400 0 0 {name=Mpcascodebias
L=2
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3020 430 0 1 {name=l25 sig_type=std_logic lab=pcascode}
C {lab_pin.sym} 2980 400 0 0 {name=l26 sig_type=std_logic lab=pcascode}
C {lab_pin.sym} 3020 370 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 400 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {weak diode, gate one overdrive below the unit} 3060 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 400 0 0 {name=Cpbias model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 3500 370 0 1 {name=l29 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 3500 430 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {0.5 pF, keeps switching kicks off the source gates} 3560 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 750 0 0 {name=Cpcascode model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 720 0 1 {name=l31 sig_type=std_logic lab=pcascode}
C {lab_pin.sym} 0 780 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {0.5 pF, as above for the source cascodes} 60 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 750 0 0 {name=Cncascode model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 720 0 1 {name=l33 sig_type=std_logic lab=ncascode}
C {lab_pin.sym} 500 780 0 1 {name=l34 sig_type=std_logic lab=vss}
T {0.5 pF, as above for the sink cascodes} 560 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 750 0 0 {name=Cibias model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 720 0 1 {name=l35 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1000 780 0 1 {name=l36 sig_type=std_logic lab=vss}
T {0.5 pF, as above for the mirror input} 1060 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 750 0 0 {name=Mupsink
L=1
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=26
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 720 0 1 {name=l37 sig_type=std_logic lab=upsinkdrain}
C {lab_pin.sym} 1480 750 0 0 {name=l38 sig_type=std_logic lab=sinkbias}
C {lab_pin.sym} 1520 780 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 750 0 1 {name=l40 sig_type=std_logic lab=vss}
T {250 uA, 26 units against the two of the diode, whose drain sits higher} 1560 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 750 0 0 {name=Mupsinkcascode
L=0.5
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=26
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 720 0 1 {name=l41 sig_type=std_logic lab=upsinknode}
C {lab_pin.sym} 1980 750 0 0 {name=l42 sig_type=std_logic lab=ncascode}
C {lab_pin.sym} 2020 780 0 1 {name=l43 sig_type=std_logic lab=upsinkdrain}
C {lab_pin.sym} 2020 750 0 1 {name=l44 sig_type=std_logic lab=vss}
T {cascode, keeps the sink drain steady} 2060 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 750 0 0 {name=Mupsource
L=1
W=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=26
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2520 780 0 1 {name=l45 sig_type=std_logic lab=upsourcedrain}
C {lab_pin.sym} 2480 750 0 0 {name=l46 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2520 720 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 750 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {250 uA, 26 units against the two of the diode, whose drain sits higher} 2560 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 750 0 0 {name=Mupsourcecascode
L=0.5
W=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=26
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3020 780 0 1 {name=l49 sig_type=std_logic lab=upsourcenode}
C {lab_pin.sym} 2980 750 0 0 {name=l50 sig_type=std_logic lab=pcascode}
C {lab_pin.sym} 3020 720 0 1 {name=l51 sig_type=std_logic lab=upsourcedrain}
C {lab_pin.sym} 3020 750 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {cascode, 0.3 V headroom at 1.71 V} 3060 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 750 0 0 {name=Mdnsink
L=1
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=26
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3520 720 0 1 {name=l53 sig_type=std_logic lab=dnsinkdrain}
C {lab_pin.sym} 3480 750 0 0 {name=l54 sig_type=std_logic lab=sinkbias}
C {lab_pin.sym} 3520 780 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3520 750 0 1 {name=l56 sig_type=std_logic lab=vss}
T {250 uA, 26 units against the two of the diode, whose drain sits higher} 3560 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=Mdnsinkcascode
L=0.5
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=26
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1070 0 1 {name=l57 sig_type=std_logic lab=dnsinknode}
C {lab_pin.sym} -20 1100 0 0 {name=l58 sig_type=std_logic lab=ncascode}
C {lab_pin.sym} 20 1130 0 1 {name=l59 sig_type=std_logic lab=dnsinkdrain}
C {lab_pin.sym} 20 1100 0 1 {name=l60 sig_type=std_logic lab=vss}
T {cascode, keeps the sink drain steady} 60 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1100 0 0 {name=Mdnsource
L=1
W=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=26
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 1130 0 1 {name=l61 sig_type=std_logic lab=dnsourcedrain}
C {lab_pin.sym} 480 1100 0 0 {name=l62 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 520 1070 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 1100 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {250 uA, 26 units against the two of the diode, whose drain sits higher} 560 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1100 0 0 {name=Mdnsourcecascode
L=0.5
W=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=26
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 1130 0 1 {name=l65 sig_type=std_logic lab=dnsourcenode}
C {lab_pin.sym} 980 1100 0 0 {name=l66 sig_type=std_logic lab=pcascode}
C {lab_pin.sym} 1020 1070 0 1 {name=l67 sig_type=std_logic lab=dnsourcedrain}
C {lab_pin.sym} 1020 1100 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {cascode, 0.3 V headroom at 1.71 V} 1060 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1100 0 0 {name=Muppoutdown
L=0.15
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 1070 0 1 {name=l69 sig_type=std_logic lab=uppout}
C {lab_pin.sym} 1480 1100 0 0 {name=l70 sig_type=std_logic lab=up}
C {lab_pin.sym} 1520 1130 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1100 0 1 {name=l72 sig_type=std_logic lab=vss}
T {strong, fast fall} 1560 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1100 0 0 {name=Muppoutup
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 1130 0 1 {name=l73 sig_type=std_logic lab=uppout}
C {lab_pin.sym} 1980 1100 0 0 {name=l74 sig_type=std_logic lab=up}
C {lab_pin.sym} 2020 1070 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 1100 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {weak, slow rise} 2060 1120 0 0 0.2 0.2 {}
C {capa.sym} 2500 1100 0 0 {name=Cuppout
m=1
value=3f}
C {lab_pin.sym} 2500 1070 0 1 {name=l77 sig_type=std_logic lab=uppout}
C {lab_pin.sym} 2500 1130 0 1 {name=l78 sig_type=std_logic lab=vss}
T {wire load} 2560 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1100 0 0 {name=Muppdummydown
L=0.15
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3020 1070 0 1 {name=l79 sig_type=std_logic lab=uppdummy}
C {lab_pin.sym} 2980 1100 0 0 {name=l80 sig_type=std_logic lab=upb}
C {lab_pin.sym} 3020 1130 0 1 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 1100 0 1 {name=l82 sig_type=std_logic lab=vss}
T {strong, fast fall} 3060 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 1100 0 0 {name=Muppdummyup
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3520 1130 0 1 {name=l83 sig_type=std_logic lab=uppdummy}
C {lab_pin.sym} 3480 1100 0 0 {name=l84 sig_type=std_logic lab=upb}
C {lab_pin.sym} 3520 1070 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3520 1100 0 1 {name=l86 sig_type=std_logic lab=vdd}
T {weak, slow rise} 3560 1120 0 0 0.2 0.2 {}
C {capa.sym} 0 1450 0 0 {name=Cuppdummy
m=1
value=3f}
C {lab_pin.sym} 0 1420 0 1 {name=l87 sig_type=std_logic lab=uppdummy}
C {lab_pin.sym} 0 1480 0 1 {name=l88 sig_type=std_logic lab=vss}
T {wire load} 60 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1450 0 0 {name=Mupnoutdown
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 1420 0 1 {name=l89 sig_type=std_logic lab=upnout}
C {lab_pin.sym} 480 1450 0 0 {name=l90 sig_type=std_logic lab=upb}
C {lab_pin.sym} 520 1480 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 1450 0 1 {name=l92 sig_type=std_logic lab=vss}
T {weak, slow fall} 560 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1450 0 0 {name=Mupnoutup
L=0.15
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 1480 0 1 {name=l93 sig_type=std_logic lab=upnout}
C {lab_pin.sym} 980 1450 0 0 {name=l94 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1020 1420 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 1450 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {strong, fast rise} 1060 1470 0 0 0.2 0.2 {}
C {capa.sym} 1500 1450 0 0 {name=Cupnout
m=1
value=3f}
C {lab_pin.sym} 1500 1420 0 1 {name=l97 sig_type=std_logic lab=upnout}
C {lab_pin.sym} 1500 1480 0 1 {name=l98 sig_type=std_logic lab=vss}
T {wire load} 1560 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1450 0 0 {name=Mupndummydown
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 1420 0 1 {name=l99 sig_type=std_logic lab=upndummy}
C {lab_pin.sym} 1980 1450 0 0 {name=l100 sig_type=std_logic lab=up}
C {lab_pin.sym} 2020 1480 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1450 0 1 {name=l102 sig_type=std_logic lab=vss}
T {weak, slow fall} 2060 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1450 0 0 {name=Mupndummyup
L=0.15
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2520 1480 0 1 {name=l103 sig_type=std_logic lab=upndummy}
C {lab_pin.sym} 2480 1450 0 0 {name=l104 sig_type=std_logic lab=up}
C {lab_pin.sym} 2520 1420 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 1450 0 1 {name=l106 sig_type=std_logic lab=vdd}
T {strong, fast rise} 2560 1470 0 0 0.2 0.2 {}
C {capa.sym} 3000 1450 0 0 {name=Cupndummy
m=1
value=3f}
C {lab_pin.sym} 3000 1420 0 1 {name=l107 sig_type=std_logic lab=upndummy}
C {lab_pin.sym} 3000 1480 0 1 {name=l108 sig_type=std_logic lab=vss}
T {wire load} 3060 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1450 0 0 {name=Mdnpoutdown
L=0.15
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3520 1420 0 1 {name=l109 sig_type=std_logic lab=dnpout}
C {lab_pin.sym} 3480 1450 0 0 {name=l110 sig_type=std_logic lab=dn}
C {lab_pin.sym} 3520 1480 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3520 1450 0 1 {name=l112 sig_type=std_logic lab=vss}
T {strong, fast fall} 3560 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=Mdnpoutup
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1830 0 1 {name=l113 sig_type=std_logic lab=dnpout}
C {lab_pin.sym} -20 1800 0 0 {name=l114 sig_type=std_logic lab=dn}
C {lab_pin.sym} 20 1770 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1800 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {weak, slow rise} 60 1820 0 0 0.2 0.2 {}
C {capa.sym} 500 1800 0 0 {name=Cdnpout
m=1
value=3f}
C {lab_pin.sym} 500 1770 0 1 {name=l117 sig_type=std_logic lab=dnpout}
C {lab_pin.sym} 500 1830 0 1 {name=l118 sig_type=std_logic lab=vss}
T {wire load} 560 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1800 0 0 {name=Mdnpdummydown
L=0.15
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 1770 0 1 {name=l119 sig_type=std_logic lab=dnpdummy}
C {lab_pin.sym} 980 1800 0 0 {name=l120 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1020 1830 0 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1800 0 1 {name=l122 sig_type=std_logic lab=vss}
T {strong, fast fall} 1060 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1800 0 0 {name=Mdnpdummyup
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 1830 0 1 {name=l123 sig_type=std_logic lab=dnpdummy}
C {lab_pin.sym} 1480 1800 0 0 {name=l124 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1520 1770 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 1800 0 1 {name=l126 sig_type=std_logic lab=vdd}
T {weak, slow rise} 1560 1820 0 0 0.2 0.2 {}
C {capa.sym} 2000 1800 0 0 {name=Cdnpdummy
m=1
value=3f}
C {lab_pin.sym} 2000 1770 0 1 {name=l127 sig_type=std_logic lab=dnpdummy}
C {lab_pin.sym} 2000 1830 0 1 {name=l128 sig_type=std_logic lab=vss}
T {wire load} 2060 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1800 0 0 {name=Mdnnoutdown
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2520 1770 0 1 {name=l129 sig_type=std_logic lab=dnnout}
C {lab_pin.sym} 2480 1800 0 0 {name=l130 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 2520 1830 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 1800 0 1 {name=l132 sig_type=std_logic lab=vss}
T {weak, slow fall} 2560 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1800 0 0 {name=Mdnnoutup
L=0.15
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3020 1830 0 1 {name=l133 sig_type=std_logic lab=dnnout}
C {lab_pin.sym} 2980 1800 0 0 {name=l134 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 3020 1770 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 1800 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {strong, fast rise} 3060 1820 0 0 0.2 0.2 {}
C {capa.sym} 3500 1800 0 0 {name=Cdnnout
m=1
value=3f}
C {lab_pin.sym} 3500 1770 0 1 {name=l137 sig_type=std_logic lab=dnnout}
C {lab_pin.sym} 3500 1830 0 1 {name=l138 sig_type=std_logic lab=vss}
T {wire load} 3560 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2150 0 0 {name=Mdnndummydown
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 2120 0 1 {name=l139 sig_type=std_logic lab=dnndummy}
C {lab_pin.sym} -20 2150 0 0 {name=l140 sig_type=std_logic lab=dn}
C {lab_pin.sym} 20 2180 0 1 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2150 0 1 {name=l142 sig_type=std_logic lab=vss}
T {weak, slow fall} 60 2170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 2150 0 0 {name=Mdnndummyup
L=0.15
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 2180 0 1 {name=l143 sig_type=std_logic lab=dnndummy}
C {lab_pin.sym} 480 2150 0 0 {name=l144 sig_type=std_logic lab=dn}
C {lab_pin.sym} 520 2120 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 2150 0 1 {name=l146 sig_type=std_logic lab=vdd}
T {strong, fast rise} 560 2170 0 0 0.2 0.2 {}
C {capa.sym} 1000 2150 0 0 {name=Cdnndummy
m=1
value=3f}
C {lab_pin.sym} 1000 2120 0 1 {name=l147 sig_type=std_logic lab=dnndummy}
C {lab_pin.sym} 1000 2180 0 1 {name=l148 sig_type=std_logic lab=vss}
T {wire load} 1060 2170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2150 0 0 {name=Mupsourceout
L=0.15
W=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 2180 0 1 {name=l149 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1480 2150 0 0 {name=l150 sig_type=std_logic lab=uppout}
C {lab_pin.sym} 1520 2120 0 1 {name=l151 sig_type=std_logic lab=upsourcenode}
C {lab_pin.sym} 1520 2150 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {0.1 V drop at 250 uA} 1560 2170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2150 0 0 {name=Mupsourcedummy
L=0.15
W=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 2180 0 1 {name=l153 sig_type=std_logic lab=spare}
C {lab_pin.sym} 1980 2150 0 0 {name=l154 sig_type=std_logic lab=uppdummy}
C {lab_pin.sym} 2020 2120 0 1 {name=l155 sig_type=std_logic lab=upsourcenode}
C {lab_pin.sym} 2020 2150 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {matches the output switch} 2060 2170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 2150 0 0 {name=Mupsinkout
L=0.15
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2520 2120 0 1 {name=l157 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2480 2150 0 0 {name=l158 sig_type=std_logic lab=upnout}
C {lab_pin.sym} 2520 2180 0 1 {name=l159 sig_type=std_logic lab=upsinknode}
C {lab_pin.sym} 2520 2150 0 1 {name=l160 sig_type=std_logic lab=vss}
T {0.1 V drop at 250 uA} 2560 2170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2150 0 0 {name=Mupsinkdummy
L=0.15
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3020 2120 0 1 {name=l161 sig_type=std_logic lab=spare}
C {lab_pin.sym} 2980 2150 0 0 {name=l162 sig_type=std_logic lab=upndummy}
C {lab_pin.sym} 3020 2180 0 1 {name=l163 sig_type=std_logic lab=upsinknode}
C {lab_pin.sym} 3020 2150 0 1 {name=l164 sig_type=std_logic lab=vss}
T {matches the output switch} 3060 2170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 2150 0 0 {name=Mdnsourceout
L=0.15
W=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3520 2180 0 1 {name=l165 sig_type=std_logic lab=outn}
C {lab_pin.sym} 3480 2150 0 0 {name=l166 sig_type=std_logic lab=dnpout}
C {lab_pin.sym} 3520 2120 0 1 {name=l167 sig_type=std_logic lab=dnsourcenode}
C {lab_pin.sym} 3520 2150 0 1 {name=l168 sig_type=std_logic lab=vdd}
T {0.1 V drop at 250 uA} 3560 2170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2500 0 0 {name=Mdnsourcedummy
L=0.15
W=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 2530 0 1 {name=l169 sig_type=std_logic lab=spare}
C {lab_pin.sym} -20 2500 0 0 {name=l170 sig_type=std_logic lab=dnpdummy}
C {lab_pin.sym} 20 2470 0 1 {name=l171 sig_type=std_logic lab=dnsourcenode}
C {lab_pin.sym} 20 2500 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {matches the output switch} 60 2520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2500 0 0 {name=Mdnsinkout
L=0.15
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 2470 0 1 {name=l173 sig_type=std_logic lab=outp}
C {lab_pin.sym} 480 2500 0 0 {name=l174 sig_type=std_logic lab=dnnout}
C {lab_pin.sym} 520 2530 0 1 {name=l175 sig_type=std_logic lab=dnsinknode}
C {lab_pin.sym} 520 2500 0 1 {name=l176 sig_type=std_logic lab=vss}
T {0.1 V drop at 250 uA} 560 2520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2500 0 0 {name=Mdnsinkdummy
L=0.15
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 2470 0 1 {name=l177 sig_type=std_logic lab=spare}
C {lab_pin.sym} 980 2500 0 0 {name=l178 sig_type=std_logic lab=dnndummy}
C {lab_pin.sym} 1020 2530 0 1 {name=l179 sig_type=std_logic lab=dnsinknode}
C {lab_pin.sym} 1020 2500 0 1 {name=l180 sig_type=std_logic lab=vss}
T {matches the output switch} 1060 2520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2500 0 0 {name=Mholdup
L=0.5
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 2530 0 1 {name=l181 sig_type=std_logic lab=spare}
C {lab_pin.sym} 1480 2500 0 0 {name=l182 sig_type=std_logic lab=spare}
C {lab_pin.sym} 1520 2470 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 2500 0 1 {name=l184 sig_type=std_logic lab=vdd}
T {self-biased below mid supply, absorbs source and sink mismatch} 1560 2520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2500 0 0 {name=Mholddown
L=0.5
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 2470 0 1 {name=l185 sig_type=std_logic lab=spare}
C {lab_pin.sym} 1980 2500 0 0 {name=l186 sig_type=std_logic lab=spare}
C {lab_pin.sym} 2020 2530 0 1 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 2500 0 1 {name=l188 sig_type=std_logic lab=vss}
T {pairs with the upper holder} 2060 2520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 2500 0 0 {name=Cspare model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 2470 0 1 {name=l189 sig_type=std_logic lab=spare}
C {lab_pin.sym} 2500 2530 0 1 {name=l190 sig_type=std_logic lab=vss}
T {200 fF, holds the dummy node through the switching edges} 2560 2520 0 0 0.2 0.2 {}
C {capa.sym} 3000 2500 0 0 {name=Cupsourcenode
m=1
value=5f}
C {lab_pin.sym} 3000 2470 0 1 {name=l191 sig_type=std_logic lab=upsourcenode}
C {lab_pin.sym} 3000 2530 0 1 {name=l192 sig_type=std_logic lab=vss}
T {wire load} 3060 2520 0 0 0.2 0.2 {}
C {capa.sym} 3500 2500 0 0 {name=Cdnsourcenode
m=1
value=5f}
C {lab_pin.sym} 3500 2470 0 1 {name=l193 sig_type=std_logic lab=dnsourcenode}
C {lab_pin.sym} 3500 2530 0 1 {name=l194 sig_type=std_logic lab=vss}
T {wire load} 3560 2520 0 0 0.2 0.2 {}
C {capa.sym} 0 2850 0 0 {name=Cupsinknode
m=1
value=5f}
C {lab_pin.sym} 0 2820 0 1 {name=l195 sig_type=std_logic lab=upsinknode}
C {lab_pin.sym} 0 2880 0 1 {name=l196 sig_type=std_logic lab=vss}
T {wire load} 60 2870 0 0 0.2 0.2 {}
C {capa.sym} 500 2850 0 0 {name=Cdnsinknode
m=1
value=5f}
C {lab_pin.sym} 500 2820 0 1 {name=l197 sig_type=std_logic lab=dnsinknode}
C {lab_pin.sym} 500 2880 0 1 {name=l198 sig_type=std_logic lab=vss}
T {wire load} 560 2870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3200 0 0 {name=Mcommontail
L=1
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=2
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 3170 0 1 {name=l200 sig_type=std_logic lab=commontail}
C {lab_pin.sym} -20 3200 0 0 {name=l201 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 3230 0 1 {name=l202 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3200 0 1 {name=l203 sig_type=std_logic lab=vss}
T {common-mode loop tail, 20 uA} 60 3220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 3200 0 0 {name=Msensep
L=0.5
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 520 3170 0 1 {name=l204 sig_type=std_logic lab=sensedrain}
C {lab_pin.sym} 480 3200 0 0 {name=l205 sig_type=std_logic lab=outp}
C {lab_pin.sym} 520 3230 0 1 {name=l206 sig_type=std_logic lab=commontail}
C {lab_pin.sym} 520 3200 0 1 {name=l207 sig_type=std_logic lab=vss}
T {output sense, lvt for headroom at 0.9 V} 560 3220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 3200 0 0 {name=Msensen
L=0.5
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1020 3170 0 1 {name=l208 sig_type=std_logic lab=sensedrain}
C {lab_pin.sym} 980 3200 0 0 {name=l209 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1020 3230 0 1 {name=l210 sig_type=std_logic lab=commontail}
C {lab_pin.sym} 1020 3200 0 1 {name=l211 sig_type=std_logic lab=vss}
T {output sense, its gate adds 2 fF to the virtual ground} 1060 3220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 3200 0 0 {name=Mcommonreference
L=0.5
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=2
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1520 3170 0 1 {name=l212 sig_type=std_logic lab=referencedrain}
C {lab_pin.sym} 1480 3200 0 0 {name=l213 sig_type=std_logic lab=reference}
C {lab_pin.sym} 1520 3230 0 1 {name=l214 sig_type=std_logic lab=commontail}
C {lab_pin.sym} 1520 3200 0 1 {name=l215 sig_type=std_logic lab=vss}
T {reference side, the width of both sense devices} 1560 3220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 3200 0 0 {name=Msenseload
L=1
W=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 3230 0 1 {name=l216 sig_type=std_logic lab=sensedrain}
C {lab_pin.sym} 1980 3200 0 0 {name=l217 sig_type=std_logic lab=sensedrain}
C {lab_pin.sym} 2020 3170 0 1 {name=l218 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 3200 0 1 {name=l219 sig_type=std_logic lab=vdd}
T {sense load, 10 uA at balance} 2060 3220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 3200 0 0 {name=Msensemirror
L=1
W=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2520 3230 0 1 {name=l220 sig_type=std_logic lab=sinkbias}
C {lab_pin.sym} 2480 3200 0 0 {name=l221 sig_type=std_logic lab=sensedrain}
C {lab_pin.sym} 2520 3170 0 1 {name=l222 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 3200 0 1 {name=l223 sig_type=std_logic lab=vdd}
T {copies the sense current into the sink diode} 2560 3220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 3200 0 0 {name=Mreferenceload
L=1
W=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3020 3230 0 1 {name=l224 sig_type=std_logic lab=referencedrain}
C {lab_pin.sym} 2980 3200 0 0 {name=l225 sig_type=std_logic lab=referencedrain}
C {lab_pin.sym} 3020 3170 0 1 {name=l226 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 3200 0 1 {name=l227 sig_type=std_logic lab=vdd}
T {matches the sense load} 3060 3220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3550 0 0 {name=Msinkfixed
L=1
W=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 3580 0 1 {name=l228 sig_type=std_logic lab=sinkbias}
C {lab_pin.sym} -20 3550 0 0 {name=l229 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 3520 0 1 {name=l230 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3550 0 1 {name=l231 sig_type=std_logic lab=vdd}
T {fixed 10 uA, half the nominal sink diode current} 60 3570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 3550 0 0 {name=Msinkdiode
L=1
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=2
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 3520 0 1 {name=l232 sig_type=std_logic lab=sinkbias}
C {lab_pin.sym} 480 3550 0 0 {name=l233 sig_type=std_logic lab=sinkbias}
C {lab_pin.sym} 520 3580 0 1 {name=l234 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 3550 0 1 {name=l235 sig_type=std_logic lab=vss}
T {sink diode, as the ibias diode, 10 to 30 uA over the loop range} 560 3570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 3550 0 0 {name=Csinkbias model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 3520 0 1 {name=l236 sig_type=std_logic lab=sinkbias}
C {lab_pin.sym} 1000 3580 0 1 {name=l237 sig_type=std_logic lab=vss}
T {0.5 pF, keeps switching kicks off the sink gates and sets the loop pole} 1060 3570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1500 3550 0 0 {name=Rreferencehigh
W=0.35
L=35
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1500 3520 0 0 {name=l238 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 3580 0 0 {name=l239 sig_type=std_logic lab=reference}
C {lab_pin.sym} 1480 3550 0 0 {name=l240 sig_type=std_logic lab=vss}
T {half supply, 260 kohm} 1560 3570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2000 3550 0 0 {name=Rreferencelow
W=0.35
L=35
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 3520 0 0 {name=l241 sig_type=std_logic lab=reference}
C {lab_pin.sym} 2000 3580 0 0 {name=l242 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 3550 0 0 {name=l243 sig_type=std_logic lab=vss}
T {half supply, 260 kohm} 2060 3570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 3550 0 0 {name=Creference model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 3520 0 1 {name=l244 sig_type=std_logic lab=reference}
C {lab_pin.sym} 2500 3580 0 1 {name=l245 sig_type=std_logic lab=vss}
T {200 fF, filters the reference} 2560 3570 0 0 0.2 0.2 {}
