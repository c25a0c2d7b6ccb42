v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 160 0 0 {name=p5 lab=ibias}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=5 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {pair, switched fully by the tank swing} -60 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=M2 W=5 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {pair, switched fully by the tank swing} 360 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=M3 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {mirror input, 20 uA} 780 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=M4 W=2 L=0.5 nf=1 mult=150 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1280 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {tail, 3 mA} 1200 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1680 0 0 0 {name=R1 L=3 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1680 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 30 0 0 {name=l18 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1660 0 0 0 {name=l19 sig_type=std_logic lab=vss}
T {load, 240 ohm, 0.7 V peak into 150 fF} 1620 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2100 0 0 0 {name=R2 L=3 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 30 0 0 {name=l21 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2080 0 0 0 {name=l22 sig_type=std_logic lab=vss}
T {load, 240 ohm, 0.7 V peak into 150 fF} 2040 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=C1 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l23 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 0 290 0 0 {name=l24 sig_type=std_logic lab=vss}
T {mirror filter} -60 315 0 0 0.2 0.2 {}
C {capa.sym} 420 260 0 0 {name=C2 m=1 value=5f}
C {lab_pin.sym} 420 230 0 0 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 290 0 0 {name=l26 sig_type=std_logic lab=vss}
T {wire load} 360 315 0 0 0.2 0.2 {}
C {capa.sym} 840 260 0 0 {name=C3 m=1 value=10f}
C {lab_pin.sym} 840 230 0 0 {name=l27 sig_type=std_logic lab=outp}
C {lab_pin.sym} 840 290 0 0 {name=l28 sig_type=std_logic lab=vss}
T {wire load} 780 315 0 0 0.2 0.2 {}
C {capa.sym} 1260 260 0 0 {name=C4 m=1 value=10f}
C {lab_pin.sym} 1260 230 0 0 {name=l29 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1260 290 0 0 {name=l30 sig_type=std_logic lab=vss}
T {wire load} 1200 315 0 0 0.2 0.2 {}
