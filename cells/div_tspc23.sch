v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -200 40 0 0 {name=p2 lab=p}
C {ipin.sym} -200 80 0 0 {name=p3 lab=modin}
C {opin.sym} -200 120 0 0 {name=p4 lab=modout}
C {opin.sym} -200 160 0 0 {name=p5 lab=out}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=Ma_n1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l1 sig_type=std_logic lab=x_a}
C {lab_pin.sym} 180 100 0 1 {name=l2 sig_type=std_logic lab=qa}
C {lab_pin.sym} 220 130 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l4 sig_type=std_logic lab=vss}
T {a pull down, 1 um, one of two loads on x} 260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=Ma_n6 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l5 sig_type=std_logic lab=x_a}
C {lab_pin.sym} 580 100 0 1 {name=l6 sig_type=std_logic lab=b}
C {lab_pin.sym} 620 130 0 0 {name=l7 sig_type=std_logic lab=sa}
C {lab_pin.sym} 620 100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {b pull down, 2 um so the pair of two equals one} 660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=Ma_n7 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l9 sig_type=std_logic lab=sa}
C {lab_pin.sym} 980 100 0 1 {name=l10 sig_type=std_logic lab=swallow}
C {lab_pin.sym} 1020 130 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 100 0 0 {name=l12 sig_type=std_logic lab=vss}
T {swallow pull down, 2 um in series with b} 1060 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 100 0 0 {name=Ma_p4 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 130 0 0 {name=l13 sig_type=std_logic lab=ua}
C {lab_pin.sym} 1380 100 0 1 {name=l14 sig_type=std_logic lab=b}
C {lab_pin.sym} 1420 70 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 100 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {b pull up, 4 um, first of a three high stack} 1460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 100 0 0 {name=Ma_p5 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 130 0 0 {name=l17 sig_type=std_logic lab=ua}
C {lab_pin.sym} 1780 100 0 1 {name=l18 sig_type=std_logic lab=swallow}
C {lab_pin.sym} 1820 70 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 100 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {swallow pull up, 4 um, parallel to b} 1860 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 100 0 0 {name=Ma_p6 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 130 0 0 {name=l21 sig_type=std_logic lab=ka}
C {lab_pin.sym} 2180 100 0 1 {name=l22 sig_type=std_logic lab=qa}
C {lab_pin.sym} 2220 70 0 0 {name=l23 sig_type=std_logic lab=ua}
C {lab_pin.sym} 2220 100 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {a pull up, 4 um in the three high stack} 2260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=Ma_p1 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l25 sig_type=std_logic lab=x_a}
C {lab_pin.sym} 180 400 0 1 {name=l26 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 370 0 0 {name=l27 sig_type=std_logic lab=ka}
C {lab_pin.sym} 220 400 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {clock pull up, 4 um, closes the stack within half a period} 260 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=Ma_p2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 430 0 0 {name=l29 sig_type=std_logic lab=y_a}
C {lab_pin.sym} 580 400 0 1 {name=l30 sig_type=std_logic lab=clk}
C {lab_pin.sym} 620 370 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 400 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {precharge, clock low, fills y in half a period} 660 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=Ma_n2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l33 sig_type=std_logic lab=y_a}
C {lab_pin.sym} 980 400 0 1 {name=l34 sig_type=std_logic lab=x_a}
C {lab_pin.sym} 1020 430 0 0 {name=l35 sig_type=std_logic lab=e_a}
C {lab_pin.sym} 1020 400 0 0 {name=l36 sig_type=std_logic lab=vss}
T {evaluate, doubled for the stack} 1060 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=Ma_n3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l37 sig_type=std_logic lab=e_a}
C {lab_pin.sym} 1380 400 0 1 {name=l38 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1420 430 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 400 0 0 {name=l40 sig_type=std_logic lab=vss}
T {evaluate foot, doubled for the stack} 1460 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=Ma_p3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 430 0 0 {name=l41 sig_type=std_logic lab=qa}
C {lab_pin.sym} 1780 400 0 1 {name=l42 sig_type=std_logic lab=y_a}
C {lab_pin.sym} 1820 370 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 400 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {output pull up, drives q and the two gates it feeds} 1860 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 400 0 0 {name=Ma_n4 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 370 0 0 {name=l45 sig_type=std_logic lab=qa}
C {lab_pin.sym} 2180 400 0 1 {name=l46 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2220 430 0 0 {name=l47 sig_type=std_logic lab=h_a}
C {lab_pin.sym} 2220 400 0 0 {name=l48 sig_type=std_logic lab=vss}
T {output stack, clock side, doubled for the stack} 2260 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=Ma_n5 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=l49 sig_type=std_logic lab=h_a}
C {lab_pin.sym} 180 700 0 1 {name=l50 sig_type=std_logic lab=y_a}
C {lab_pin.sym} 220 730 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 700 0 0 {name=l52 sig_type=std_logic lab=vss}
T {output stack, doubled for the stack} 260 740 0 0 0.2 0.2 {}
C {capa.sym} 600 700 0 0 {name=Ca_x m=1 value=0.5f}
C {lab_pin.sym} 600 670 0 0 {name=l53 sig_type=std_logic lab=x_a}
C {lab_pin.sym} 600 730 0 0 {name=l54 sig_type=std_logic lab=vss}
T {wire load} 660 740 0 0 0.2 0.2 {}
C {capa.sym} 1000 700 0 0 {name=Ca_y m=1 value=0.5f}
C {lab_pin.sym} 1000 670 0 0 {name=l55 sig_type=std_logic lab=y_a}
C {lab_pin.sym} 1000 730 0 0 {name=l56 sig_type=std_logic lab=vss}
T {wire load} 1060 740 0 0 0.2 0.2 {}
C {capa.sym} 1400 700 0 0 {name=Ca_q m=1 value=1f}
C {lab_pin.sym} 1400 670 0 0 {name=l57 sig_type=std_logic lab=qa}
C {lab_pin.sym} 1400 730 0 0 {name=l58 sig_type=std_logic lab=vss}
T {wire load} 1460 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 700 0 0 {name=Mb_n1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 670 0 0 {name=l59 sig_type=std_logic lab=x_b}
C {lab_pin.sym} 1780 700 0 1 {name=l60 sig_type=std_logic lab=qa}
C {lab_pin.sym} 1820 730 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 700 0 0 {name=l62 sig_type=std_logic lab=vss}
T {a into b, small, one load} 1860 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 700 0 0 {name=Mb_p4 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 730 0 0 {name=l63 sig_type=std_logic lab=kb}
C {lab_pin.sym} 2180 700 0 1 {name=l64 sig_type=std_logic lab=qa}
C {lab_pin.sym} 2220 670 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 700 0 0 {name=l66 sig_type=std_logic lab=vdd}
T {a into b, small, one load} 2260 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=Mb_p1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1030 0 0 {name=l67 sig_type=std_logic lab=x_b}
C {lab_pin.sym} 180 1000 0 1 {name=l68 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 970 0 0 {name=l69 sig_type=std_logic lab=kb}
C {lab_pin.sym} 220 1000 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {clock pull up, 2 um for a two high stack} 260 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=Mb_p2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1030 0 0 {name=l71 sig_type=std_logic lab=y_b}
C {lab_pin.sym} 580 1000 0 1 {name=l72 sig_type=std_logic lab=clk}
C {lab_pin.sym} 620 970 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1000 0 0 {name=l74 sig_type=std_logic lab=vdd}
T {precharge, clock low, fills y in half a period} 660 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=Mb_n2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l75 sig_type=std_logic lab=y_b}
C {lab_pin.sym} 980 1000 0 1 {name=l76 sig_type=std_logic lab=x_b}
C {lab_pin.sym} 1020 1030 0 0 {name=l77 sig_type=std_logic lab=e_b}
C {lab_pin.sym} 1020 1000 0 0 {name=l78 sig_type=std_logic lab=vss}
T {evaluate, doubled for the stack} 1060 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1000 0 0 {name=Mb_n3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 970 0 0 {name=l79 sig_type=std_logic lab=e_b}
C {lab_pin.sym} 1380 1000 0 1 {name=l80 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1420 1030 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1000 0 0 {name=l82 sig_type=std_logic lab=vss}
T {evaluate foot, doubled for the stack} 1460 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1000 0 0 {name=Mb_p3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1030 0 0 {name=l83 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1780 1000 0 1 {name=l84 sig_type=std_logic lab=y_b}
C {lab_pin.sym} 1820 970 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 1000 0 0 {name=l86 sig_type=std_logic lab=vdd}
T {output pull up, drives q and the two gates it feeds} 1860 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1000 0 0 {name=Mb_n4 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 970 0 0 {name=l87 sig_type=std_logic lab=bn}
C {lab_pin.sym} 2180 1000 0 1 {name=l88 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2220 1030 0 0 {name=l89 sig_type=std_logic lab=h_b}
C {lab_pin.sym} 2220 1000 0 0 {name=l90 sig_type=std_logic lab=vss}
T {output stack, clock side, doubled for the stack} 2260 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1300 0 0 {name=Mb_n5 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1270 0 0 {name=l91 sig_type=std_logic lab=h_b}
C {lab_pin.sym} 180 1300 0 1 {name=l92 sig_type=std_logic lab=y_b}
C {lab_pin.sym} 220 1330 0 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1300 0 0 {name=l94 sig_type=std_logic lab=vss}
T {output stack, doubled for the stack} 260 1340 0 0 0.2 0.2 {}
C {capa.sym} 600 1300 0 0 {name=Cb_x m=1 value=0.5f}
C {lab_pin.sym} 600 1270 0 0 {name=l95 sig_type=std_logic lab=x_b}
C {lab_pin.sym} 600 1330 0 0 {name=l96 sig_type=std_logic lab=vss}
T {wire load} 660 1340 0 0 0.2 0.2 {}
C {capa.sym} 1000 1300 0 0 {name=Cb_y m=1 value=0.5f}
C {lab_pin.sym} 1000 1270 0 0 {name=l97 sig_type=std_logic lab=y_b}
C {lab_pin.sym} 1000 1330 0 0 {name=l98 sig_type=std_logic lab=vss}
T {wire load} 1060 1340 0 0 0.2 0.2 {}
C {capa.sym} 1400 1300 0 0 {name=Cb_q m=1 value=1f}
C {lab_pin.sym} 1400 1270 0 0 {name=l99 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1400 1330 0 0 {name=l100 sig_type=std_logic lab=vss}
T {wire load} 1460 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1300 0 0 {name=Mm_n1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1270 0 0 {name=l101 sig_type=std_logic lab=x_m}
C {lab_pin.sym} 1780 1300 0 1 {name=l102 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1820 1330 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1300 0 0 {name=l104 sig_type=std_logic lab=vss}
T {b inverse pull down, minimum} 1860 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1300 0 0 {name=Mm_n6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1270 0 0 {name=l105 sig_type=std_logic lab=x_m}
C {lab_pin.sym} 2180 1300 0 1 {name=l106 sig_type=std_logic lab=modin_n}
C {lab_pin.sym} 2220 1330 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 1300 0 0 {name=l108 sig_type=std_logic lab=vss}
T {modin inverse pull down, minimum} 2260 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1600 0 0 {name=Mm_p4 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1630 0 0 {name=l109 sig_type=std_logic lab=um}
C {lab_pin.sym} 180 1600 0 1 {name=l110 sig_type=std_logic lab=bn}
C {lab_pin.sym} 220 1570 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1600 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {b inverse pull up, 4 um in a three high stack} 260 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1600 0 0 {name=Mm_p5 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1630 0 0 {name=l113 sig_type=std_logic lab=km}
C {lab_pin.sym} 580 1600 0 1 {name=l114 sig_type=std_logic lab=modin_n}
C {lab_pin.sym} 620 1570 0 0 {name=l115 sig_type=std_logic lab=um}
C {lab_pin.sym} 620 1600 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {modin inverse pull up, 4 um in the stack} 660 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1600 0 0 {name=Mm_p1 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1630 0 0 {name=l117 sig_type=std_logic lab=x_m}
C {lab_pin.sym} 980 1600 0 1 {name=l118 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1020 1570 0 0 {name=l119 sig_type=std_logic lab=km}
C {lab_pin.sym} 1020 1600 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {clock pull up, 4 um, closes the stack within half a period} 1060 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1600 0 0 {name=Mm_p2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1630 0 0 {name=l121 sig_type=std_logic lab=y_m}
C {lab_pin.sym} 1380 1600 0 1 {name=l122 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1420 1570 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1600 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {precharge, clock low, fills y in half a period} 1460 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1600 0 0 {name=Mm_n2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 0 {name=l125 sig_type=std_logic lab=y_m}
C {lab_pin.sym} 1780 1600 0 1 {name=l126 sig_type=std_logic lab=x_m}
C {lab_pin.sym} 1820 1630 0 0 {name=l127 sig_type=std_logic lab=e_m}
C {lab_pin.sym} 1820 1600 0 0 {name=l128 sig_type=std_logic lab=vss}
T {evaluate, doubled for the stack} 1860 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1600 0 0 {name=Mm_n3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1570 0 0 {name=l129 sig_type=std_logic lab=e_m}
C {lab_pin.sym} 2180 1600 0 1 {name=l130 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2220 1630 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 1600 0 0 {name=l132 sig_type=std_logic lab=vss}
T {evaluate foot, doubled for the stack} 2260 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1900 0 0 {name=Mm_p3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1930 0 0 {name=l133 sig_type=std_logic lab=qm}
C {lab_pin.sym} 180 1900 0 1 {name=l134 sig_type=std_logic lab=y_m}
C {lab_pin.sym} 220 1870 0 0 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1900 0 0 {name=l136 sig_type=std_logic lab=vdd}
T {output pull up, drives q and the two gates it feeds} 260 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1900 0 0 {name=Mm_n4 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1870 0 0 {name=l137 sig_type=std_logic lab=qm}
C {lab_pin.sym} 580 1900 0 1 {name=l138 sig_type=std_logic lab=clk}
C {lab_pin.sym} 620 1930 0 0 {name=l139 sig_type=std_logic lab=h_m}
C {lab_pin.sym} 620 1900 0 0 {name=l140 sig_type=std_logic lab=vss}
T {output stack, clock side, doubled for the stack} 660 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1900 0 0 {name=Mm_n5 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1870 0 0 {name=l141 sig_type=std_logic lab=h_m}
C {lab_pin.sym} 980 1900 0 1 {name=l142 sig_type=std_logic lab=y_m}
C {lab_pin.sym} 1020 1930 0 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1900 0 0 {name=l144 sig_type=std_logic lab=vss}
T {output stack, doubled for the stack} 1060 1940 0 0 0.2 0.2 {}
C {capa.sym} 1400 1900 0 0 {name=Cm_x m=1 value=0.5f}
C {lab_pin.sym} 1400 1870 0 0 {name=l145 sig_type=std_logic lab=x_m}
C {lab_pin.sym} 1400 1930 0 0 {name=l146 sig_type=std_logic lab=vss}
T {wire load} 1460 1940 0 0 0.2 0.2 {}
C {capa.sym} 1800 1900 0 0 {name=Cm_y m=1 value=0.5f}
C {lab_pin.sym} 1800 1870 0 0 {name=l147 sig_type=std_logic lab=y_m}
C {lab_pin.sym} 1800 1930 0 0 {name=l148 sig_type=std_logic lab=vss}
T {wire load} 1860 1940 0 0 0.2 0.2 {}
C {capa.sym} 2200 1900 0 0 {name=Cm_q m=1 value=1f}
C {lab_pin.sym} 2200 1870 0 0 {name=l149 sig_type=std_logic lab=qm}
C {lab_pin.sym} 2200 1930 0 0 {name=l150 sig_type=std_logic lab=vss}
T {wire load} 2260 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2200 0 0 {name=Mib_n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2170 0 0 {name=l151 sig_type=std_logic lab=b}
C {lab_pin.sym} 180 2200 0 1 {name=l152 sig_type=std_logic lab=bn}
C {lab_pin.sym} 220 2230 0 0 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 2200 0 0 {name=l154 sig_type=std_logic lab=vss}
T {b for the a gate} 260 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2200 0 0 {name=Mib_p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2230 0 0 {name=l155 sig_type=std_logic lab=b}
C {lab_pin.sym} 580 2200 0 1 {name=l156 sig_type=std_logic lab=bn}
C {lab_pin.sym} 620 2170 0 0 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 2200 0 0 {name=l158 sig_type=std_logic lab=vdd}
T {b for the a gate} 660 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2200 0 0 {name=Mim_n L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2170 0 0 {name=l159 sig_type=std_logic lab=modin_n}
C {lab_pin.sym} 980 2200 0 1 {name=l160 sig_type=std_logic lab=modin}
C {lab_pin.sym} 1020 2230 0 0 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 2200 0 0 {name=l162 sig_type=std_logic lab=vss}
T {modin inverse} 1060 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2200 0 0 {name=Mim_p L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2230 0 0 {name=l163 sig_type=std_logic lab=modin_n}
C {lab_pin.sym} 1380 2200 0 1 {name=l164 sig_type=std_logic lab=modin}
C {lab_pin.sym} 1420 2170 0 0 {name=l165 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 2200 0 0 {name=l166 sig_type=std_logic lab=vdd}
T {modin inverse} 1460 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2200 0 0 {name=Msw_n1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2170 0 0 {name=l167 sig_type=std_logic lab=swallow_n}
C {lab_pin.sym} 1780 2200 0 1 {name=l168 sig_type=std_logic lab=modin}
C {lab_pin.sym} 1820 2230 0 0 {name=l169 sig_type=std_logic lab=sw1}
C {lab_pin.sym} 1820 2200 0 0 {name=l170 sig_type=std_logic lab=vss}
T {swallow nand, minimum, slow path} 1860 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2200 0 0 {name=Msw_n2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 2170 0 0 {name=l171 sig_type=std_logic lab=sw1}
C {lab_pin.sym} 2180 2200 0 1 {name=l172 sig_type=std_logic lab=p}
C {lab_pin.sym} 2220 2230 0 0 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 2200 0 0 {name=l174 sig_type=std_logic lab=vss}
T {swallow nand, minimum, slow path} 2260 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2500 0 0 {name=Msw_p1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2530 0 0 {name=l175 sig_type=std_logic lab=swallow_n}
C {lab_pin.sym} 180 2500 0 1 {name=l176 sig_type=std_logic lab=modin}
C {lab_pin.sym} 220 2470 0 0 {name=l177 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 2500 0 0 {name=l178 sig_type=std_logic lab=vdd}
T {swallow nand, minimum, slow path} 260 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2500 0 0 {name=Msw_p2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2530 0 0 {name=l179 sig_type=std_logic lab=swallow_n}
C {lab_pin.sym} 580 2500 0 1 {name=l180 sig_type=std_logic lab=p}
C {lab_pin.sym} 620 2470 0 0 {name=l181 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 2500 0 0 {name=l182 sig_type=std_logic lab=vdd}
T {swallow nand, minimum, slow path} 660 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2500 0 0 {name=Misw_n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2470 0 0 {name=l183 sig_type=std_logic lab=swallow}
C {lab_pin.sym} 980 2500 0 1 {name=l184 sig_type=std_logic lab=swallow_n}
C {lab_pin.sym} 1020 2530 0 0 {name=l185 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 2500 0 0 {name=l186 sig_type=std_logic lab=vss}
T {swallow drive} 1060 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2500 0 0 {name=Misw_p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2530 0 0 {name=l187 sig_type=std_logic lab=swallow}
C {lab_pin.sym} 1380 2500 0 1 {name=l188 sig_type=std_logic lab=swallow_n}
C {lab_pin.sym} 1420 2470 0 0 {name=l189 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 2500 0 0 {name=l190 sig_type=std_logic lab=vdd}
T {swallow drive} 1460 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2500 0 0 {name=Moa1_n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2470 0 0 {name=l191 sig_type=std_logic lab=qa_n}
C {lab_pin.sym} 1780 2500 0 1 {name=l192 sig_type=std_logic lab=qa}
C {lab_pin.sym} 1820 2530 0 0 {name=l193 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 2500 0 0 {name=l194 sig_type=std_logic lab=vss}
T {output buffer, first} 1860 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 2500 0 0 {name=Moa1_p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 2530 0 0 {name=l195 sig_type=std_logic lab=qa_n}
C {lab_pin.sym} 2180 2500 0 1 {name=l196 sig_type=std_logic lab=qa}
C {lab_pin.sym} 2220 2470 0 0 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 2500 0 0 {name=l198 sig_type=std_logic lab=vdd}
T {output buffer, first} 2260 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2800 0 0 {name=Moa2_n L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2770 0 0 {name=l199 sig_type=std_logic lab=out}
C {lab_pin.sym} 180 2800 0 1 {name=l200 sig_type=std_logic lab=qa_n}
C {lab_pin.sym} 220 2830 0 0 {name=l201 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 2800 0 0 {name=l202 sig_type=std_logic lab=vss}
T {drives the next cell clock, about 20 fF} 260 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2800 0 0 {name=Moa2_p L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2830 0 0 {name=l203 sig_type=std_logic lab=out}
C {lab_pin.sym} 580 2800 0 1 {name=l204 sig_type=std_logic lab=qa_n}
C {lab_pin.sym} 620 2770 0 0 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 2800 0 0 {name=l206 sig_type=std_logic lab=vdd}
T {drives the next cell clock, about 20 fF} 660 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2800 0 0 {name=Mom1_n L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2770 0 0 {name=l207 sig_type=std_logic lab=qm_n}
C {lab_pin.sym} 980 2800 0 1 {name=l208 sig_type=std_logic lab=qm}
C {lab_pin.sym} 1020 2830 0 0 {name=l209 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 2800 0 0 {name=l210 sig_type=std_logic lab=vss}
T {modout buffer, first} 1060 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2800 0 0 {name=Mom1_p L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2830 0 0 {name=l211 sig_type=std_logic lab=qm_n}
C {lab_pin.sym} 1380 2800 0 1 {name=l212 sig_type=std_logic lab=qm}
C {lab_pin.sym} 1420 2770 0 0 {name=l213 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 2800 0 0 {name=l214 sig_type=std_logic lab=vdd}
T {modout buffer, first} 1460 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2800 0 0 {name=Mom2_n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2770 0 0 {name=l215 sig_type=std_logic lab=modout}
C {lab_pin.sym} 1780 2800 0 1 {name=l216 sig_type=std_logic lab=qm_n}
C {lab_pin.sym} 1820 2830 0 0 {name=l217 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 2800 0 0 {name=l218 sig_type=std_logic lab=vss}
T {drives the previous cell swallow gate} 1860 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 2800 0 0 {name=Mom2_p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 2830 0 0 {name=l219 sig_type=std_logic lab=modout}
C {lab_pin.sym} 2180 2800 0 1 {name=l220 sig_type=std_logic lab=qm_n}
C {lab_pin.sym} 2220 2770 0 0 {name=l221 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 2800 0 0 {name=l222 sig_type=std_logic lab=vdd}
T {drives the previous cell swallow gate} 2260 2840 0 0 0.2 0.2 {}
C {capa.sym} 200 3100 0 0 {name=C_b m=1 value=1f}
C {lab_pin.sym} 200 3070 0 0 {name=l223 sig_type=std_logic lab=b}
C {lab_pin.sym} 200 3130 0 0 {name=l224 sig_type=std_logic lab=vss}
T {wire load} 260 3140 0 0 0.2 0.2 {}
C {capa.sym} 600 3100 0 0 {name=C_swallow m=1 value=1f}
C {lab_pin.sym} 600 3070 0 0 {name=l225 sig_type=std_logic lab=swallow}
C {lab_pin.sym} 600 3130 0 0 {name=l226 sig_type=std_logic lab=vss}
T {wire load} 660 3140 0 0 0.2 0.2 {}
C {capa.sym} 1000 3100 0 0 {name=C_qa_n m=1 value=1f}
C {lab_pin.sym} 1000 3070 0 0 {name=l227 sig_type=std_logic lab=qa_n}
C {lab_pin.sym} 1000 3130 0 0 {name=l228 sig_type=std_logic lab=vss}
T {wire load} 1060 3140 0 0 0.2 0.2 {}
C {capa.sym} 1400 3100 0 0 {name=C_qm_n m=1 value=0.5f}
C {lab_pin.sym} 1400 3070 0 0 {name=l229 sig_type=std_logic lab=qm_n}
C {lab_pin.sym} 1400 3130 0 0 {name=l230 sig_type=std_logic lab=vss}
T {wire load} 1460 3140 0 0 0.2 0.2 {}
