v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=clkp}
C {ipin.sym} -200 40 0 0 {name=p2 lab=clkn}
C {ipin.sym} -200 80 0 0 {name=p3 lab=p}
C {ipin.sym} -200 120 0 0 {name=p4 lab=modin}
C {opin.sym} -200 160 0 0 {name=p5 lab=modout}
C {opin.sym} -200 200 0 0 {name=p6 lab=outp}
C {opin.sym} -200 240 0 0 {name=p7 lab=outn}
C {ipin.sym} -200 280 0 0 {name=p8 lab=ibias}
C {iopin.sym} -200 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -200 360 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 100 0 0 {name=Rbias L=16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 70 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 200 130 0 0 {name=l2 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 180 100 0 1 {name=l3 sig_type=std_logic lab=vss}
T {20 kohm, lifts the clock bias 0.4 V above the diode} 260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=Mbias L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l4 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 580 100 0 1 {name=l5 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 620 130 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=l7 sig_type=std_logic lab=vss}
T {diode, long channel for mirror accuracy at 20 uA} 660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 100 0 0 {name=Cbias model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 70 0 0 {name=l8 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1000 130 0 0 {name=l9 sig_type=std_logic lab=vss}
T {holds the clock bias quiet, 200 fF} 1060 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 100 0 0 {name=Cclkp model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 70 0 0 {name=l10 sig_type=std_logic lab=clkp}
C {lab_pin.sym} 1400 130 0 0 {name=l11 sig_type=std_logic lab=ckp}
T {coupling, 400 fF against 45 fF of clock gates} 1460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 100 0 0 {name=Rclkp L=16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 70 0 0 {name=l12 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1800 130 0 0 {name=l13 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1780 100 0 1 {name=l14 sig_type=std_logic lab=vss}
T {bias feed, corner near 20 MHz} 1860 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 100 0 0 {name=Cclkn model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 70 0 0 {name=l15 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 2200 130 0 0 {name=l16 sig_type=std_logic lab=ckn}
T {coupling, 400 fF against 45 fF of clock gates} 2260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 400 0 0 {name=Rclkn L=16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 370 0 0 {name=l17 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 200 430 0 0 {name=l18 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 180 400 0 1 {name=l19 sig_type=std_logic lab=vss}
T {bias feed, corner near 20 MHz} 260 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=Mta_m L=0.5 W=2 nf=1 mult=12 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l20 sig_type=std_logic lab=ta_m}
C {lab_pin.sym} 580 400 0 1 {name=l21 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 620 430 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l23 sig_type=std_logic lab=vss}
T {tail, twelve diode units give 240 uA} 660 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=Mta_s L=0.5 W=2 nf=1 mult=12 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l24 sig_type=std_logic lab=ta_s}
C {lab_pin.sym} 980 400 0 1 {name=l25 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1020 430 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=l27 sig_type=std_logic lab=vss}
T {tail, twelve diode units give 240 uA} 1060 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=Mtb_m L=0.5 W=2 nf=1 mult=12 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l28 sig_type=std_logic lab=tb_m}
C {lab_pin.sym} 1380 400 0 1 {name=l29 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1420 430 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 400 0 0 {name=l31 sig_type=std_logic lab=vss}
T {tail, twelve diode units give 240 uA} 1460 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=Mtb_s L=0.5 W=2 nf=1 mult=12 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l32 sig_type=std_logic lab=tb_s}
C {lab_pin.sym} 1780 400 0 1 {name=l33 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1820 430 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 400 0 0 {name=l35 sig_type=std_logic lab=vss}
T {tail, twelve diode units give 240 uA} 1860 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 400 0 0 {name=Mtm_m L=0.5 W=2 nf=1 mult=12 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 370 0 0 {name=l36 sig_type=std_logic lab=tm_m}
C {lab_pin.sym} 2180 400 0 1 {name=l37 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 2220 430 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 400 0 0 {name=l39 sig_type=std_logic lab=vss}
T {tail, twelve diode units give 240 uA} 2260 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=Mtm_s L=0.5 W=2 nf=1 mult=12 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=l40 sig_type=std_logic lab=tm_s}
C {lab_pin.sym} 180 700 0 1 {name=l41 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 220 730 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 700 0 0 {name=l43 sig_type=std_logic lab=vss}
T {tail, twelve diode units give 240 uA} 260 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=Mam_ck L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l44 sig_type=std_logic lab=a_am}
C {lab_pin.sym} 580 700 0 1 {name=l45 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 620 730 0 0 {name=l46 sig_type=std_logic lab=ta_m}
C {lab_pin.sym} 620 700 0 0 {name=l47 sig_type=std_logic lab=vss}
T {clock pair, steers the tail fully at 0.2 V} 660 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 700 0 0 {name=Mam_ckb L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 670 0 0 {name=l48 sig_type=std_logic lab=h_am}
C {lab_pin.sym} 980 700 0 1 {name=l49 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1020 730 0 0 {name=l50 sig_type=std_logic lab=ta_m}
C {lab_pin.sym} 1020 700 0 0 {name=l51 sig_type=std_logic lab=vss}
T {clock pair, hold side, same as the track side} 1060 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 700 0 0 {name=Mam_a L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 670 0 0 {name=l52 sig_type=std_logic lab=ma}
C {lab_pin.sym} 1380 700 0 1 {name=l53 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1420 730 0 0 {name=l54 sig_type=std_logic lab=a_am}
C {lab_pin.sym} 1420 700 0 0 {name=l55 sig_type=std_logic lab=vss}
T {or side, a, same as a data device} 1460 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 700 0 0 {name=Mam_b L=0.15 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 670 0 0 {name=l56 sig_type=std_logic lab=ma}
C {lab_pin.sym} 1780 700 0 1 {name=l57 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1820 730 0 0 {name=l58 sig_type=std_logic lab=am1}
C {lab_pin.sym} 1820 700 0 0 {name=l59 sig_type=std_logic lab=vss}
T {or side, b, doubled for the switch} 1860 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 700 0 0 {name=Mam_s L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 670 0 0 {name=l60 sig_type=std_logic lab=am1}
C {lab_pin.sym} 2180 700 0 1 {name=l61 sig_type=std_logic lab=swallow}
C {lab_pin.sym} 2220 730 0 0 {name=l62 sig_type=std_logic lab=a_am}
C {lab_pin.sym} 2220 700 0 0 {name=l63 sig_type=std_logic lab=vss}
T {swallow switch, full cmos swing, 4 um for a small drop} 2260 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=Mam_an L=0.15 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l64 sig_type=std_logic lab=man}
C {lab_pin.sym} 180 1000 0 1 {name=l65 sig_type=std_logic lab=outn}
C {lab_pin.sym} 220 1030 0 0 {name=l66 sig_type=std_logic lab=am2}
C {lab_pin.sym} 220 1000 0 0 {name=l67 sig_type=std_logic lab=vss}
T {nor side, a inverse, doubled for the stack} 260 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=Mam_bn L=0.15 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l68 sig_type=std_logic lab=am2}
C {lab_pin.sym} 580 1000 0 1 {name=l69 sig_type=std_logic lab=bn}
C {lab_pin.sym} 620 1030 0 0 {name=l70 sig_type=std_logic lab=a_am}
C {lab_pin.sym} 620 1000 0 0 {name=l71 sig_type=std_logic lab=vss}
T {nor side, b inverse, doubled for the stack} 660 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=Mam_sn L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l72 sig_type=std_logic lab=am2}
C {lab_pin.sym} 980 1000 0 1 {name=l73 sig_type=std_logic lab=swallow_n}
C {lab_pin.sym} 1020 1030 0 0 {name=l74 sig_type=std_logic lab=a_am}
C {lab_pin.sym} 1020 1000 0 0 {name=l75 sig_type=std_logic lab=vss}
T {swallow inverse switch, 4 um for a small drop} 1060 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1000 0 0 {name=Mam_x1 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 970 0 0 {name=l76 sig_type=std_logic lab=man}
C {lab_pin.sym} 1380 1000 0 1 {name=l77 sig_type=std_logic lab=ma}
C {lab_pin.sym} 1420 1030 0 0 {name=l78 sig_type=std_logic lab=h_am}
C {lab_pin.sym} 1420 1000 0 0 {name=l79 sig_type=std_logic lab=vss}
T {cross pair, 3 um keeps the loop gain above 1} 1460 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=Mam_x2 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l80 sig_type=std_logic lab=ma}
C {lab_pin.sym} 1780 1000 0 1 {name=l81 sig_type=std_logic lab=man}
C {lab_pin.sym} 1820 1030 0 0 {name=l82 sig_type=std_logic lab=h_am}
C {lab_pin.sym} 1820 1000 0 0 {name=l83 sig_type=std_logic lab=vss}
T {cross pair, matched} 1860 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 1000 0 0 {name=Ram_1 L=1.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 970 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2200 1030 0 0 {name=l85 sig_type=std_logic lab=ma}
C {lab_pin.sym} 2180 1000 0 1 {name=l86 sig_type=std_logic lab=vss}
T {load, 1.6 kohm, 0.4 V swing at 240 uA} 2260 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 1300 0 0 {name=Ram_2 L=1.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 1270 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 1330 0 0 {name=l88 sig_type=std_logic lab=man}
C {lab_pin.sym} 180 1300 0 1 {name=l89 sig_type=std_logic lab=vss}
T {load, matched} 260 1340 0 0 0.2 0.2 {}
C {capa.sym} 600 1300 0 0 {name=Cam_q m=1 value=2f}
C {lab_pin.sym} 600 1270 0 0 {name=l90 sig_type=std_logic lab=ma}
C {lab_pin.sym} 600 1330 0 0 {name=l91 sig_type=std_logic lab=vss}
T {wire load} 660 1340 0 0 0.2 0.2 {}
C {capa.sym} 1000 1300 0 0 {name=Cam_qn m=1 value=2f}
C {lab_pin.sym} 1000 1270 0 0 {name=l92 sig_type=std_logic lab=man}
C {lab_pin.sym} 1000 1330 0 0 {name=l93 sig_type=std_logic lab=vss}
T {wire load} 1060 1340 0 0 0.2 0.2 {}
C {capa.sym} 1400 1300 0 0 {name=Cam_a m=1 value=1f}
C {lab_pin.sym} 1400 1270 0 0 {name=l94 sig_type=std_logic lab=a_am}
C {lab_pin.sym} 1400 1330 0 0 {name=l95 sig_type=std_logic lab=vss}
T {wire load} 1460 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1300 0 0 {name=Mas_ck L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1270 0 0 {name=l96 sig_type=std_logic lab=a_as}
C {lab_pin.sym} 1780 1300 0 1 {name=l97 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1820 1330 0 0 {name=l98 sig_type=std_logic lab=ta_s}
C {lab_pin.sym} 1820 1300 0 0 {name=l99 sig_type=std_logic lab=vss}
T {clock pair, steers the tail fully at 0.2 V} 1860 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1300 0 0 {name=Mas_ckb L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1270 0 0 {name=l100 sig_type=std_logic lab=h_as}
C {lab_pin.sym} 2180 1300 0 1 {name=l101 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 2220 1330 0 0 {name=l102 sig_type=std_logic lab=ta_s}
C {lab_pin.sym} 2220 1300 0 0 {name=l103 sig_type=std_logic lab=vss}
T {clock pair, hold side, same as the track side} 2260 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1600 0 0 {name=Mas_d1 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1570 0 0 {name=l104 sig_type=std_logic lab=outn}
C {lab_pin.sym} 180 1600 0 1 {name=l105 sig_type=std_logic lab=ma}
C {lab_pin.sym} 220 1630 0 0 {name=l106 sig_type=std_logic lab=a_as}
C {lab_pin.sym} 220 1600 0 0 {name=l107 sig_type=std_logic lab=vss}
T {data pair, 5 um gives a gain near 3 at 240 uA} 260 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1600 0 0 {name=Mas_d2 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=l108 sig_type=std_logic lab=outp}
C {lab_pin.sym} 580 1600 0 1 {name=l109 sig_type=std_logic lab=man}
C {lab_pin.sym} 620 1630 0 0 {name=l110 sig_type=std_logic lab=a_as}
C {lab_pin.sym} 620 1600 0 0 {name=l111 sig_type=std_logic lab=vss}
T {data pair, 5 um gives a gain near 3 at 240 uA} 660 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1600 0 0 {name=Mas_x1 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 0 {name=l112 sig_type=std_logic lab=outn}
C {lab_pin.sym} 980 1600 0 1 {name=l113 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1020 1630 0 0 {name=l114 sig_type=std_logic lab=h_as}
C {lab_pin.sym} 1020 1600 0 0 {name=l115 sig_type=std_logic lab=vss}
T {cross pair, 3 um keeps the loop gain above 1} 1060 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1600 0 0 {name=Mas_x2 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 0 {name=l116 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1380 1600 0 1 {name=l117 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1420 1630 0 0 {name=l118 sig_type=std_logic lab=h_as}
C {lab_pin.sym} 1420 1600 0 0 {name=l119 sig_type=std_logic lab=vss}
T {cross pair, matched} 1460 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 1600 0 0 {name=Ras_1 L=1.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1570 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 1630 0 0 {name=l121 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1780 1600 0 1 {name=l122 sig_type=std_logic lab=vss}
T {load, 1.6 kohm, 0.4 V swing at 240 uA} 1860 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 1600 0 0 {name=Ras_2 L=1.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 1570 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2200 1630 0 0 {name=l124 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2180 1600 0 1 {name=l125 sig_type=std_logic lab=vss}
T {load, matched} 2260 1640 0 0 0.2 0.2 {}
C {capa.sym} 200 1900 0 0 {name=Cas_q m=1 value=2f}
C {lab_pin.sym} 200 1870 0 0 {name=l126 sig_type=std_logic lab=outp}
C {lab_pin.sym} 200 1930 0 0 {name=l127 sig_type=std_logic lab=vss}
T {wire load} 260 1940 0 0 0.2 0.2 {}
C {capa.sym} 600 1900 0 0 {name=Cas_qn m=1 value=2f}
C {lab_pin.sym} 600 1870 0 0 {name=l128 sig_type=std_logic lab=outn}
C {lab_pin.sym} 600 1930 0 0 {name=l129 sig_type=std_logic lab=vss}
T {wire load} 660 1940 0 0 0.2 0.2 {}
C {capa.sym} 1000 1900 0 0 {name=Cas_a m=1 value=1f}
C {lab_pin.sym} 1000 1870 0 0 {name=l130 sig_type=std_logic lab=a_as}
C {lab_pin.sym} 1000 1930 0 0 {name=l131 sig_type=std_logic lab=vss}
T {wire load} 1060 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1900 0 0 {name=Mbm_ck L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1870 0 0 {name=l132 sig_type=std_logic lab=a_bm}
C {lab_pin.sym} 1380 1900 0 1 {name=l133 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1420 1930 0 0 {name=l134 sig_type=std_logic lab=tb_m}
C {lab_pin.sym} 1420 1900 0 0 {name=l135 sig_type=std_logic lab=vss}
T {clock pair, steers the tail fully at 0.2 V} 1460 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1900 0 0 {name=Mbm_ckb L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1870 0 0 {name=l136 sig_type=std_logic lab=h_bm}
C {lab_pin.sym} 1780 1900 0 1 {name=l137 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1820 1930 0 0 {name=l138 sig_type=std_logic lab=tb_m}
C {lab_pin.sym} 1820 1900 0 0 {name=l139 sig_type=std_logic lab=vss}
T {clock pair, hold side, same as the track side} 1860 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1900 0 0 {name=Mbm_d1 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1870 0 0 {name=l140 sig_type=std_logic lab=mbn}
C {lab_pin.sym} 2180 1900 0 1 {name=l141 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2220 1930 0 0 {name=l142 sig_type=std_logic lab=a_bm}
C {lab_pin.sym} 2220 1900 0 0 {name=l143 sig_type=std_logic lab=vss}
T {data pair, 5 um gives a gain near 3 at 240 uA} 2260 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2200 0 0 {name=Mbm_d2 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2170 0 0 {name=l144 sig_type=std_logic lab=mb}
C {lab_pin.sym} 180 2200 0 1 {name=l145 sig_type=std_logic lab=outn}
C {lab_pin.sym} 220 2230 0 0 {name=l146 sig_type=std_logic lab=a_bm}
C {lab_pin.sym} 220 2200 0 0 {name=l147 sig_type=std_logic lab=vss}
T {data pair, 5 um gives a gain near 3 at 240 uA} 260 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2200 0 0 {name=Mbm_x1 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2170 0 0 {name=l148 sig_type=std_logic lab=mbn}
C {lab_pin.sym} 580 2200 0 1 {name=l149 sig_type=std_logic lab=mb}
C {lab_pin.sym} 620 2230 0 0 {name=l150 sig_type=std_logic lab=h_bm}
C {lab_pin.sym} 620 2200 0 0 {name=l151 sig_type=std_logic lab=vss}
T {cross pair, 3 um keeps the loop gain above 1} 660 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2200 0 0 {name=Mbm_x2 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2170 0 0 {name=l152 sig_type=std_logic lab=mb}
C {lab_pin.sym} 980 2200 0 1 {name=l153 sig_type=std_logic lab=mbn}
C {lab_pin.sym} 1020 2230 0 0 {name=l154 sig_type=std_logic lab=h_bm}
C {lab_pin.sym} 1020 2200 0 0 {name=l155 sig_type=std_logic lab=vss}
T {cross pair, matched} 1060 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 2200 0 0 {name=Rbm_1 L=1.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 2170 0 0 {name=l156 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 2230 0 0 {name=l157 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1380 2200 0 1 {name=l158 sig_type=std_logic lab=vss}
T {load, 1.6 kohm, 0.4 V swing at 240 uA} 1460 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 2200 0 0 {name=Rbm_2 L=1.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 2170 0 0 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 2230 0 0 {name=l160 sig_type=std_logic lab=mbn}
C {lab_pin.sym} 1780 2200 0 1 {name=l161 sig_type=std_logic lab=vss}
T {load, matched} 1860 2240 0 0 0.2 0.2 {}
C {capa.sym} 2200 2200 0 0 {name=Cbm_q m=1 value=2f}
C {lab_pin.sym} 2200 2170 0 0 {name=l162 sig_type=std_logic lab=mb}
C {lab_pin.sym} 2200 2230 0 0 {name=l163 sig_type=std_logic lab=vss}
T {wire load} 2260 2240 0 0 0.2 0.2 {}
C {capa.sym} 200 2500 0 0 {name=Cbm_qn m=1 value=2f}
C {lab_pin.sym} 200 2470 0 0 {name=l164 sig_type=std_logic lab=mbn}
C {lab_pin.sym} 200 2530 0 0 {name=l165 sig_type=std_logic lab=vss}
T {wire load} 260 2540 0 0 0.2 0.2 {}
C {capa.sym} 600 2500 0 0 {name=Cbm_a m=1 value=1f}
C {lab_pin.sym} 600 2470 0 0 {name=l166 sig_type=std_logic lab=a_bm}
C {lab_pin.sym} 600 2530 0 0 {name=l167 sig_type=std_logic lab=vss}
T {wire load} 660 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2500 0 0 {name=Mbs_ck L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2470 0 0 {name=l168 sig_type=std_logic lab=a_bs}
C {lab_pin.sym} 980 2500 0 1 {name=l169 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1020 2530 0 0 {name=l170 sig_type=std_logic lab=tb_s}
C {lab_pin.sym} 1020 2500 0 0 {name=l171 sig_type=std_logic lab=vss}
T {clock pair, steers the tail fully at 0.2 V} 1060 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2500 0 0 {name=Mbs_ckb L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2470 0 0 {name=l172 sig_type=std_logic lab=h_bs}
C {lab_pin.sym} 1380 2500 0 1 {name=l173 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1420 2530 0 0 {name=l174 sig_type=std_logic lab=tb_s}
C {lab_pin.sym} 1420 2500 0 0 {name=l175 sig_type=std_logic lab=vss}
T {clock pair, hold side, same as the track side} 1460 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2500 0 0 {name=Mbs_d1 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2470 0 0 {name=l176 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1780 2500 0 1 {name=l177 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1820 2530 0 0 {name=l178 sig_type=std_logic lab=a_bs}
C {lab_pin.sym} 1820 2500 0 0 {name=l179 sig_type=std_logic lab=vss}
T {data pair, 5 um gives a gain near 3 at 240 uA} 1860 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2500 0 0 {name=Mbs_d2 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 2470 0 0 {name=l180 sig_type=std_logic lab=bp}
C {lab_pin.sym} 2180 2500 0 1 {name=l181 sig_type=std_logic lab=mbn}
C {lab_pin.sym} 2220 2530 0 0 {name=l182 sig_type=std_logic lab=a_bs}
C {lab_pin.sym} 2220 2500 0 0 {name=l183 sig_type=std_logic lab=vss}
T {data pair, 5 um gives a gain near 3 at 240 uA} 2260 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2800 0 0 {name=Mbs_x1 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2770 0 0 {name=l184 sig_type=std_logic lab=bn}
C {lab_pin.sym} 180 2800 0 1 {name=l185 sig_type=std_logic lab=bp}
C {lab_pin.sym} 220 2830 0 0 {name=l186 sig_type=std_logic lab=h_bs}
C {lab_pin.sym} 220 2800 0 0 {name=l187 sig_type=std_logic lab=vss}
T {cross pair, 3 um keeps the loop gain above 1} 260 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2800 0 0 {name=Mbs_x2 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2770 0 0 {name=l188 sig_type=std_logic lab=bp}
C {lab_pin.sym} 580 2800 0 1 {name=l189 sig_type=std_logic lab=bn}
C {lab_pin.sym} 620 2830 0 0 {name=l190 sig_type=std_logic lab=h_bs}
C {lab_pin.sym} 620 2800 0 0 {name=l191 sig_type=std_logic lab=vss}
T {cross pair, matched} 660 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 2800 0 0 {name=Rbs_1 L=1.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 2770 0 0 {name=l192 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 2830 0 0 {name=l193 sig_type=std_logic lab=bp}
C {lab_pin.sym} 980 2800 0 1 {name=l194 sig_type=std_logic lab=vss}
T {load, 1.6 kohm, 0.4 V swing at 240 uA} 1060 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 2800 0 0 {name=Rbs_2 L=1.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 2770 0 0 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 2830 0 0 {name=l196 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1380 2800 0 1 {name=l197 sig_type=std_logic lab=vss}
T {load, matched} 1460 2840 0 0 0.2 0.2 {}
C {capa.sym} 1800 2800 0 0 {name=Cbs_q m=1 value=2f}
C {lab_pin.sym} 1800 2770 0 0 {name=l198 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1800 2830 0 0 {name=l199 sig_type=std_logic lab=vss}
T {wire load} 1860 2840 0 0 0.2 0.2 {}
C {capa.sym} 2200 2800 0 0 {name=Cbs_qn m=1 value=2f}
C {lab_pin.sym} 2200 2770 0 0 {name=l200 sig_type=std_logic lab=bn}
C {lab_pin.sym} 2200 2830 0 0 {name=l201 sig_type=std_logic lab=vss}
T {wire load} 2260 2840 0 0 0.2 0.2 {}
C {capa.sym} 200 3100 0 0 {name=Cbs_a m=1 value=1f}
C {lab_pin.sym} 200 3070 0 0 {name=l202 sig_type=std_logic lab=a_bs}
C {lab_pin.sym} 200 3130 0 0 {name=l203 sig_type=std_logic lab=vss}
T {wire load} 260 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 3100 0 0 {name=Mmm_ck L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3070 0 0 {name=l204 sig_type=std_logic lab=a_mm}
C {lab_pin.sym} 580 3100 0 1 {name=l205 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 620 3130 0 0 {name=l206 sig_type=std_logic lab=tm_m}
C {lab_pin.sym} 620 3100 0 0 {name=l207 sig_type=std_logic lab=vss}
T {clock pair, steers the tail fully at 0.2 V} 660 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3100 0 0 {name=Mmm_ckb L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 3070 0 0 {name=l208 sig_type=std_logic lab=h_mm}
C {lab_pin.sym} 980 3100 0 1 {name=l209 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1020 3130 0 0 {name=l210 sig_type=std_logic lab=tm_m}
C {lab_pin.sym} 1020 3100 0 0 {name=l211 sig_type=std_logic lab=vss}
T {clock pair, hold side, same as the track side} 1060 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 3100 0 0 {name=Mmm_b L=0.15 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 3070 0 0 {name=l212 sig_type=std_logic lab=mmn}
C {lab_pin.sym} 1380 3100 0 1 {name=l213 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1420 3130 0 0 {name=l214 sig_type=std_logic lab=mm1}
C {lab_pin.sym} 1420 3100 0 0 {name=l215 sig_type=std_logic lab=vss}
T {and side, b, doubled for the switch} 1460 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3100 0 0 {name=Mmm_s L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3070 0 0 {name=l216 sig_type=std_logic lab=mm1}
C {lab_pin.sym} 1780 3100 0 1 {name=l217 sig_type=std_logic lab=modin}
C {lab_pin.sym} 1820 3130 0 0 {name=l218 sig_type=std_logic lab=a_mm}
C {lab_pin.sym} 1820 3100 0 0 {name=l219 sig_type=std_logic lab=vss}
T {modin switch, 4 um for a small drop} 1860 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 3100 0 0 {name=Mmm_bn L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 3070 0 0 {name=l220 sig_type=std_logic lab=mm}
C {lab_pin.sym} 2180 3100 0 1 {name=l221 sig_type=std_logic lab=bn}
C {lab_pin.sym} 2220 3130 0 0 {name=l222 sig_type=std_logic lab=a_mm}
C {lab_pin.sym} 2220 3100 0 0 {name=l223 sig_type=std_logic lab=vss}
T {nand side, b inverse, same as a data device} 2260 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3400 0 0 {name=Mmm_sn L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3370 0 0 {name=l224 sig_type=std_logic lab=mm}
C {lab_pin.sym} 180 3400 0 1 {name=l225 sig_type=std_logic lab=modin_n}
C {lab_pin.sym} 220 3430 0 0 {name=l226 sig_type=std_logic lab=a_mm}
C {lab_pin.sym} 220 3400 0 0 {name=l227 sig_type=std_logic lab=vss}
T {modin inverse switch, 4 um for a small drop} 260 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 3400 0 0 {name=Mmm_x1 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3370 0 0 {name=l228 sig_type=std_logic lab=mmn}
C {lab_pin.sym} 580 3400 0 1 {name=l229 sig_type=std_logic lab=mm}
C {lab_pin.sym} 620 3430 0 0 {name=l230 sig_type=std_logic lab=h_mm}
C {lab_pin.sym} 620 3400 0 0 {name=l231 sig_type=std_logic lab=vss}
T {cross pair, 3 um keeps the loop gain above 1} 660 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3400 0 0 {name=Mmm_x2 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 3370 0 0 {name=l232 sig_type=std_logic lab=mm}
C {lab_pin.sym} 980 3400 0 1 {name=l233 sig_type=std_logic lab=mmn}
C {lab_pin.sym} 1020 3430 0 0 {name=l234 sig_type=std_logic lab=h_mm}
C {lab_pin.sym} 1020 3400 0 0 {name=l235 sig_type=std_logic lab=vss}
T {cross pair, matched} 1060 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 3400 0 0 {name=Rmm_1 L=1.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 3370 0 0 {name=l236 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 3430 0 0 {name=l237 sig_type=std_logic lab=mm}
C {lab_pin.sym} 1380 3400 0 1 {name=l238 sig_type=std_logic lab=vss}
T {load, 1.6 kohm, 0.4 V swing at 240 uA} 1460 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 3400 0 0 {name=Rmm_2 L=1.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 3370 0 0 {name=l239 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 3430 0 0 {name=l240 sig_type=std_logic lab=mmn}
C {lab_pin.sym} 1780 3400 0 1 {name=l241 sig_type=std_logic lab=vss}
T {load, matched} 1860 3440 0 0 0.2 0.2 {}
C {capa.sym} 2200 3400 0 0 {name=Cmm_q m=1 value=2f}
C {lab_pin.sym} 2200 3370 0 0 {name=l242 sig_type=std_logic lab=mm}
C {lab_pin.sym} 2200 3430 0 0 {name=l243 sig_type=std_logic lab=vss}
T {wire load} 2260 3440 0 0 0.2 0.2 {}
C {capa.sym} 200 3700 0 0 {name=Cmm_qn m=1 value=2f}
C {lab_pin.sym} 200 3670 0 0 {name=l244 sig_type=std_logic lab=mmn}
C {lab_pin.sym} 200 3730 0 0 {name=l245 sig_type=std_logic lab=vss}
T {wire load} 260 3740 0 0 0.2 0.2 {}
C {capa.sym} 600 3700 0 0 {name=Cmm_a m=1 value=1f}
C {lab_pin.sym} 600 3670 0 0 {name=l246 sig_type=std_logic lab=a_mm}
C {lab_pin.sym} 600 3730 0 0 {name=l247 sig_type=std_logic lab=vss}
T {wire load} 660 3740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3700 0 0 {name=Mms_ck L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 3670 0 0 {name=l248 sig_type=std_logic lab=a_ms}
C {lab_pin.sym} 980 3700 0 1 {name=l249 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1020 3730 0 0 {name=l250 sig_type=std_logic lab=tm_s}
C {lab_pin.sym} 1020 3700 0 0 {name=l251 sig_type=std_logic lab=vss}
T {clock pair, steers the tail fully at 0.2 V} 1060 3740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 3700 0 0 {name=Mms_ckb L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 3670 0 0 {name=l252 sig_type=std_logic lab=h_ms}
C {lab_pin.sym} 1380 3700 0 1 {name=l253 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1420 3730 0 0 {name=l254 sig_type=std_logic lab=tm_s}
C {lab_pin.sym} 1420 3700 0 0 {name=l255 sig_type=std_logic lab=vss}
T {clock pair, hold side, same as the track side} 1460 3740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3700 0 0 {name=Mms_d1 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3670 0 0 {name=l256 sig_type=std_logic lab=modout_n}
C {lab_pin.sym} 1780 3700 0 1 {name=l257 sig_type=std_logic lab=mm}
C {lab_pin.sym} 1820 3730 0 0 {name=l258 sig_type=std_logic lab=a_ms}
C {lab_pin.sym} 1820 3700 0 0 {name=l259 sig_type=std_logic lab=vss}
T {data pair, 5 um gives a gain near 3 at 240 uA} 1860 3740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 3700 0 0 {name=Mms_d2 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 3670 0 0 {name=l260 sig_type=std_logic lab=modout}
C {lab_pin.sym} 2180 3700 0 1 {name=l261 sig_type=std_logic lab=mmn}
C {lab_pin.sym} 2220 3730 0 0 {name=l262 sig_type=std_logic lab=a_ms}
C {lab_pin.sym} 2220 3700 0 0 {name=l263 sig_type=std_logic lab=vss}
T {data pair, 5 um gives a gain near 3 at 240 uA} 2260 3740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 4000 0 0 {name=Mms_x1 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3970 0 0 {name=l264 sig_type=std_logic lab=modout_n}
C {lab_pin.sym} 180 4000 0 1 {name=l265 sig_type=std_logic lab=modout}
C {lab_pin.sym} 220 4030 0 0 {name=l266 sig_type=std_logic lab=h_ms}
C {lab_pin.sym} 220 4000 0 0 {name=l267 sig_type=std_logic lab=vss}
T {cross pair, 3 um keeps the loop gain above 1} 260 4040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 4000 0 0 {name=Mms_x2 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3970 0 0 {name=l268 sig_type=std_logic lab=modout}
C {lab_pin.sym} 580 4000 0 1 {name=l269 sig_type=std_logic lab=modout_n}
C {lab_pin.sym} 620 4030 0 0 {name=l270 sig_type=std_logic lab=h_ms}
C {lab_pin.sym} 620 4000 0 0 {name=l271 sig_type=std_logic lab=vss}
T {cross pair, matched} 660 4040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 4000 0 0 {name=Rms_1 L=1.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 3970 0 0 {name=l272 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 4030 0 0 {name=l273 sig_type=std_logic lab=modout}
C {lab_pin.sym} 980 4000 0 1 {name=l274 sig_type=std_logic lab=vss}
T {load, 1.6 kohm, 0.4 V swing at 240 uA} 1060 4040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 4000 0 0 {name=Rms_2 L=1.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 3970 0 0 {name=l275 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 4030 0 0 {name=l276 sig_type=std_logic lab=modout_n}
C {lab_pin.sym} 1380 4000 0 1 {name=l277 sig_type=std_logic lab=vss}
T {load, matched} 1460 4040 0 0 0.2 0.2 {}
C {capa.sym} 1800 4000 0 0 {name=Cms_q m=1 value=2f}
C {lab_pin.sym} 1800 3970 0 0 {name=l278 sig_type=std_logic lab=modout}
C {lab_pin.sym} 1800 4030 0 0 {name=l279 sig_type=std_logic lab=vss}
T {wire load} 1860 4040 0 0 0.2 0.2 {}
C {capa.sym} 2200 4000 0 0 {name=Cms_qn m=1 value=2f}
C {lab_pin.sym} 2200 3970 0 0 {name=l280 sig_type=std_logic lab=modout_n}
C {lab_pin.sym} 2200 4030 0 0 {name=l281 sig_type=std_logic lab=vss}
T {wire load} 2260 4040 0 0 0.2 0.2 {}
C {capa.sym} 200 4300 0 0 {name=Cms_a m=1 value=1f}
C {lab_pin.sym} 200 4270 0 0 {name=l282 sig_type=std_logic lab=a_ms}
C {lab_pin.sym} 200 4330 0 0 {name=l283 sig_type=std_logic lab=vss}
T {wire load} 260 4340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 4300 0 0 {name=Msw_n1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 4270 0 0 {name=l284 sig_type=std_logic lab=swallow_n}
C {lab_pin.sym} 580 4300 0 1 {name=l285 sig_type=std_logic lab=modin}
C {lab_pin.sym} 620 4330 0 0 {name=l286 sig_type=std_logic lab=sw1}
C {lab_pin.sym} 620 4300 0 0 {name=l287 sig_type=std_logic lab=vss}
T {swallow nand, minimum, slow path} 660 4340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 4300 0 0 {name=Msw_n2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 4270 0 0 {name=l288 sig_type=std_logic lab=sw1}
C {lab_pin.sym} 980 4300 0 1 {name=l289 sig_type=std_logic lab=p}
C {lab_pin.sym} 1020 4330 0 0 {name=l290 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 4300 0 0 {name=l291 sig_type=std_logic lab=vss}
T {swallow nand, minimum, slow path} 1060 4340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 4300 0 0 {name=Msw_p1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 4330 0 0 {name=l292 sig_type=std_logic lab=swallow_n}
C {lab_pin.sym} 1380 4300 0 1 {name=l293 sig_type=std_logic lab=modin}
C {lab_pin.sym} 1420 4270 0 0 {name=l294 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 4300 0 0 {name=l295 sig_type=std_logic lab=vdd}
T {swallow nand, minimum, slow path} 1460 4340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 4300 0 0 {name=Msw_p2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 4330 0 0 {name=l296 sig_type=std_logic lab=swallow_n}
C {lab_pin.sym} 1780 4300 0 1 {name=l297 sig_type=std_logic lab=p}
C {lab_pin.sym} 1820 4270 0 0 {name=l298 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 4300 0 0 {name=l299 sig_type=std_logic lab=vdd}
T {swallow nand, minimum, slow path} 1860 4340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 4300 0 0 {name=Misw_n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 4270 0 0 {name=l300 sig_type=std_logic lab=swallow}
C {lab_pin.sym} 2180 4300 0 1 {name=l301 sig_type=std_logic lab=swallow_n}
C {lab_pin.sym} 2220 4330 0 0 {name=l302 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 4300 0 0 {name=l303 sig_type=std_logic lab=vss}
T {drives two switch gates} 2260 4340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 4600 0 0 {name=Misw_p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 4630 0 0 {name=l304 sig_type=std_logic lab=swallow}
C {lab_pin.sym} 180 4600 0 1 {name=l305 sig_type=std_logic lab=swallow_n}
C {lab_pin.sym} 220 4570 0 0 {name=l306 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 4600 0 0 {name=l307 sig_type=std_logic lab=vdd}
T {drives two switch gates} 260 4640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 4600 0 0 {name=Mim_n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 4570 0 0 {name=l308 sig_type=std_logic lab=modin_n}
C {lab_pin.sym} 580 4600 0 1 {name=l309 sig_type=std_logic lab=modin}
C {lab_pin.sym} 620 4630 0 0 {name=l310 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 4600 0 0 {name=l311 sig_type=std_logic lab=vss}
T {drives one switch gate} 660 4640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 4600 0 0 {name=Mim_p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 4630 0 0 {name=l312 sig_type=std_logic lab=modin_n}
C {lab_pin.sym} 980 4600 0 1 {name=l313 sig_type=std_logic lab=modin}
C {lab_pin.sym} 1020 4570 0 0 {name=l314 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 4600 0 0 {name=l315 sig_type=std_logic lab=vdd}
T {drives one switch gate} 1060 4640 0 0 0.2 0.2 {}
C {capa.sym} 1400 4600 0 0 {name=C_swallow m=1 value=1f}
C {lab_pin.sym} 1400 4570 0 0 {name=l316 sig_type=std_logic lab=swallow}
C {lab_pin.sym} 1400 4630 0 0 {name=l317 sig_type=std_logic lab=vss}
T {wire load} 1460 4640 0 0 0.2 0.2 {}
C {capa.sym} 1800 4600 0 0 {name=C_swallow_n m=1 value=1f}
C {lab_pin.sym} 1800 4570 0 0 {name=l318 sig_type=std_logic lab=swallow_n}
C {lab_pin.sym} 1800 4630 0 0 {name=l319 sig_type=std_logic lab=vss}
T {wire load} 1860 4640 0 0 0.2 0.2 {}
C {capa.sym} 2200 4600 0 0 {name=C_modin_n m=1 value=1f}
C {lab_pin.sym} 2200 4570 0 0 {name=l320 sig_type=std_logic lab=modin_n}
C {lab_pin.sym} 2200 4630 0 0 {name=l321 sig_type=std_logic lab=vss}
T {wire load} 2260 4640 0 0 0.2 0.2 {}
