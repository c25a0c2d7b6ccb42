v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 40 0 0 {name=p2 lab=inn}
C {opin.sym} -200 80 0 0 {name=p3 lab=out}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=Cp model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 70 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 200 130 0 0 {name=l2 sig_type=std_logic lab=gp}
T {coupling, 100 fF against 5 fF of gate} 260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 100 0 0 {name=Rp L=68 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 70 0 0 {name=l3 sig_type=std_logic lab=op1}
C {lab_pin.sym} 600 130 0 0 {name=l4 sig_type=std_logic lab=gp}
C {lab_pin.sym} 580 100 0 1 {name=l5 sig_type=std_logic lab=vss}
T {self bias, 500 kohm keeps the corner near 20 MHz} 660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=Mp1_n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l6 sig_type=std_logic lab=op1}
C {lab_pin.sym} 980 100 0 1 {name=l7 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1020 130 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 100 0 0 {name=l9 sig_type=std_logic lab=vss}
T {self biased gain stage} 1060 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 100 0 0 {name=Mp1_p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 130 0 0 {name=l10 sig_type=std_logic lab=op1}
C {lab_pin.sym} 1380 100 0 1 {name=l11 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1420 70 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 100 0 0 {name=l13 sig_type=std_logic lab=vdd}
T {self biased gain stage} 1460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=Mp2_n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 70 0 0 {name=l14 sig_type=std_logic lab=op2}
C {lab_pin.sym} 1780 100 0 1 {name=l15 sig_type=std_logic lab=op1}
C {lab_pin.sym} 1820 130 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 100 0 0 {name=l17 sig_type=std_logic lab=vss}
T {second gain stage} 1860 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 100 0 0 {name=Mp2_p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 130 0 0 {name=l18 sig_type=std_logic lab=op2}
C {lab_pin.sym} 2180 100 0 1 {name=l19 sig_type=std_logic lab=op1}
C {lab_pin.sym} 2220 70 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 100 0 0 {name=l21 sig_type=std_logic lab=vdd}
T {second gain stage} 2260 140 0 0 0.2 0.2 {}
C {capa.sym} 200 400 0 0 {name=Cp_g m=1 value=1f}
C {lab_pin.sym} 200 370 0 0 {name=l22 sig_type=std_logic lab=gp}
C {lab_pin.sym} 200 430 0 0 {name=l23 sig_type=std_logic lab=vss}
T {wire load} 260 440 0 0 0.2 0.2 {}
C {capa.sym} 600 400 0 0 {name=Cp_1 m=1 value=1f}
C {lab_pin.sym} 600 370 0 0 {name=l24 sig_type=std_logic lab=op1}
C {lab_pin.sym} 600 430 0 0 {name=l25 sig_type=std_logic lab=vss}
T {wire load} 660 440 0 0 0.2 0.2 {}
C {capa.sym} 1000 400 0 0 {name=Cp_2 m=1 value=1f}
C {lab_pin.sym} 1000 370 0 0 {name=l26 sig_type=std_logic lab=op2}
C {lab_pin.sym} 1000 430 0 0 {name=l27 sig_type=std_logic lab=vss}
T {wire load} 1060 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 400 0 0 {name=Cn model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 370 0 0 {name=l28 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1400 430 0 0 {name=l29 sig_type=std_logic lab=gn}
T {coupling, 100 fF against 5 fF of gate} 1460 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 400 0 0 {name=Rn L=68 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 370 0 0 {name=l30 sig_type=std_logic lab=on1}
C {lab_pin.sym} 1800 430 0 0 {name=l31 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1780 400 0 1 {name=l32 sig_type=std_logic lab=vss}
T {self bias, 500 kohm keeps the corner near 20 MHz} 1860 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 400 0 0 {name=Mn1_n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 370 0 0 {name=l33 sig_type=std_logic lab=on1}
C {lab_pin.sym} 2180 400 0 1 {name=l34 sig_type=std_logic lab=gn}
C {lab_pin.sym} 2220 430 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 400 0 0 {name=l36 sig_type=std_logic lab=vss}
T {self biased gain stage} 2260 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 700 0 0 {name=Mn1_p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 730 0 0 {name=l37 sig_type=std_logic lab=on1}
C {lab_pin.sym} 180 700 0 1 {name=l38 sig_type=std_logic lab=gn}
C {lab_pin.sym} 220 670 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 700 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {self biased gain stage} 260 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=Mn2_n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l41 sig_type=std_logic lab=on2}
C {lab_pin.sym} 580 700 0 1 {name=l42 sig_type=std_logic lab=on1}
C {lab_pin.sym} 620 730 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 700 0 0 {name=l44 sig_type=std_logic lab=vss}
T {second gain stage} 660 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 700 0 0 {name=Mn2_p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 730 0 0 {name=l45 sig_type=std_logic lab=on2}
C {lab_pin.sym} 980 700 0 1 {name=l46 sig_type=std_logic lab=on1}
C {lab_pin.sym} 1020 670 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 700 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {second gain stage} 1060 740 0 0 0.2 0.2 {}
C {capa.sym} 1400 700 0 0 {name=Cn_g m=1 value=1f}
C {lab_pin.sym} 1400 670 0 0 {name=l49 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1400 730 0 0 {name=l50 sig_type=std_logic lab=vss}
T {wire load} 1460 740 0 0 0.2 0.2 {}
C {capa.sym} 1800 700 0 0 {name=Cn_1 m=1 value=1f}
C {lab_pin.sym} 1800 670 0 0 {name=l51 sig_type=std_logic lab=on1}
C {lab_pin.sym} 1800 730 0 0 {name=l52 sig_type=std_logic lab=vss}
T {wire load} 1860 740 0 0 0.2 0.2 {}
C {capa.sym} 2200 700 0 0 {name=Cn_2 m=1 value=1f}
C {lab_pin.sym} 2200 670 0 0 {name=l53 sig_type=std_logic lab=on2}
C {lab_pin.sym} 2200 730 0 0 {name=l54 sig_type=std_logic lab=vss}
T {wire load} 2260 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=Mx1_n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l55 sig_type=std_logic lab=on2}
C {lab_pin.sym} 180 1000 0 1 {name=l56 sig_type=std_logic lab=op2}
C {lab_pin.sym} 220 1030 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1000 0 0 {name=l58 sig_type=std_logic lab=vss}
T {weak, aligns the two sides} 260 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=Mx1_p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1030 0 0 {name=l59 sig_type=std_logic lab=on2}
C {lab_pin.sym} 580 1000 0 1 {name=l60 sig_type=std_logic lab=op2}
C {lab_pin.sym} 620 970 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1000 0 0 {name=l62 sig_type=std_logic lab=vdd}
T {weak, aligns the two sides} 660 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=Mx2_n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l63 sig_type=std_logic lab=op2}
C {lab_pin.sym} 980 1000 0 1 {name=l64 sig_type=std_logic lab=on2}
C {lab_pin.sym} 1020 1030 0 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1000 0 0 {name=l66 sig_type=std_logic lab=vss}
T {weak, aligns the two sides} 1060 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1000 0 0 {name=Mx2_p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1030 0 0 {name=l67 sig_type=std_logic lab=op2}
C {lab_pin.sym} 1380 1000 0 1 {name=l68 sig_type=std_logic lab=on2}
C {lab_pin.sym} 1420 970 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1000 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {weak, aligns the two sides} 1460 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=Mo_n L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l71 sig_type=std_logic lab=out}
C {lab_pin.sym} 1780 1000 0 1 {name=l72 sig_type=std_logic lab=on2}
C {lab_pin.sym} 1820 1030 0 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1000 0 0 {name=l74 sig_type=std_logic lab=vss}
T {drives the first tspc clock, about 20 fF} 1860 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1000 0 0 {name=Mo_p L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1030 0 0 {name=l75 sig_type=std_logic lab=out}
C {lab_pin.sym} 2180 1000 0 1 {name=l76 sig_type=std_logic lab=on2}
C {lab_pin.sym} 2220 970 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 1000 0 0 {name=l78 sig_type=std_logic lab=vdd}
T {drives the first tspc clock, about 20 fF} 2260 1040 0 0 0.2 0.2 {}
