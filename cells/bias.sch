v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p_en lab=en}
C {opin.sym} -600 40 0 0 {name=p_ibias15 lab=ibias15}
C {opin.sym} -600 80 0 0 {name=p_ibias14 lab=ibias14}
C {opin.sym} -600 120 0 0 {name=p_ibias13 lab=ibias13}
C {opin.sym} -600 160 0 0 {name=p_ibias12 lab=ibias12}
C {opin.sym} -600 200 0 0 {name=p_ibias11 lab=ibias11}
C {opin.sym} -600 240 0 0 {name=p_ibias10 lab=ibias10}
C {opin.sym} -600 280 0 0 {name=p_ibias9 lab=ibias9}
C {opin.sym} -600 320 0 0 {name=p_ibias8 lab=ibias8}
C {opin.sym} -600 360 0 0 {name=p_ibias7 lab=ibias7}
C {opin.sym} -600 400 0 0 {name=p_ibias6 lab=ibias6}
C {opin.sym} -600 440 0 0 {name=p_ibias5 lab=ibias5}
C {opin.sym} -600 480 0 0 {name=p_ibias4 lab=ibias4}
C {opin.sym} -600 520 0 0 {name=p_ibias3 lab=ibias3}
C {opin.sym} -600 560 0 0 {name=p_ibias2 lab=ibias2}
C {opin.sym} -600 600 0 0 {name=p_ibias1 lab=ibias1}
C {opin.sym} -600 640 0 0 {name=p_ibias0 lab=ibias0}
C {iopin.sym} -600 680 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -600 720 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Menable_p L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {enable inverter} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=Menable_n L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l5 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} -20 150 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 180 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 150 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=Mtop_left L=2 W=32 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l9 sig_type=std_logic lab=cascode_left}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 420 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {same as every output mirror} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=Mtop_right L=2 W=32 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 30 0 0 {name=l13 sig_type=std_logic lab=cascode_right}
C {lab_pin.sym} 680 0 0 0 {name=l14 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 720 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {same as every output mirror} 760 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 150 0 0 {name=Mcascode_left L=0.5 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 180 0 0 {name=l17 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 380 150 0 0 {name=l18 sig_type=std_logic lab=gate_cascode}
C {lab_pin.sym} 420 120 0 0 {name=l19 sig_type=std_logic lab=cascode_left}
C {lab_pin.sym} 420 150 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {cascode, keeps the core at the outputs drain voltage} 460 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 150 0 0 {name=Mcascode_right L=0.5 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 180 0 0 {name=l21 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 680 150 0 0 {name=l22 sig_type=std_logic lab=gate_cascode}
C {lab_pin.sym} 720 120 0 0 {name=l23 sig_type=std_logic lab=cascode_right}
C {lab_pin.sym} 720 150 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {diode taken from the cascode drain} 760 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=Mdiode L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l25 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 380 300 0 0 {name=l26 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 420 330 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l28 sig_type=std_logic lab=vss}
T {unit device, long for low output conductance} 460 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=Mwide L=4 W=8 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 270 0 0 {name=l29 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 680 300 0 0 {name=l30 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 720 330 0 0 {name=l31 sig_type=std_logic lab=source}
C {lab_pin.sym} 720 300 0 0 {name=l32 sig_type=std_logic lab=vss}
T {four units, sets gm with the resistor} 760 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 740 450 0 0 {name=Rset L=11.29 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 740 420 0 0 {name=l33 sig_type=std_logic lab=source}
C {lab_pin.sym} 740 480 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 450 0 0 {name=l35 sig_type=std_logic lab=vss}
T {sets 20 uA, gm of the unit device is about 1/R} 800 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=Mcascode_sink L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l36 sig_type=std_logic lab=gate_cascode}
C {lab_pin.sym} 980 300 0 0 {name=l37 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1020 330 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 300 0 0 {name=l39 sig_type=std_logic lab=vss}
T {copy of the unit current} 1060 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 0 {name=Mcascode_bias L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 130 0 0 {name=l40 sig_type=std_logic lab=gate_cascode}
C {lab_pin.sym} 980 100 0 0 {name=l41 sig_type=std_logic lab=gate_cascode}
C {lab_pin.sym} 1020 70 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 100 0 0 {name=l43 sig_type=std_logic lab=vdd}
T {weak diode, leaves about 0.4 V across each mirror} 1060 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=Mstart_load L=10 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l44 sig_type=std_logic lab=start}
C {lab_pin.sym} 1280 0 0 0 {name=l45 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 1320 -30 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 0 0 0 {name=l47 sig_type=std_logic lab=vdd}
T {weak load, enabled with the cell} 1360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 150 0 0 {name=Mstart_sense L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 120 0 0 {name=l48 sig_type=std_logic lab=start}
C {lab_pin.sym} 1280 150 0 0 {name=l49 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1320 180 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 150 0 0 {name=l51 sig_type=std_logic lab=vss}
T {pulls start low once the core runs} 1360 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 150 0 0 {name=Mstart_kick L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 120 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 150 0 0 {name=l53 sig_type=std_logic lab=start}
C {lab_pin.sym} 1620 180 0 0 {name=l54 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1620 150 0 0 {name=l55 sig_type=std_logic lab=vss}
T {lifts gate_n while start is high} 1660 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=Mstart_pull L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l56 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1580 300 0 0 {name=l57 sig_type=std_logic lab=start}
C {lab_pin.sym} 1620 330 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l59 sig_type=std_logic lab=vss}
T {pulls gate_p down too, its 10 pF of mirror gates would start slowly} 1660 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=Mstart_off L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 270 0 0 {name=l60 sig_type=std_logic lab=start}
C {lab_pin.sym} 1280 300 0 0 {name=l61 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 1320 330 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 300 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=Moff_p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 30 0 0 {name=l64 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1880 0 0 0 {name=l65 sig_type=std_logic lab=en}
C {lab_pin.sym} 1920 -30 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 0 0 0 {name=l67 sig_type=std_logic lab=vdd}
T {off, all pmos gates to vdd} 1960 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=Moff_cascode L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 30 0 0 {name=l68 sig_type=std_logic lab=gate_cascode}
C {lab_pin.sym} 2180 0 0 0 {name=l69 sig_type=std_logic lab=en}
C {lab_pin.sym} 2220 -30 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 0 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 300 0 0 {name=Moff_n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 270 0 0 {name=l72 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1880 300 0 0 {name=l73 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 1920 330 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 300 0 0 {name=l75 sig_type=std_logic lab=vss}
T {off, nmos gate to vss} 1960 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=Mout15 L=2 W=32 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 30 0 0 {name=l76 sig_type=std_logic lab=drain15}
C {lab_pin.sym} 2580 0 0 0 {name=l77 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 2620 -30 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 0 0 0 {name=l79 sig_type=std_logic lab=vdd}
T {20 uA mirror, large area for matching between outputs} 2660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 150 0 0 {name=Mout_cascode15 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 180 0 0 {name=l80 sig_type=std_logic lab=ibias15}
C {lab_pin.sym} 2580 150 0 0 {name=l81 sig_type=std_logic lab=gate_cascode}
C {lab_pin.sym} 2620 120 0 0 {name=l82 sig_type=std_logic lab=drain15}
C {lab_pin.sym} 2620 150 0 0 {name=l83 sig_type=std_logic lab=vdd}
T {output cascode} 2660 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 0 0 0 {name=Mout14 L=2 W=32 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 30 0 0 {name=l84 sig_type=std_logic lab=drain14}
C {lab_pin.sym} 2880 0 0 0 {name=l85 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 2920 -30 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2920 0 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2900 150 0 0 {name=Mout_cascode14 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 180 0 0 {name=l88 sig_type=std_logic lab=ibias14}
C {lab_pin.sym} 2880 150 0 0 {name=l89 sig_type=std_logic lab=gate_cascode}
C {lab_pin.sym} 2920 120 0 0 {name=l90 sig_type=std_logic lab=drain14}
C {lab_pin.sym} 2920 150 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=Mout13 L=2 W=32 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 30 0 0 {name=l92 sig_type=std_logic lab=drain13}
C {lab_pin.sym} 3180 0 0 0 {name=l93 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 3220 -30 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 0 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3200 150 0 0 {name=Mout_cascode13 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 180 0 0 {name=l96 sig_type=std_logic lab=ibias13}
C {lab_pin.sym} 3180 150 0 0 {name=l97 sig_type=std_logic lab=gate_cascode}
C {lab_pin.sym} 3220 120 0 0 {name=l98 sig_type=std_logic lab=drain13}
C {lab_pin.sym} 3220 150 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3500 0 0 0 {name=Mout12 L=2 W=32 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 30 0 0 {name=l100 sig_type=std_logic lab=drain12}
C {lab_pin.sym} 3480 0 0 0 {name=l101 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 3520 -30 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3520 0 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3500 150 0 0 {name=Mout_cascode12 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 180 0 0 {name=l104 sig_type=std_logic lab=ibias12}
C {lab_pin.sym} 3480 150 0 0 {name=l105 sig_type=std_logic lab=gate_cascode}
C {lab_pin.sym} 3520 120 0 0 {name=l106 sig_type=std_logic lab=drain12}
C {lab_pin.sym} 3520 150 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3800 0 0 0 {name=Mout11 L=2 W=32 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 30 0 0 {name=l108 sig_type=std_logic lab=drain11}
C {lab_pin.sym} 3780 0 0 0 {name=l109 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 3820 -30 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3820 0 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3800 150 0 0 {name=Mout_cascode11 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 180 0 0 {name=l112 sig_type=std_logic lab=ibias11}
C {lab_pin.sym} 3780 150 0 0 {name=l113 sig_type=std_logic lab=gate_cascode}
C {lab_pin.sym} 3820 120 0 0 {name=l114 sig_type=std_logic lab=drain11}
C {lab_pin.sym} 3820 150 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4100 0 0 0 {name=Mout10 L=2 W=32 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4120 30 0 0 {name=l116 sig_type=std_logic lab=drain10}
C {lab_pin.sym} 4080 0 0 0 {name=l117 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 4120 -30 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4120 0 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4100 150 0 0 {name=Mout_cascode10 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4120 180 0 0 {name=l120 sig_type=std_logic lab=ibias10}
C {lab_pin.sym} 4080 150 0 0 {name=l121 sig_type=std_logic lab=gate_cascode}
C {lab_pin.sym} 4120 120 0 0 {name=l122 sig_type=std_logic lab=drain10}
C {lab_pin.sym} 4120 150 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4400 0 0 0 {name=Mout9 L=2 W=32 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 30 0 0 {name=l124 sig_type=std_logic lab=drain9}
C {lab_pin.sym} 4380 0 0 0 {name=l125 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 4420 -30 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4420 0 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4400 150 0 0 {name=Mout_cascode9 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 180 0 0 {name=l128 sig_type=std_logic lab=ibias9}
C {lab_pin.sym} 4380 150 0 0 {name=l129 sig_type=std_logic lab=gate_cascode}
C {lab_pin.sym} 4420 120 0 0 {name=l130 sig_type=std_logic lab=drain9}
C {lab_pin.sym} 4420 150 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4700 0 0 0 {name=Mout8 L=2 W=32 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4720 30 0 0 {name=l132 sig_type=std_logic lab=drain8}
C {lab_pin.sym} 4680 0 0 0 {name=l133 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 4720 -30 0 0 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4720 0 0 0 {name=l135 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4700 150 0 0 {name=Mout_cascode8 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4720 180 0 0 {name=l136 sig_type=std_logic lab=ibias8}
C {lab_pin.sym} 4680 150 0 0 {name=l137 sig_type=std_logic lab=gate_cascode}
C {lab_pin.sym} 4720 120 0 0 {name=l138 sig_type=std_logic lab=drain8}
C {lab_pin.sym} 4720 150 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5000 0 0 0 {name=Mout7 L=2 W=32 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 30 0 0 {name=l140 sig_type=std_logic lab=drain7}
C {lab_pin.sym} 4980 0 0 0 {name=l141 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 5020 -30 0 0 {name=l142 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5020 0 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5000 150 0 0 {name=Mout_cascode7 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 180 0 0 {name=l144 sig_type=std_logic lab=ibias7}
C {lab_pin.sym} 4980 150 0 0 {name=l145 sig_type=std_logic lab=gate_cascode}
C {lab_pin.sym} 5020 120 0 0 {name=l146 sig_type=std_logic lab=drain7}
C {lab_pin.sym} 5020 150 0 0 {name=l147 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5300 0 0 0 {name=Mout6 L=2 W=32 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5320 30 0 0 {name=l148 sig_type=std_logic lab=drain6}
C {lab_pin.sym} 5280 0 0 0 {name=l149 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 5320 -30 0 0 {name=l150 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5320 0 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5300 150 0 0 {name=Mout_cascode6 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5320 180 0 0 {name=l152 sig_type=std_logic lab=ibias6}
C {lab_pin.sym} 5280 150 0 0 {name=l153 sig_type=std_logic lab=gate_cascode}
C {lab_pin.sym} 5320 120 0 0 {name=l154 sig_type=std_logic lab=drain6}
C {lab_pin.sym} 5320 150 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5600 0 0 0 {name=Mout5 L=2 W=32 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5620 30 0 0 {name=l156 sig_type=std_logic lab=drain5}
C {lab_pin.sym} 5580 0 0 0 {name=l157 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 5620 -30 0 0 {name=l158 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5620 0 0 0 {name=l159 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5600 150 0 0 {name=Mout_cascode5 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5620 180 0 0 {name=l160 sig_type=std_logic lab=ibias5}
C {lab_pin.sym} 5580 150 0 0 {name=l161 sig_type=std_logic lab=gate_cascode}
C {lab_pin.sym} 5620 120 0 0 {name=l162 sig_type=std_logic lab=drain5}
C {lab_pin.sym} 5620 150 0 0 {name=l163 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5900 0 0 0 {name=Mout4 L=2 W=32 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5920 30 0 0 {name=l164 sig_type=std_logic lab=drain4}
C {lab_pin.sym} 5880 0 0 0 {name=l165 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 5920 -30 0 0 {name=l166 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5920 0 0 0 {name=l167 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5900 150 0 0 {name=Mout_cascode4 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5920 180 0 0 {name=l168 sig_type=std_logic lab=ibias4}
C {lab_pin.sym} 5880 150 0 0 {name=l169 sig_type=std_logic lab=gate_cascode}
C {lab_pin.sym} 5920 120 0 0 {name=l170 sig_type=std_logic lab=drain4}
C {lab_pin.sym} 5920 150 0 0 {name=l171 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6200 0 0 0 {name=Mout3 L=2 W=32 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6220 30 0 0 {name=l172 sig_type=std_logic lab=drain3}
C {lab_pin.sym} 6180 0 0 0 {name=l173 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 6220 -30 0 0 {name=l174 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6220 0 0 0 {name=l175 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6200 150 0 0 {name=Mout_cascode3 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6220 180 0 0 {name=l176 sig_type=std_logic lab=ibias3}
C {lab_pin.sym} 6180 150 0 0 {name=l177 sig_type=std_logic lab=gate_cascode}
C {lab_pin.sym} 6220 120 0 0 {name=l178 sig_type=std_logic lab=drain3}
C {lab_pin.sym} 6220 150 0 0 {name=l179 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6500 0 0 0 {name=Mout2 L=2 W=32 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6520 30 0 0 {name=l180 sig_type=std_logic lab=drain2}
C {lab_pin.sym} 6480 0 0 0 {name=l181 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 6520 -30 0 0 {name=l182 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6520 0 0 0 {name=l183 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6500 150 0 0 {name=Mout_cascode2 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6520 180 0 0 {name=l184 sig_type=std_logic lab=ibias2}
C {lab_pin.sym} 6480 150 0 0 {name=l185 sig_type=std_logic lab=gate_cascode}
C {lab_pin.sym} 6520 120 0 0 {name=l186 sig_type=std_logic lab=drain2}
C {lab_pin.sym} 6520 150 0 0 {name=l187 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6800 0 0 0 {name=Mout1 L=2 W=32 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6820 30 0 0 {name=l188 sig_type=std_logic lab=drain1}
C {lab_pin.sym} 6780 0 0 0 {name=l189 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 6820 -30 0 0 {name=l190 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6820 0 0 0 {name=l191 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6800 150 0 0 {name=Mout_cascode1 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6820 180 0 0 {name=l192 sig_type=std_logic lab=ibias1}
C {lab_pin.sym} 6780 150 0 0 {name=l193 sig_type=std_logic lab=gate_cascode}
C {lab_pin.sym} 6820 120 0 0 {name=l194 sig_type=std_logic lab=drain1}
C {lab_pin.sym} 6820 150 0 0 {name=l195 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 7100 0 0 0 {name=Mout0 L=2 W=32 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7120 30 0 0 {name=l196 sig_type=std_logic lab=drain0}
C {lab_pin.sym} 7080 0 0 0 {name=l197 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 7120 -30 0 0 {name=l198 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7120 0 0 0 {name=l199 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 7100 150 0 0 {name=Mout_cascode0 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7120 180 0 0 {name=l200 sig_type=std_logic lab=ibias0}
C {lab_pin.sym} 7080 150 0 0 {name=l201 sig_type=std_logic lab=gate_cascode}
C {lab_pin.sym} 7120 120 0 0 {name=l202 sig_type=std_logic lab=drain0}
C {lab_pin.sym} 7120 150 0 0 {name=l203 sig_type=std_logic lab=vdd}
C {capa.sym} 1000 600 0 0 {name=Cwire_p m=1 value=50f}
C {lab_pin.sym} 1000 570 0 0 {name=l204 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1000 630 0 0 {name=l205 sig_type=std_logic lab=vdd}
T {wire load} 1060 580 0 0 0.2 0.2 {}
C {capa.sym} 1200 600 0 0 {name=Cwire_cascode m=1 value=50f}
C {lab_pin.sym} 1200 570 0 0 {name=l206 sig_type=std_logic lab=gate_cascode}
C {lab_pin.sym} 1200 630 0 0 {name=l207 sig_type=std_logic lab=vdd}
T {wire load} 1260 580 0 0 0.2 0.2 {}
