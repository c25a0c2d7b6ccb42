v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 0 0 0 {name=p1 lab=outp}
C {opin.sym} -400 40 0 0 {name=p2 lab=outn}
C {iopin.sym} -400 80 0 0 {name=p3 lab=coilp}
C {iopin.sym} -400 120 0 0 {name=p4 lab=coiln}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vtune}
C {ipin.sym} -400 200 0 0 {name=p6 lab=band3}
C {ipin.sym} -400 240 0 0 {name=p7 lab=band2}
C {ipin.sym} -400 280 0 0 {name=p8 lab=band1}
C {ipin.sym} -400 320 0 0 {name=p9 lab=band0}
C {ipin.sym} -400 360 0 0 {name=p10 lab=ptap7}
C {ipin.sym} -400 400 0 0 {name=p11 lab=ptap6}
C {ipin.sym} -400 440 0 0 {name=p12 lab=ptap5}
C {ipin.sym} -400 480 0 0 {name=p13 lab=ptap4}
C {ipin.sym} -400 520 0 0 {name=p14 lab=ptap3}
C {ipin.sym} -400 560 0 0 {name=p15 lab=ptap2}
C {ipin.sym} -400 600 0 0 {name=p16 lab=ptap1}
C {ipin.sym} -400 640 0 0 {name=p17 lab=ptap0}
C {ipin.sym} -400 680 0 0 {name=p18 lab=pstep2}
C {ipin.sym} -400 720 0 0 {name=p19 lab=pstep1}
C {ipin.sym} -400 760 0 0 {name=p20 lab=pstep0}
C {iopin.sym} -400 800 0 0 {name=p21 lab=ibias}
C {iopin.sym} -400 840 0 0 {name=p22 lab=vdd}
C {iopin.sym} -400 880 0 0 {name=p23 lab=vss}
C {sky130_fd_pr/res_generic_m4.sym} 0 0 0 0 {name=R1 W=4 L=4 model=res_generic_m4 mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=coilp}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=outp}
T {output tap, one square of m4} -60 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m4.sym} 420 0 0 0 {name=R2 W=4 L=4 model=res_generic_m4 mult=1}
C {lab_pin.sym} 420 -30 0 0 {name=l3 sig_type=std_logic lab=coiln}
C {lab_pin.sym} 420 30 0 0 {name=l4 sig_type=std_logic lab=outn}
T {output tap, one square of m4} 360 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=M1 W=5 L=0.15 nf=1 mult=12 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l5 sig_type=std_logic lab=coilp}
C {lab_pin.sym} 820 0 0 0 {name=l6 sig_type=std_logic lab=coiln}
C {lab_pin.sym} 860 30 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 860 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {pair, 60 um, starts at ss_hot} 780 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=M2 W=5 L=0.15 nf=1 mult=12 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l9 sig_type=std_logic lab=coiln}
C {lab_pin.sym} 1240 0 0 0 {name=l10 sig_type=std_logic lab=coilp}
C {lab_pin.sym} 1280 30 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1280 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {pair, 60 um, starts at ss_hot} 1200 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=M3 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l13 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1660 0 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1700 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {mirror input, 20 uA} 1620 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M4 W=2 L=0.5 nf=1 mult=250 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2080 0 0 0 {name=l18 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2120 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {tail, 5 mA from 20 uA} 2040 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=C1 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l21 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 0 290 0 0 {name=l22 sig_type=std_logic lab=vss}
T {mirror filter} -60 315 0 0 0.2 0.2 {}
C {capa.sym} 420 260 0 0 {name=C2 m=1 value=20f}
C {lab_pin.sym} 420 230 0 0 {name=l23 sig_type=std_logic lab=coilp}
C {lab_pin.sym} 420 290 0 0 {name=l24 sig_type=std_logic lab=vss}
T {wire load} 360 315 0 0 0.2 0.2 {}
C {capa.sym} 840 260 0 0 {name=C3 m=1 value=20f}
C {lab_pin.sym} 840 230 0 0 {name=l25 sig_type=std_logic lab=coiln}
C {lab_pin.sym} 840 290 0 0 {name=l26 sig_type=std_logic lab=vss}
T {wire load} 780 315 0 0 0.2 0.2 {}
C {capa.sym} 1260 260 0 0 {name=C4 m=1 value=10f}
C {lab_pin.sym} 1260 230 0 0 {name=l27 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1260 290 0 0 {name=l28 sig_type=std_logic lab=vss}
T {wire load} 1200 315 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 260 0 0 {name=R3 L=20 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1680 230 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 290 0 0 {name=l30 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1660 260 0 0 {name=l31 sig_type=std_logic lab=vss}
T {varactor bias, 2/3 of vdd} 1620 315 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 260 0 0 {name=R4 L=10 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 230 0 0 {name=l32 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 2100 290 0 0 {name=l33 sig_type=std_logic lab=vbank}
C {lab_pin.sym} 2080 260 0 0 {name=l34 sig_type=std_logic lab=vss}
T {bank off bias, half of vdd} 2040 315 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 520 0 0 {name=R9 L=30 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 490 0 0 {name=l35 sig_type=std_logic lab=vbank}
C {lab_pin.sym} 0 550 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 520 0 0 {name=l37 sig_type=std_logic lab=vss}
T {bank off bias, half of vdd} -60 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 520 0 0 {name=C20 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 420 490 0 0 {name=l38 sig_type=std_logic lab=vbank}
C {lab_pin.sym} 420 550 0 0 {name=l39 sig_type=std_logic lab=vss}
T {bias filter} 360 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 520 0 0 {name=C5 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 840 490 0 0 {name=l40 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 840 550 0 0 {name=l41 sig_type=std_logic lab=vss}
T {bias filter} 780 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 520 0 0 {name=C18 W=28.5 L=28.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1260 490 0 0 {name=l42 sig_type=std_logic lab=coilp}
C {lab_pin.sym} 1260 550 0 0 {name=l43 sig_type=std_logic lab=vss}
T {fixed, sets the top band near 3.18 GHz} 1200 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 520 0 0 {name=C19 W=28.5 L=28.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1680 490 0 0 {name=l44 sig_type=std_logic lab=coiln}
C {lab_pin.sym} 1680 550 0 0 {name=l45 sig_type=std_logic lab=vss}
T {fixed, sets the top band near 3.18 GHz} 1620 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 520 0 0 {name=C6 W=42 L=42 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2100 490 0 0 {name=l46 sig_type=std_logic lab=coilp}
C {lab_pin.sym} 2100 550 0 0 {name=l47 sig_type=std_logic lab=tunep}
T {coupling, keeps tank dc off the varactor} 2040 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 780 0 0 {name=C7 W=42 L=42 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 750 0 0 {name=l48 sig_type=std_logic lab=coiln}
C {lab_pin.sym} 0 810 0 0 {name=l49 sig_type=std_logic lab=tunen}
T {coupling, keeps tank dc off the varactor} -60 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 420 780 0 0 {name=C8 W=5 L=0.18 VM=180 model=cap_var_lvt spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {lab_pin.sym} 420 750 0 0 {name=l50 sig_type=std_logic lab=tunep}
C {lab_pin.sym} 420 810 0 0 {name=l51 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 380 800 0 0 {name=l52 sig_type=std_logic lab=vss}
T {tuning, 180 units, 230 MHz or more a band} 360 835 0 0 0.2 0.2 {}
T {format drops m=VM, because the kit symbol also passes VM} 360 855 0 0 0.2 0.2 {}
T {and ngspice would then square the unit count} 360 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 840 780 0 0 {name=C9 W=5 L=0.18 VM=180 model=cap_var_lvt spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {lab_pin.sym} 840 750 0 0 {name=l53 sig_type=std_logic lab=tunen}
C {lab_pin.sym} 840 810 0 0 {name=l54 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 800 800 0 0 {name=l55 sig_type=std_logic lab=vss}
T {tuning, 180 units, 230 MHz or more a band} 780 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 780 0 0 {name=R5 L=17.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1260 750 0 0 {name=l56 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1260 810 0 0 {name=l57 sig_type=std_logic lab=tunep}
C {lab_pin.sym} 1240 780 0 0 {name=l58 sig_type=std_logic lab=vss}
T {gate bias, 100k} 1200 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 780 0 0 {name=R6 L=17.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1680 750 0 0 {name=l59 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1680 810 0 0 {name=l60 sig_type=std_logic lab=tunen}
C {lab_pin.sym} 1660 780 0 0 {name=l61 sig_type=std_logic lab=vss}
T {gate bias, 100k} 1620 835 0 0 0.2 0.2 {}
C {capa.sym} 2100 780 0 0 {name=C10 m=1 value=5f}
C {lab_pin.sym} 2100 750 0 0 {name=l62 sig_type=std_logic lab=tunep}
C {lab_pin.sym} 2100 810 0 0 {name=l63 sig_type=std_logic lab=vss}
T {wire load} 2040 835 0 0 0.2 0.2 {}
C {capa.sym} 0 1040 0 0 {name=C11 m=1 value=5f}
C {lab_pin.sym} 0 1010 0 0 {name=l64 sig_type=std_logic lab=tunen}
C {lab_pin.sym} 0 1070 0 0 {name=l65 sig_type=std_logic lab=vss}
T {wire load} -60 1095 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1040 0 0 {name=CB3P W=5.5 L=5.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 420 1010 0 0 {name=l66 sig_type=std_logic lab=coilp}
C {lab_pin.sym} 420 1070 0 0 {name=l67 sig_type=std_logic lab=bankp3}
T {bank, 8 units} 360 1095 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1040 0 0 {name=CB3N W=5.5 L=5.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 840 1010 0 0 {name=l68 sig_type=std_logic lab=coiln}
C {lab_pin.sym} 840 1070 0 0 {name=l69 sig_type=std_logic lab=bankn3}
T {bank, 8 units} 780 1095 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1040 0 0 {name=MB3 W=6 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 1 {name=l70 sig_type=std_logic lab=bankp3}
C {lab_pin.sym} 1240 1040 0 0 {name=l71 sig_type=std_logic lab=band3}
C {lab_pin.sym} 1280 1070 0 1 {name=l72 sig_type=std_logic lab=bankn3}
C {lab_pin.sym} 1280 1040 0 1 {name=l73 sig_type=std_logic lab=vss}
T {switch, 6 um a unit, bank Q about 12} 1200 1095 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1040 0 0 {name=MB3P W=1.5 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1010 0 1 {name=l74 sig_type=std_logic lab=bankp3}
C {lab_pin.sym} 1660 1040 0 0 {name=l75 sig_type=std_logic lab=band3}
C {lab_pin.sym} 1700 1070 0 1 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 1040 0 1 {name=l77 sig_type=std_logic lab=vss}
T {pull-down, sets dc when on} 1620 1095 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1040 0 0 {name=MB3N W=1.5 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1010 0 1 {name=l78 sig_type=std_logic lab=bankn3}
C {lab_pin.sym} 2080 1040 0 0 {name=l79 sig_type=std_logic lab=band3}
C {lab_pin.sym} 2120 1070 0 1 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1040 0 1 {name=l81 sig_type=std_logic lab=vss}
T {pull-down, sets dc when on} 2040 1095 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MB3U W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l82 sig_type=std_logic lab=bankp3}
C {lab_pin.sym} -20 1300 0 0 {name=l83 sig_type=std_logic lab=band3}
C {lab_pin.sym} 20 1270 0 1 {name=l84 sig_type=std_logic lab=vbank}
C {lab_pin.sym} 20 1300 0 1 {name=l85 sig_type=std_logic lab=vdd}
T {off bias, weak so it adds no loss} -60 1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1300 0 0 {name=MB3V W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1330 0 1 {name=l86 sig_type=std_logic lab=bankn3}
C {lab_pin.sym} 400 1300 0 0 {name=l87 sig_type=std_logic lab=band3}
C {lab_pin.sym} 440 1270 0 1 {name=l88 sig_type=std_logic lab=vbank}
C {lab_pin.sym} 440 1300 0 1 {name=l89 sig_type=std_logic lab=vdd}
T {off bias, weak so it adds no loss} 360 1355 0 0 0.2 0.2 {}
C {capa.sym} 840 1300 0 0 {name=CW3P m=1 value=3f}
C {lab_pin.sym} 840 1270 0 0 {name=l90 sig_type=std_logic lab=bankp3}
C {lab_pin.sym} 840 1330 0 0 {name=l91 sig_type=std_logic lab=vss}
T {wire load} 780 1355 0 0 0.2 0.2 {}
C {capa.sym} 1260 1300 0 0 {name=CW3N m=1 value=3f}
C {lab_pin.sym} 1260 1270 0 0 {name=l92 sig_type=std_logic lab=bankn3}
C {lab_pin.sym} 1260 1330 0 0 {name=l93 sig_type=std_logic lab=vss}
T {wire load} 1200 1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 1300 0 0 {name=CB2P W=5.5 L=5.5 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1680 1270 0 0 {name=l94 sig_type=std_logic lab=coilp}
C {lab_pin.sym} 1680 1330 0 0 {name=l95 sig_type=std_logic lab=bankp2}
T {bank, 4 units} 1620 1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1300 0 0 {name=CB2N W=5.5 L=5.5 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2100 1270 0 0 {name=l96 sig_type=std_logic lab=coiln}
C {lab_pin.sym} 2100 1330 0 0 {name=l97 sig_type=std_logic lab=bankn2}
T {bank, 4 units} 2040 1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=MB2 W=6 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l98 sig_type=std_logic lab=bankp2}
C {lab_pin.sym} -20 1560 0 0 {name=l99 sig_type=std_logic lab=band2}
C {lab_pin.sym} 20 1590 0 1 {name=l100 sig_type=std_logic lab=bankn2}
C {lab_pin.sym} 20 1560 0 1 {name=l101 sig_type=std_logic lab=vss}
T {switch, 6 um a unit, bank Q about 12} -60 1615 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1560 0 0 {name=MB2P W=1.5 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1530 0 1 {name=l102 sig_type=std_logic lab=bankp2}
C {lab_pin.sym} 400 1560 0 0 {name=l103 sig_type=std_logic lab=band2}
C {lab_pin.sym} 440 1590 0 1 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1560 0 1 {name=l105 sig_type=std_logic lab=vss}
T {pull-down, sets dc when on} 360 1615 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1560 0 0 {name=MB2N W=1.5 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1530 0 1 {name=l106 sig_type=std_logic lab=bankn2}
C {lab_pin.sym} 820 1560 0 0 {name=l107 sig_type=std_logic lab=band2}
C {lab_pin.sym} 860 1590 0 1 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1560 0 1 {name=l109 sig_type=std_logic lab=vss}
T {pull-down, sets dc when on} 780 1615 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1560 0 0 {name=MB2U W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1590 0 1 {name=l110 sig_type=std_logic lab=bankp2}
C {lab_pin.sym} 1240 1560 0 0 {name=l111 sig_type=std_logic lab=band2}
C {lab_pin.sym} 1280 1530 0 1 {name=l112 sig_type=std_logic lab=vbank}
C {lab_pin.sym} 1280 1560 0 1 {name=l113 sig_type=std_logic lab=vdd}
T {off bias, weak so it adds no loss} 1200 1615 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1560 0 0 {name=MB2V W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1590 0 1 {name=l114 sig_type=std_logic lab=bankn2}
C {lab_pin.sym} 1660 1560 0 0 {name=l115 sig_type=std_logic lab=band2}
C {lab_pin.sym} 1700 1530 0 1 {name=l116 sig_type=std_logic lab=vbank}
C {lab_pin.sym} 1700 1560 0 1 {name=l117 sig_type=std_logic lab=vdd}
T {off bias, weak so it adds no loss} 1620 1615 0 0 0.2 0.2 {}
C {capa.sym} 2100 1560 0 0 {name=CW2P m=1 value=3f}
C {lab_pin.sym} 2100 1530 0 0 {name=l118 sig_type=std_logic lab=bankp2}
C {lab_pin.sym} 2100 1590 0 0 {name=l119 sig_type=std_logic lab=vss}
T {wire load} 2040 1615 0 0 0.2 0.2 {}
C {capa.sym} 0 1820 0 0 {name=CW2N m=1 value=3f}
C {lab_pin.sym} 0 1790 0 0 {name=l120 sig_type=std_logic lab=bankn2}
C {lab_pin.sym} 0 1850 0 0 {name=l121 sig_type=std_logic lab=vss}
T {wire load} -60 1875 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1820 0 0 {name=CB1P W=5.5 L=5.5 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 420 1790 0 0 {name=l122 sig_type=std_logic lab=coilp}
C {lab_pin.sym} 420 1850 0 0 {name=l123 sig_type=std_logic lab=bankp1}
T {bank, 2 units} 360 1875 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1820 0 0 {name=CB1N W=5.5 L=5.5 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 840 1790 0 0 {name=l124 sig_type=std_logic lab=coiln}
C {lab_pin.sym} 840 1850 0 0 {name=l125 sig_type=std_logic lab=bankn1}
T {bank, 2 units} 780 1875 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1820 0 0 {name=MB1 W=6 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1790 0 1 {name=l126 sig_type=std_logic lab=bankp1}
C {lab_pin.sym} 1240 1820 0 0 {name=l127 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1280 1850 0 1 {name=l128 sig_type=std_logic lab=bankn1}
C {lab_pin.sym} 1280 1820 0 1 {name=l129 sig_type=std_logic lab=vss}
T {switch, 6 um a unit, bank Q about 12} 1200 1875 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1820 0 0 {name=MB1P W=1.5 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1790 0 1 {name=l130 sig_type=std_logic lab=bankp1}
C {lab_pin.sym} 1660 1820 0 0 {name=l131 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1700 1850 0 1 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 1820 0 1 {name=l133 sig_type=std_logic lab=vss}
T {pull-down, sets dc when on} 1620 1875 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1820 0 0 {name=MB1N W=1.5 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1790 0 1 {name=l134 sig_type=std_logic lab=bankn1}
C {lab_pin.sym} 2080 1820 0 0 {name=l135 sig_type=std_logic lab=band1}
C {lab_pin.sym} 2120 1850 0 1 {name=l136 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1820 0 1 {name=l137 sig_type=std_logic lab=vss}
T {pull-down, sets dc when on} 2040 1875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2080 0 0 {name=MB1U W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2110 0 1 {name=l138 sig_type=std_logic lab=bankp1}
C {lab_pin.sym} -20 2080 0 0 {name=l139 sig_type=std_logic lab=band1}
C {lab_pin.sym} 20 2050 0 1 {name=l140 sig_type=std_logic lab=vbank}
C {lab_pin.sym} 20 2080 0 1 {name=l141 sig_type=std_logic lab=vdd}
T {off bias, weak so it adds no loss} -60 2135 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2080 0 0 {name=MB1V W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2110 0 1 {name=l142 sig_type=std_logic lab=bankn1}
C {lab_pin.sym} 400 2080 0 0 {name=l143 sig_type=std_logic lab=band1}
C {lab_pin.sym} 440 2050 0 1 {name=l144 sig_type=std_logic lab=vbank}
C {lab_pin.sym} 440 2080 0 1 {name=l145 sig_type=std_logic lab=vdd}
T {off bias, weak so it adds no loss} 360 2135 0 0 0.2 0.2 {}
C {capa.sym} 840 2080 0 0 {name=CW1P m=1 value=3f}
C {lab_pin.sym} 840 2050 0 0 {name=l146 sig_type=std_logic lab=bankp1}
C {lab_pin.sym} 840 2110 0 0 {name=l147 sig_type=std_logic lab=vss}
T {wire load} 780 2135 0 0 0.2 0.2 {}
C {capa.sym} 1260 2080 0 0 {name=CW1N m=1 value=3f}
C {lab_pin.sym} 1260 2050 0 0 {name=l148 sig_type=std_logic lab=bankn1}
C {lab_pin.sym} 1260 2110 0 0 {name=l149 sig_type=std_logic lab=vss}
T {wire load} 1200 2135 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 2080 0 0 {name=CB0P W=5.5 L=5.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1680 2050 0 0 {name=l150 sig_type=std_logic lab=coilp}
C {lab_pin.sym} 1680 2110 0 0 {name=l151 sig_type=std_logic lab=bankp0}
T {bank, 1 unit} 1620 2135 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2080 0 0 {name=CB0N W=5.5 L=5.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2100 2050 0 0 {name=l152 sig_type=std_logic lab=coiln}
C {lab_pin.sym} 2100 2110 0 0 {name=l153 sig_type=std_logic lab=bankn0}
T {bank, 1 unit} 2040 2135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2340 0 0 {name=MB0 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2310 0 1 {name=l154 sig_type=std_logic lab=bankp0}
C {lab_pin.sym} -20 2340 0 0 {name=l155 sig_type=std_logic lab=band0}
C {lab_pin.sym} 20 2370 0 1 {name=l156 sig_type=std_logic lab=bankn0}
C {lab_pin.sym} 20 2340 0 1 {name=l157 sig_type=std_logic lab=vss}
T {switch, 6 um a unit, bank Q about 12} -60 2395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2340 0 0 {name=MB0P W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2310 0 1 {name=l158 sig_type=std_logic lab=bankp0}
C {lab_pin.sym} 400 2340 0 0 {name=l159 sig_type=std_logic lab=band0}
C {lab_pin.sym} 440 2370 0 1 {name=l160 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 2340 0 1 {name=l161 sig_type=std_logic lab=vss}
T {pull-down, sets dc when on} 360 2395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2340 0 0 {name=MB0N W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2310 0 1 {name=l162 sig_type=std_logic lab=bankn0}
C {lab_pin.sym} 820 2340 0 0 {name=l163 sig_type=std_logic lab=band0}
C {lab_pin.sym} 860 2370 0 1 {name=l164 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 2340 0 1 {name=l165 sig_type=std_logic lab=vss}
T {pull-down, sets dc when on} 780 2395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2340 0 0 {name=MB0U W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2370 0 1 {name=l166 sig_type=std_logic lab=bankp0}
C {lab_pin.sym} 1240 2340 0 0 {name=l167 sig_type=std_logic lab=band0}
C {lab_pin.sym} 1280 2310 0 1 {name=l168 sig_type=std_logic lab=vbank}
C {lab_pin.sym} 1280 2340 0 1 {name=l169 sig_type=std_logic lab=vdd}
T {off bias, weak so it adds no loss} 1200 2395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 2340 0 0 {name=MB0V W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2370 0 1 {name=l170 sig_type=std_logic lab=bankn0}
C {lab_pin.sym} 1660 2340 0 0 {name=l171 sig_type=std_logic lab=band0}
C {lab_pin.sym} 1700 2310 0 1 {name=l172 sig_type=std_logic lab=vbank}
C {lab_pin.sym} 1700 2340 0 1 {name=l173 sig_type=std_logic lab=vdd}
T {off bias, weak so it adds no loss} 1620 2395 0 0 0.2 0.2 {}
C {capa.sym} 2100 2340 0 0 {name=CW0P m=1 value=3f}
C {lab_pin.sym} 2100 2310 0 0 {name=l174 sig_type=std_logic lab=bankp0}
C {lab_pin.sym} 2100 2370 0 0 {name=l175 sig_type=std_logic lab=vss}
T {wire load} 2040 2395 0 0 0.2 0.2 {}
C {capa.sym} 0 2600 0 0 {name=CW0N m=1 value=3f}
C {lab_pin.sym} 0 2570 0 0 {name=l176 sig_type=std_logic lab=bankn0}
C {lab_pin.sym} 0 2630 0 0 {name=l177 sig_type=std_logic lab=vss}
T {wire load} -60 2655 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 2600 0 0 {name=C12 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 420 2570 0 0 {name=l178 sig_type=std_logic lab=coilp}
C {lab_pin.sym} 420 2630 0 0 {name=l179 sig_type=std_logic lab=propp}
T {coupling, proportional} 360 2655 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 2600 0 0 {name=C13 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 840 2570 0 0 {name=l180 sig_type=std_logic lab=coiln}
C {lab_pin.sym} 840 2630 0 0 {name=l181 sig_type=std_logic lab=propn}
T {coupling, proportional} 780 2655 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 2600 0 0 {name=R7 L=17.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1260 2570 0 0 {name=l182 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1260 2630 0 0 {name=l183 sig_type=std_logic lab=propp}
C {lab_pin.sym} 1240 2600 0 0 {name=l184 sig_type=std_logic lab=vss}
T {gate bias, 100k} 1200 2655 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 2600 0 0 {name=R8 L=17.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1680 2570 0 0 {name=l185 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1680 2630 0 0 {name=l186 sig_type=std_logic lab=propn}
C {lab_pin.sym} 1660 2600 0 0 {name=l187 sig_type=std_logic lab=vss}
T {gate bias, 100k} 1620 2655 0 0 0.2 0.2 {}
C {capa.sym} 2100 2600 0 0 {name=C14 m=1 value=3f}
C {lab_pin.sym} 2100 2570 0 0 {name=l188 sig_type=std_logic lab=propp}
C {lab_pin.sym} 2100 2630 0 0 {name=l189 sig_type=std_logic lab=vss}
T {wire load} 2040 2655 0 0 0.2 0.2 {}
C {capa.sym} 0 2860 0 0 {name=C15 m=1 value=3f}
C {lab_pin.sym} 0 2830 0 0 {name=l190 sig_type=std_logic lab=propn}
C {lab_pin.sym} 0 2890 0 0 {name=l191 sig_type=std_logic lab=vss}
T {wire load} -60 2915 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 420 2860 0 0 {name=CP7P W=5 L=0.18 VM=1 model=cap_var_lvt spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {lab_pin.sym} 420 2830 0 0 {name=l192 sig_type=std_logic lab=propp}
C {lab_pin.sym} 420 2890 0 0 {name=l193 sig_type=std_logic lab=well7}
C {lab_pin.sym} 380 2880 0 0 {name=l194 sig_type=std_logic lab=vss}
T {tap, 0.35 MHz at step 4} 360 2915 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 840 2860 0 0 {name=CP7N W=5 L=0.18 VM=1 model=cap_var_lvt spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {lab_pin.sym} 840 2830 0 0 {name=l195 sig_type=std_logic lab=propn}
C {lab_pin.sym} 840 2890 0 0 {name=l196 sig_type=std_logic lab=well7}
C {lab_pin.sym} 800 2880 0 0 {name=l197 sig_type=std_logic lab=vss}
T {tap, 0.35 MHz at step 4} 780 2915 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2860 0 0 {name=MP7A W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2890 0 1 {name=l198 sig_type=std_logic lab=tapb7}
C {lab_pin.sym} 1240 2860 0 0 {name=l199 sig_type=std_logic lab=ptap7}
C {lab_pin.sym} 1280 2830 0 1 {name=l200 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 2860 0 1 {name=l201 sig_type=std_logic lab=vdd}
T {inverter} 1200 2915 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2860 0 0 {name=MN7A W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2830 0 1 {name=l202 sig_type=std_logic lab=tapb7}
C {lab_pin.sym} 1660 2860 0 0 {name=l203 sig_type=std_logic lab=ptap7}
C {lab_pin.sym} 1700 2890 0 1 {name=l204 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 2860 0 1 {name=l205 sig_type=std_logic lab=vss}
T {inverter} 1620 2915 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2860 0 0 {name=MP7B W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2890 0 1 {name=l206 sig_type=std_logic lab=well7}
C {lab_pin.sym} 2080 2860 0 0 {name=l207 sig_type=std_logic lab=tapb7}
C {lab_pin.sym} 2120 2830 0 1 {name=l208 sig_type=std_logic lab=high}
C {lab_pin.sym} 2120 2860 0 1 {name=l209 sig_type=std_logic lab=vdd}
T {ladder switch to high} 2040 2915 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3120 0 0 {name=MN7B W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3090 0 1 {name=l210 sig_type=std_logic lab=well7}
C {lab_pin.sym} -20 3120 0 0 {name=l211 sig_type=std_logic lab=tapb7}
C {lab_pin.sym} 20 3150 0 1 {name=l212 sig_type=std_logic lab=low}
C {lab_pin.sym} 20 3120 0 1 {name=l213 sig_type=std_logic lab=vss}
T {ladder switch to low} -60 3175 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 420 3120 0 0 {name=CP6P W=5 L=0.18 VM=1 model=cap_var_lvt spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {lab_pin.sym} 420 3090 0 0 {name=l214 sig_type=std_logic lab=propp}
C {lab_pin.sym} 420 3150 0 0 {name=l215 sig_type=std_logic lab=well6}
C {lab_pin.sym} 380 3140 0 0 {name=l216 sig_type=std_logic lab=vss}
T {tap, 0.35 MHz at step 4} 360 3175 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 840 3120 0 0 {name=CP6N W=5 L=0.18 VM=1 model=cap_var_lvt spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {lab_pin.sym} 840 3090 0 0 {name=l217 sig_type=std_logic lab=propn}
C {lab_pin.sym} 840 3150 0 0 {name=l218 sig_type=std_logic lab=well6}
C {lab_pin.sym} 800 3140 0 0 {name=l219 sig_type=std_logic lab=vss}
T {tap, 0.35 MHz at step 4} 780 3175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 3120 0 0 {name=MP6A W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 3150 0 1 {name=l220 sig_type=std_logic lab=tapb6}
C {lab_pin.sym} 1240 3120 0 0 {name=l221 sig_type=std_logic lab=ptap6}
C {lab_pin.sym} 1280 3090 0 1 {name=l222 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 3120 0 1 {name=l223 sig_type=std_logic lab=vdd}
T {inverter} 1200 3175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 3120 0 0 {name=MN6A W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 3090 0 1 {name=l224 sig_type=std_logic lab=tapb6}
C {lab_pin.sym} 1660 3120 0 0 {name=l225 sig_type=std_logic lab=ptap6}
C {lab_pin.sym} 1700 3150 0 1 {name=l226 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 3120 0 1 {name=l227 sig_type=std_logic lab=vss}
T {inverter} 1620 3175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 3120 0 0 {name=MP6B W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 3150 0 1 {name=l228 sig_type=std_logic lab=well6}
C {lab_pin.sym} 2080 3120 0 0 {name=l229 sig_type=std_logic lab=tapb6}
C {lab_pin.sym} 2120 3090 0 1 {name=l230 sig_type=std_logic lab=high}
C {lab_pin.sym} 2120 3120 0 1 {name=l231 sig_type=std_logic lab=vdd}
T {ladder switch to high} 2040 3175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3380 0 0 {name=MN6B W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3350 0 1 {name=l232 sig_type=std_logic lab=well6}
C {lab_pin.sym} -20 3380 0 0 {name=l233 sig_type=std_logic lab=tapb6}
C {lab_pin.sym} 20 3410 0 1 {name=l234 sig_type=std_logic lab=low}
C {lab_pin.sym} 20 3380 0 1 {name=l235 sig_type=std_logic lab=vss}
T {ladder switch to low} -60 3435 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 420 3380 0 0 {name=CP5P W=5 L=0.18 VM=1 model=cap_var_lvt spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {lab_pin.sym} 420 3350 0 0 {name=l236 sig_type=std_logic lab=propp}
C {lab_pin.sym} 420 3410 0 0 {name=l237 sig_type=std_logic lab=well5}
C {lab_pin.sym} 380 3400 0 0 {name=l238 sig_type=std_logic lab=vss}
T {tap, 0.35 MHz at step 4} 360 3435 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 840 3380 0 0 {name=CP5N W=5 L=0.18 VM=1 model=cap_var_lvt spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {lab_pin.sym} 840 3350 0 0 {name=l239 sig_type=std_logic lab=propn}
C {lab_pin.sym} 840 3410 0 0 {name=l240 sig_type=std_logic lab=well5}
C {lab_pin.sym} 800 3400 0 0 {name=l241 sig_type=std_logic lab=vss}
T {tap, 0.35 MHz at step 4} 780 3435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 3380 0 0 {name=MP5A W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 3410 0 1 {name=l242 sig_type=std_logic lab=tapb5}
C {lab_pin.sym} 1240 3380 0 0 {name=l243 sig_type=std_logic lab=ptap5}
C {lab_pin.sym} 1280 3350 0 1 {name=l244 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 3380 0 1 {name=l245 sig_type=std_logic lab=vdd}
T {inverter} 1200 3435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 3380 0 0 {name=MN5A W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 3350 0 1 {name=l246 sig_type=std_logic lab=tapb5}
C {lab_pin.sym} 1660 3380 0 0 {name=l247 sig_type=std_logic lab=ptap5}
C {lab_pin.sym} 1700 3410 0 1 {name=l248 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 3380 0 1 {name=l249 sig_type=std_logic lab=vss}
T {inverter} 1620 3435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 3380 0 0 {name=MP5B W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 3410 0 1 {name=l250 sig_type=std_logic lab=well5}
C {lab_pin.sym} 2080 3380 0 0 {name=l251 sig_type=std_logic lab=tapb5}
C {lab_pin.sym} 2120 3350 0 1 {name=l252 sig_type=std_logic lab=high}
C {lab_pin.sym} 2120 3380 0 1 {name=l253 sig_type=std_logic lab=vdd}
T {ladder switch to high} 2040 3435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3640 0 0 {name=MN5B W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3610 0 1 {name=l254 sig_type=std_logic lab=well5}
C {lab_pin.sym} -20 3640 0 0 {name=l255 sig_type=std_logic lab=tapb5}
C {lab_pin.sym} 20 3670 0 1 {name=l256 sig_type=std_logic lab=low}
C {lab_pin.sym} 20 3640 0 1 {name=l257 sig_type=std_logic lab=vss}
T {ladder switch to low} -60 3695 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 420 3640 0 0 {name=CP4P W=5 L=0.18 VM=1 model=cap_var_lvt spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {lab_pin.sym} 420 3610 0 0 {name=l258 sig_type=std_logic lab=propp}
C {lab_pin.sym} 420 3670 0 0 {name=l259 sig_type=std_logic lab=well4}
C {lab_pin.sym} 380 3660 0 0 {name=l260 sig_type=std_logic lab=vss}
T {tap, 0.35 MHz at step 4} 360 3695 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 840 3640 0 0 {name=CP4N W=5 L=0.18 VM=1 model=cap_var_lvt spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {lab_pin.sym} 840 3610 0 0 {name=l261 sig_type=std_logic lab=propn}
C {lab_pin.sym} 840 3670 0 0 {name=l262 sig_type=std_logic lab=well4}
C {lab_pin.sym} 800 3660 0 0 {name=l263 sig_type=std_logic lab=vss}
T {tap, 0.35 MHz at step 4} 780 3695 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 3640 0 0 {name=MP4A W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 3670 0 1 {name=l264 sig_type=std_logic lab=tapb4}
C {lab_pin.sym} 1240 3640 0 0 {name=l265 sig_type=std_logic lab=ptap4}
C {lab_pin.sym} 1280 3610 0 1 {name=l266 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 3640 0 1 {name=l267 sig_type=std_logic lab=vdd}
T {inverter} 1200 3695 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 3640 0 0 {name=MN4A W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 3610 0 1 {name=l268 sig_type=std_logic lab=tapb4}
C {lab_pin.sym} 1660 3640 0 0 {name=l269 sig_type=std_logic lab=ptap4}
C {lab_pin.sym} 1700 3670 0 1 {name=l270 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 3640 0 1 {name=l271 sig_type=std_logic lab=vss}
T {inverter} 1620 3695 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 3640 0 0 {name=MP4B W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 3670 0 1 {name=l272 sig_type=std_logic lab=well4}
C {lab_pin.sym} 2080 3640 0 0 {name=l273 sig_type=std_logic lab=tapb4}
C {lab_pin.sym} 2120 3610 0 1 {name=l274 sig_type=std_logic lab=high}
C {lab_pin.sym} 2120 3640 0 1 {name=l275 sig_type=std_logic lab=vdd}
T {ladder switch to high} 2040 3695 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3900 0 0 {name=MN4B W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3870 0 1 {name=l276 sig_type=std_logic lab=well4}
C {lab_pin.sym} -20 3900 0 0 {name=l277 sig_type=std_logic lab=tapb4}
C {lab_pin.sym} 20 3930 0 1 {name=l278 sig_type=std_logic lab=low}
C {lab_pin.sym} 20 3900 0 1 {name=l279 sig_type=std_logic lab=vss}
T {ladder switch to low} -60 3955 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 420 3900 0 0 {name=CP3P W=5 L=0.18 VM=1 model=cap_var_lvt spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {lab_pin.sym} 420 3870 0 0 {name=l280 sig_type=std_logic lab=propp}
C {lab_pin.sym} 420 3930 0 0 {name=l281 sig_type=std_logic lab=well3}
C {lab_pin.sym} 380 3920 0 0 {name=l282 sig_type=std_logic lab=vss}
T {tap, 0.35 MHz at step 4} 360 3955 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 840 3900 0 0 {name=CP3N W=5 L=0.18 VM=1 model=cap_var_lvt spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {lab_pin.sym} 840 3870 0 0 {name=l283 sig_type=std_logic lab=propn}
C {lab_pin.sym} 840 3930 0 0 {name=l284 sig_type=std_logic lab=well3}
C {lab_pin.sym} 800 3920 0 0 {name=l285 sig_type=std_logic lab=vss}
T {tap, 0.35 MHz at step 4} 780 3955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 3900 0 0 {name=MP3A W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 3930 0 1 {name=l286 sig_type=std_logic lab=tapb3}
C {lab_pin.sym} 1240 3900 0 0 {name=l287 sig_type=std_logic lab=ptap3}
C {lab_pin.sym} 1280 3870 0 1 {name=l288 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 3900 0 1 {name=l289 sig_type=std_logic lab=vdd}
T {inverter} 1200 3955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 3900 0 0 {name=MN3A W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 3870 0 1 {name=l290 sig_type=std_logic lab=tapb3}
C {lab_pin.sym} 1660 3900 0 0 {name=l291 sig_type=std_logic lab=ptap3}
C {lab_pin.sym} 1700 3930 0 1 {name=l292 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 3900 0 1 {name=l293 sig_type=std_logic lab=vss}
T {inverter} 1620 3955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 3900 0 0 {name=MP3B W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 3930 0 1 {name=l294 sig_type=std_logic lab=well3}
C {lab_pin.sym} 2080 3900 0 0 {name=l295 sig_type=std_logic lab=tapb3}
C {lab_pin.sym} 2120 3870 0 1 {name=l296 sig_type=std_logic lab=high}
C {lab_pin.sym} 2120 3900 0 1 {name=l297 sig_type=std_logic lab=vdd}
T {ladder switch to high} 2040 3955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4160 0 0 {name=MN3B W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4130 0 1 {name=l298 sig_type=std_logic lab=well3}
C {lab_pin.sym} -20 4160 0 0 {name=l299 sig_type=std_logic lab=tapb3}
C {lab_pin.sym} 20 4190 0 1 {name=l300 sig_type=std_logic lab=low}
C {lab_pin.sym} 20 4160 0 1 {name=l301 sig_type=std_logic lab=vss}
T {ladder switch to low} -60 4215 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 420 4160 0 0 {name=CP2P W=5 L=0.18 VM=1 model=cap_var_lvt spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {lab_pin.sym} 420 4130 0 0 {name=l302 sig_type=std_logic lab=propp}
C {lab_pin.sym} 420 4190 0 0 {name=l303 sig_type=std_logic lab=well2}
C {lab_pin.sym} 380 4180 0 0 {name=l304 sig_type=std_logic lab=vss}
T {tap, 0.35 MHz at step 4} 360 4215 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 840 4160 0 0 {name=CP2N W=5 L=0.18 VM=1 model=cap_var_lvt spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {lab_pin.sym} 840 4130 0 0 {name=l305 sig_type=std_logic lab=propn}
C {lab_pin.sym} 840 4190 0 0 {name=l306 sig_type=std_logic lab=well2}
C {lab_pin.sym} 800 4180 0 0 {name=l307 sig_type=std_logic lab=vss}
T {tap, 0.35 MHz at step 4} 780 4215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 4160 0 0 {name=MP2A W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 4190 0 1 {name=l308 sig_type=std_logic lab=tapb2}
C {lab_pin.sym} 1240 4160 0 0 {name=l309 sig_type=std_logic lab=ptap2}
C {lab_pin.sym} 1280 4130 0 1 {name=l310 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 4160 0 1 {name=l311 sig_type=std_logic lab=vdd}
T {inverter} 1200 4215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 4160 0 0 {name=MN2A W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 4130 0 1 {name=l312 sig_type=std_logic lab=tapb2}
C {lab_pin.sym} 1660 4160 0 0 {name=l313 sig_type=std_logic lab=ptap2}
C {lab_pin.sym} 1700 4190 0 1 {name=l314 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 4160 0 1 {name=l315 sig_type=std_logic lab=vss}
T {inverter} 1620 4215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 4160 0 0 {name=MP2B W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 4190 0 1 {name=l316 sig_type=std_logic lab=well2}
C {lab_pin.sym} 2080 4160 0 0 {name=l317 sig_type=std_logic lab=tapb2}
C {lab_pin.sym} 2120 4130 0 1 {name=l318 sig_type=std_logic lab=high}
C {lab_pin.sym} 2120 4160 0 1 {name=l319 sig_type=std_logic lab=vdd}
T {ladder switch to high} 2040 4215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4420 0 0 {name=MN2B W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4390 0 1 {name=l320 sig_type=std_logic lab=well2}
C {lab_pin.sym} -20 4420 0 0 {name=l321 sig_type=std_logic lab=tapb2}
C {lab_pin.sym} 20 4450 0 1 {name=l322 sig_type=std_logic lab=low}
C {lab_pin.sym} 20 4420 0 1 {name=l323 sig_type=std_logic lab=vss}
T {ladder switch to low} -60 4475 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 420 4420 0 0 {name=CP1P W=5 L=0.18 VM=1 model=cap_var_lvt spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {lab_pin.sym} 420 4390 0 0 {name=l324 sig_type=std_logic lab=propp}
C {lab_pin.sym} 420 4450 0 0 {name=l325 sig_type=std_logic lab=well1}
C {lab_pin.sym} 380 4440 0 0 {name=l326 sig_type=std_logic lab=vss}
T {tap, 0.35 MHz at step 4} 360 4475 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 840 4420 0 0 {name=CP1N W=5 L=0.18 VM=1 model=cap_var_lvt spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {lab_pin.sym} 840 4390 0 0 {name=l327 sig_type=std_logic lab=propn}
C {lab_pin.sym} 840 4450 0 0 {name=l328 sig_type=std_logic lab=well1}
C {lab_pin.sym} 800 4440 0 0 {name=l329 sig_type=std_logic lab=vss}
T {tap, 0.35 MHz at step 4} 780 4475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 4420 0 0 {name=MP1A W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 4450 0 1 {name=l330 sig_type=std_logic lab=tapb1}
C {lab_pin.sym} 1240 4420 0 0 {name=l331 sig_type=std_logic lab=ptap1}
C {lab_pin.sym} 1280 4390 0 1 {name=l332 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 4420 0 1 {name=l333 sig_type=std_logic lab=vdd}
T {inverter} 1200 4475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 4420 0 0 {name=MN1A W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 4390 0 1 {name=l334 sig_type=std_logic lab=tapb1}
C {lab_pin.sym} 1660 4420 0 0 {name=l335 sig_type=std_logic lab=ptap1}
C {lab_pin.sym} 1700 4450 0 1 {name=l336 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 4420 0 1 {name=l337 sig_type=std_logic lab=vss}
T {inverter} 1620 4475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 4420 0 0 {name=MP1B W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 4450 0 1 {name=l338 sig_type=std_logic lab=well1}
C {lab_pin.sym} 2080 4420 0 0 {name=l339 sig_type=std_logic lab=tapb1}
C {lab_pin.sym} 2120 4390 0 1 {name=l340 sig_type=std_logic lab=high}
C {lab_pin.sym} 2120 4420 0 1 {name=l341 sig_type=std_logic lab=vdd}
T {ladder switch to high} 2040 4475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4680 0 0 {name=MN1B W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4650 0 1 {name=l342 sig_type=std_logic lab=well1}
C {lab_pin.sym} -20 4680 0 0 {name=l343 sig_type=std_logic lab=tapb1}
C {lab_pin.sym} 20 4710 0 1 {name=l344 sig_type=std_logic lab=low}
C {lab_pin.sym} 20 4680 0 1 {name=l345 sig_type=std_logic lab=vss}
T {ladder switch to low} -60 4735 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 420 4680 0 0 {name=CP0P W=5 L=0.18 VM=1 model=cap_var_lvt spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {lab_pin.sym} 420 4650 0 0 {name=l346 sig_type=std_logic lab=propp}
C {lab_pin.sym} 420 4710 0 0 {name=l347 sig_type=std_logic lab=well0}
C {lab_pin.sym} 380 4700 0 0 {name=l348 sig_type=std_logic lab=vss}
T {tap, 0.35 MHz at step 4} 360 4735 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 840 4680 0 0 {name=CP0N W=5 L=0.18 VM=1 model=cap_var_lvt spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {lab_pin.sym} 840 4650 0 0 {name=l349 sig_type=std_logic lab=propn}
C {lab_pin.sym} 840 4710 0 0 {name=l350 sig_type=std_logic lab=well0}
C {lab_pin.sym} 800 4700 0 0 {name=l351 sig_type=std_logic lab=vss}
T {tap, 0.35 MHz at step 4} 780 4735 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 4680 0 0 {name=MP0A W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 4710 0 1 {name=l352 sig_type=std_logic lab=tapb0}
C {lab_pin.sym} 1240 4680 0 0 {name=l353 sig_type=std_logic lab=ptap0}
C {lab_pin.sym} 1280 4650 0 1 {name=l354 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 4680 0 1 {name=l355 sig_type=std_logic lab=vdd}
T {inverter} 1200 4735 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 4680 0 0 {name=MN0A W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 4650 0 1 {name=l356 sig_type=std_logic lab=tapb0}
C {lab_pin.sym} 1660 4680 0 0 {name=l357 sig_type=std_logic lab=ptap0}
C {lab_pin.sym} 1700 4710 0 1 {name=l358 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 4680 0 1 {name=l359 sig_type=std_logic lab=vss}
T {inverter} 1620 4735 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 4680 0 0 {name=MP0B W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 4710 0 1 {name=l360 sig_type=std_logic lab=well0}
C {lab_pin.sym} 2080 4680 0 0 {name=l361 sig_type=std_logic lab=tapb0}
C {lab_pin.sym} 2120 4650 0 1 {name=l362 sig_type=std_logic lab=high}
C {lab_pin.sym} 2120 4680 0 1 {name=l363 sig_type=std_logic lab=vdd}
T {ladder switch to high} 2040 4735 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4940 0 0 {name=MN0B W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4910 0 1 {name=l364 sig_type=std_logic lab=well0}
C {lab_pin.sym} -20 4940 0 0 {name=l365 sig_type=std_logic lab=tapb0}
C {lab_pin.sym} 20 4970 0 1 {name=l366 sig_type=std_logic lab=low}
C {lab_pin.sym} 20 4940 0 1 {name=l367 sig_type=std_logic lab=vss}
T {ladder switch to low} -60 4995 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 420 4940 0 0 {name=RL1 L=30 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 420 4910 0 0 {name=l368 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 4970 0 0 {name=l369 sig_type=std_logic lab=high}
C {lab_pin.sym} 400 4940 0 0 {name=l370 sig_type=std_logic lab=vss}
T {ladder top} 360 4995 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 840 4940 0 0 {name=RL2 L=1.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 840 4910 0 0 {name=l371 sig_type=std_logic lab=high}
C {lab_pin.sym} 840 4970 0 0 {name=l372 sig_type=std_logic lab=step1}
C {lab_pin.sym} 820 4940 0 0 {name=l373 sig_type=std_logic lab=vss}
T {ladder, one step} 780 4995 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 4940 0 0 {name=RL3 L=3.8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1260 4910 0 0 {name=l374 sig_type=std_logic lab=step1}
C {lab_pin.sym} 1260 4970 0 0 {name=l375 sig_type=std_logic lab=step2}
C {lab_pin.sym} 1240 4940 0 0 {name=l376 sig_type=std_logic lab=vss}
T {ladder, two steps} 1200 4995 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 4940 0 0 {name=RL4 L=7.6 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1680 4910 0 0 {name=l377 sig_type=std_logic lab=step2}
C {lab_pin.sym} 1680 4970 0 0 {name=l378 sig_type=std_logic lab=low}
C {lab_pin.sym} 1660 4940 0 0 {name=l379 sig_type=std_logic lab=vss}
T {ladder, four steps} 1620 4995 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 4940 0 0 {name=RL5 L=40 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 4910 0 0 {name=l380 sig_type=std_logic lab=low}
C {lab_pin.sym} 2100 4970 0 0 {name=l381 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 4940 0 0 {name=l382 sig_type=std_logic lab=vss}
T {ladder bottom, sets low near 0.9 V} 2040 4995 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 5200 0 0 {name=ML0 W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5230 0 1 {name=l383 sig_type=std_logic lab=step1}
C {lab_pin.sym} -20 5200 0 0 {name=l384 sig_type=std_logic lab=pstep0}
C {lab_pin.sym} 20 5170 0 1 {name=l385 sig_type=std_logic lab=high}
C {lab_pin.sym} 20 5200 0 1 {name=l386 sig_type=std_logic lab=vdd}
T {shorts a step when low} -60 5255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 5200 0 0 {name=ML1 W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 5230 0 1 {name=l387 sig_type=std_logic lab=step2}
C {lab_pin.sym} 400 5200 0 0 {name=l388 sig_type=std_logic lab=pstep1}
C {lab_pin.sym} 440 5170 0 1 {name=l389 sig_type=std_logic lab=step1}
C {lab_pin.sym} 440 5200 0 1 {name=l390 sig_type=std_logic lab=vdd}
T {shorts two steps when low} 360 5255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 5200 0 0 {name=ML2 W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 5230 0 1 {name=l391 sig_type=std_logic lab=low}
C {lab_pin.sym} 820 5200 0 0 {name=l392 sig_type=std_logic lab=pstep2}
C {lab_pin.sym} 860 5170 0 1 {name=l393 sig_type=std_logic lab=step2}
C {lab_pin.sym} 860 5200 0 1 {name=l394 sig_type=std_logic lab=vdd}
T {shorts four steps when low} 780 5255 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 5200 0 0 {name=C16 W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1260 5170 0 0 {name=l395 sig_type=std_logic lab=high}
C {lab_pin.sym} 1260 5230 0 0 {name=l396 sig_type=std_logic lab=vss}
T {ladder filter} 1200 5255 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 5200 0 0 {name=C17 W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1680 5170 0 0 {name=l397 sig_type=std_logic lab=low}
C {lab_pin.sym} 1680 5230 0 0 {name=l398 sig_type=std_logic lab=vss}
T {ladder filter} 1620 5255 0 0 0.2 0.2 {}
