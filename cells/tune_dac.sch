v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p_code9 lab=code9}
C {ipin.sym} -400 40 0 0 {name=p_code8 lab=code8}
C {ipin.sym} -400 80 0 0 {name=p_code7 lab=code7}
C {ipin.sym} -400 120 0 0 {name=p_code6 lab=code6}
C {ipin.sym} -400 160 0 0 {name=p_code5 lab=code5}
C {ipin.sym} -400 200 0 0 {name=p_code4 lab=code4}
C {ipin.sym} -400 240 0 0 {name=p_code3 lab=code3}
C {ipin.sym} -400 280 0 0 {name=p_code2 lab=code2}
C {ipin.sym} -400 320 0 0 {name=p_code1 lab=code1}
C {ipin.sym} -400 360 0 0 {name=p_code0 lab=code0}
C {opin.sym} -400 400 0 0 {name=p_out lab=out}
C {iopin.sym} -400 440 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 480 0 0 {name=p_vss lab=vss}
C {sky130_stdcells/buf_1.sym} -200 160 0 0 {name=xreceiver0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -240 160 0 0 {name=l1 sig_type=std_logic lab=code0}
C {lab_pin.sym} -160 160 0 0 {name=l2 sig_type=std_logic lab=drive0}
C {capa.sym} -120 250 0 0 {name=Cwiredrive0 m=1 value=5f}
C {lab_pin.sym} -120 220 0 0 {name=l3 sig_type=std_logic lab=drive0}
C {lab_pin.sym} -120 280 0 0 {name=l4 sig_type=std_logic lab=vss}
T {wire load} -60 230 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_8.sym} 0 0 0 0 {name=xswitch0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 0 0 0 {name=l5 sig_type=std_logic lab=drive0}
C {lab_pin.sym} 40 0 0 0 {name=l6 sig_type=std_logic lab=switch0}
T {buf_8 switch, its resistance error stays small against the low bit weights} -40 -80 0 0 0.2 0.2 {}
C {capa.sym} 120 250 0 0 {name=Cwire0 m=1 value=5f}
C {lab_pin.sym} 120 220 0 0 {name=l7 sig_type=std_logic lab=switch0}
C {lab_pin.sym} 120 280 0 0 {name=l8 sig_type=std_logic lab=vss}
T {wire load} 180 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 60 300 0 0 {name=Rleg0 L=15.121 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 60 270 0 0 {name=l9 sig_type=std_logic lab=switch0}
C {lab_pin.sym} 60 330 0 0 {name=l10 sig_type=std_logic lab=leg0}
C {lab_pin.sym} 40 300 0 0 {name=l11 sig_type=std_logic lab=vss}
T {R less the switch resistance} 120 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 60 420 0 0 {name=Rlegunit0 L=15.870 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 60 390 0 0 {name=l12 sig_type=std_logic lab=leg0}
C {lab_pin.sym} 60 450 0 0 {name=l13 sig_type=std_logic lab=node0}
C {lab_pin.sym} 40 420 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 60 550 0 0 {name=Rseries0 L=15.870 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 60 520 0 0 {name=l15 sig_type=std_logic lab=node0}
C {lab_pin.sym} 60 580 0 0 {name=l16 sig_type=std_logic lab=node1}
C {lab_pin.sym} 40 550 0 0 {name=l17 sig_type=std_logic lab=vss}
T {R, also the ladder output resistance} 120 530 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 300 160 0 0 {name=xreceiver1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 260 160 0 0 {name=l18 sig_type=std_logic lab=code1}
C {lab_pin.sym} 340 160 0 0 {name=l19 sig_type=std_logic lab=drive1}
C {capa.sym} 380 250 0 0 {name=Cwiredrive1 m=1 value=5f}
C {lab_pin.sym} 380 220 0 0 {name=l20 sig_type=std_logic lab=drive1}
C {lab_pin.sym} 380 280 0 0 {name=l21 sig_type=std_logic lab=vss}
T {wire load} 440 230 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_8.sym} 500 0 0 0 {name=xswitch1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 460 0 0 0 {name=l22 sig_type=std_logic lab=drive1}
C {lab_pin.sym} 540 0 0 0 {name=l23 sig_type=std_logic lab=switch1}
T {buf_8 switch, its resistance error stays small against the low bit weights} 460 -80 0 0 0.2 0.2 {}
C {capa.sym} 620 250 0 0 {name=Cwire1 m=1 value=5f}
C {lab_pin.sym} 620 220 0 0 {name=l24 sig_type=std_logic lab=switch1}
C {lab_pin.sym} 620 280 0 0 {name=l25 sig_type=std_logic lab=vss}
T {wire load} 680 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 560 300 0 0 {name=Rleg1 L=15.121 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 560 270 0 0 {name=l26 sig_type=std_logic lab=switch1}
C {lab_pin.sym} 560 330 0 0 {name=l27 sig_type=std_logic lab=leg1}
C {lab_pin.sym} 540 300 0 0 {name=l28 sig_type=std_logic lab=vss}
T {R less the switch resistance} 620 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 560 420 0 0 {name=Rlegunit1 L=15.870 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 560 390 0 0 {name=l29 sig_type=std_logic lab=leg1}
C {lab_pin.sym} 560 450 0 0 {name=l30 sig_type=std_logic lab=node1}
C {lab_pin.sym} 540 420 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 560 550 0 0 {name=Rseries1 L=15.870 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 560 520 0 0 {name=l32 sig_type=std_logic lab=node1}
C {lab_pin.sym} 560 580 0 0 {name=l33 sig_type=std_logic lab=node2}
C {lab_pin.sym} 540 550 0 0 {name=l34 sig_type=std_logic lab=vss}
T {R, also the ladder output resistance} 620 530 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 800 160 0 0 {name=xreceiver2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 760 160 0 0 {name=l35 sig_type=std_logic lab=code2}
C {lab_pin.sym} 840 160 0 0 {name=l36 sig_type=std_logic lab=drive2}
C {capa.sym} 880 250 0 0 {name=Cwiredrive2 m=1 value=5f}
C {lab_pin.sym} 880 220 0 0 {name=l37 sig_type=std_logic lab=drive2}
C {lab_pin.sym} 880 280 0 0 {name=l38 sig_type=std_logic lab=vss}
T {wire load} 940 230 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_8.sym} 1000 0 0 0 {name=xswitch2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 0 0 0 {name=l39 sig_type=std_logic lab=drive2}
C {lab_pin.sym} 1040 0 0 0 {name=l40 sig_type=std_logic lab=switch2}
T {buf_8 switch, its resistance error stays small against the low bit weights} 960 -80 0 0 0.2 0.2 {}
C {capa.sym} 1120 250 0 0 {name=Cwire2 m=1 value=5f}
C {lab_pin.sym} 1120 220 0 0 {name=l41 sig_type=std_logic lab=switch2}
C {lab_pin.sym} 1120 280 0 0 {name=l42 sig_type=std_logic lab=vss}
T {wire load} 1180 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1060 300 0 0 {name=Rleg2 L=15.121 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1060 270 0 0 {name=l43 sig_type=std_logic lab=switch2}
C {lab_pin.sym} 1060 330 0 0 {name=l44 sig_type=std_logic lab=leg2}
C {lab_pin.sym} 1040 300 0 0 {name=l45 sig_type=std_logic lab=vss}
T {R less the switch resistance} 1120 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1060 420 0 0 {name=Rlegunit2 L=15.870 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1060 390 0 0 {name=l46 sig_type=std_logic lab=leg2}
C {lab_pin.sym} 1060 450 0 0 {name=l47 sig_type=std_logic lab=node2}
C {lab_pin.sym} 1040 420 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1060 550 0 0 {name=Rseries2 L=15.870 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1060 520 0 0 {name=l49 sig_type=std_logic lab=node2}
C {lab_pin.sym} 1060 580 0 0 {name=l50 sig_type=std_logic lab=node3}
C {lab_pin.sym} 1040 550 0 0 {name=l51 sig_type=std_logic lab=vss}
T {R, also the ladder output resistance} 1120 530 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 1300 160 0 0 {name=xreceiver3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1260 160 0 0 {name=l52 sig_type=std_logic lab=code3}
C {lab_pin.sym} 1340 160 0 0 {name=l53 sig_type=std_logic lab=drive3}
C {capa.sym} 1380 250 0 0 {name=Cwiredrive3 m=1 value=5f}
C {lab_pin.sym} 1380 220 0 0 {name=l54 sig_type=std_logic lab=drive3}
C {lab_pin.sym} 1380 280 0 0 {name=l55 sig_type=std_logic lab=vss}
T {wire load} 1440 230 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_8.sym} 1500 0 0 0 {name=xswitch3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1460 0 0 0 {name=l56 sig_type=std_logic lab=drive3}
C {lab_pin.sym} 1540 0 0 0 {name=l57 sig_type=std_logic lab=switch3}
T {buf_8 switch, its resistance error stays small against the low bit weights} 1460 -80 0 0 0.2 0.2 {}
C {capa.sym} 1620 250 0 0 {name=Cwire3 m=1 value=5f}
C {lab_pin.sym} 1620 220 0 0 {name=l58 sig_type=std_logic lab=switch3}
C {lab_pin.sym} 1620 280 0 0 {name=l59 sig_type=std_logic lab=vss}
T {wire load} 1680 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1560 300 0 0 {name=Rleg3 L=15.121 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1560 270 0 0 {name=l60 sig_type=std_logic lab=switch3}
C {lab_pin.sym} 1560 330 0 0 {name=l61 sig_type=std_logic lab=leg3}
C {lab_pin.sym} 1540 300 0 0 {name=l62 sig_type=std_logic lab=vss}
T {R less the switch resistance} 1620 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1560 420 0 0 {name=Rlegunit3 L=15.870 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1560 390 0 0 {name=l63 sig_type=std_logic lab=leg3}
C {lab_pin.sym} 1560 450 0 0 {name=l64 sig_type=std_logic lab=node3}
C {lab_pin.sym} 1540 420 0 0 {name=l65 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1560 550 0 0 {name=Rseries3 L=15.870 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1560 520 0 0 {name=l66 sig_type=std_logic lab=node3}
C {lab_pin.sym} 1560 580 0 0 {name=l67 sig_type=std_logic lab=node4}
C {lab_pin.sym} 1540 550 0 0 {name=l68 sig_type=std_logic lab=vss}
T {R, also the ladder output resistance} 1620 530 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 1800 160 0 0 {name=xreceiver4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1760 160 0 0 {name=l69 sig_type=std_logic lab=code4}
C {lab_pin.sym} 1840 160 0 0 {name=l70 sig_type=std_logic lab=drive4}
C {capa.sym} 1880 250 0 0 {name=Cwiredrive4 m=1 value=5f}
C {lab_pin.sym} 1880 220 0 0 {name=l71 sig_type=std_logic lab=drive4}
C {lab_pin.sym} 1880 280 0 0 {name=l72 sig_type=std_logic lab=vss}
T {wire load} 1940 230 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_8.sym} 2000 0 0 0 {name=xswitch4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1960 0 0 0 {name=l73 sig_type=std_logic lab=drive4}
C {lab_pin.sym} 2040 0 0 0 {name=l74 sig_type=std_logic lab=switch4}
T {buf_8 switch, its resistance error stays small against the low bit weights} 1960 -80 0 0 0.2 0.2 {}
C {capa.sym} 2120 250 0 0 {name=Cwire4 m=1 value=5f}
C {lab_pin.sym} 2120 220 0 0 {name=l75 sig_type=std_logic lab=switch4}
C {lab_pin.sym} 2120 280 0 0 {name=l76 sig_type=std_logic lab=vss}
T {wire load} 2180 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2060 300 0 0 {name=Rleg4 L=15.121 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2060 270 0 0 {name=l77 sig_type=std_logic lab=switch4}
C {lab_pin.sym} 2060 330 0 0 {name=l78 sig_type=std_logic lab=leg4}
C {lab_pin.sym} 2040 300 0 0 {name=l79 sig_type=std_logic lab=vss}
T {R less the switch resistance} 2120 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2060 420 0 0 {name=Rlegunit4 L=15.870 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2060 390 0 0 {name=l80 sig_type=std_logic lab=leg4}
C {lab_pin.sym} 2060 450 0 0 {name=l81 sig_type=std_logic lab=node4}
C {lab_pin.sym} 2040 420 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2060 550 0 0 {name=Rseries4 L=15.870 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2060 520 0 0 {name=l83 sig_type=std_logic lab=node4}
C {lab_pin.sym} 2060 580 0 0 {name=l84 sig_type=std_logic lab=node5}
C {lab_pin.sym} 2040 550 0 0 {name=l85 sig_type=std_logic lab=vss}
T {R, also the ladder output resistance} 2120 530 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 2300 160 0 0 {name=xreceiver5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2260 160 0 0 {name=l86 sig_type=std_logic lab=code5}
C {lab_pin.sym} 2340 160 0 0 {name=l87 sig_type=std_logic lab=drive5}
C {capa.sym} 2380 250 0 0 {name=Cwiredrive5 m=1 value=5f}
C {lab_pin.sym} 2380 220 0 0 {name=l88 sig_type=std_logic lab=drive5}
C {lab_pin.sym} 2380 280 0 0 {name=l89 sig_type=std_logic lab=vss}
T {wire load} 2440 230 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_16.sym} 2500 0 0 0 {name=xswitch5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2460 0 0 0 {name=l90 sig_type=std_logic lab=drive5}
C {lab_pin.sym} 2540 0 0 0 {name=l91 sig_type=std_logic lab=switch5}
T {buf_16 switch, its average resistance is taken out of the leg} 2460 -80 0 0 0.2 0.2 {}
C {capa.sym} 2620 250 0 0 {name=Cwire5 m=1 value=5f}
C {lab_pin.sym} 2620 220 0 0 {name=l92 sig_type=std_logic lab=switch5}
C {lab_pin.sym} 2620 280 0 0 {name=l93 sig_type=std_logic lab=vss}
T {wire load} 2680 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2560 300 0 0 {name=Rleg5 L=15.499 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2560 270 0 0 {name=l94 sig_type=std_logic lab=switch5}
C {lab_pin.sym} 2560 330 0 0 {name=l95 sig_type=std_logic lab=leg5}
C {lab_pin.sym} 2540 300 0 0 {name=l96 sig_type=std_logic lab=vss}
T {R less the switch resistance} 2620 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2560 420 0 0 {name=Rlegunit5 L=15.870 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2560 390 0 0 {name=l97 sig_type=std_logic lab=leg5}
C {lab_pin.sym} 2560 450 0 0 {name=l98 sig_type=std_logic lab=node5}
C {lab_pin.sym} 2540 420 0 0 {name=l99 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2560 550 0 0 {name=Rseries5 L=15.870 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2560 520 0 0 {name=l100 sig_type=std_logic lab=node5}
C {lab_pin.sym} 2560 580 0 0 {name=l101 sig_type=std_logic lab=node6}
C {lab_pin.sym} 2540 550 0 0 {name=l102 sig_type=std_logic lab=vss}
T {R, also the ladder output resistance} 2620 530 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 2800 160 0 0 {name=xreceiver6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2760 160 0 0 {name=l103 sig_type=std_logic lab=code6}
C {lab_pin.sym} 2840 160 0 0 {name=l104 sig_type=std_logic lab=drive6}
C {capa.sym} 2880 250 0 0 {name=Cwiredrive6 m=1 value=5f}
C {lab_pin.sym} 2880 220 0 0 {name=l105 sig_type=std_logic lab=drive6}
C {lab_pin.sym} 2880 280 0 0 {name=l106 sig_type=std_logic lab=vss}
T {wire load} 2940 230 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_16.sym} 3000 0 0 0 {name=xswitch6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2960 0 0 0 {name=l107 sig_type=std_logic lab=drive6}
C {lab_pin.sym} 3040 0 0 0 {name=l108 sig_type=std_logic lab=switch6}
T {buf_16 switch, its average resistance is taken out of the leg} 2960 -80 0 0 0.2 0.2 {}
C {capa.sym} 3120 250 0 0 {name=Cwire6 m=1 value=5f}
C {lab_pin.sym} 3120 220 0 0 {name=l109 sig_type=std_logic lab=switch6}
C {lab_pin.sym} 3120 280 0 0 {name=l110 sig_type=std_logic lab=vss}
T {wire load} 3180 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 3060 300 0 0 {name=Rleg6 L=15.499 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3060 270 0 0 {name=l111 sig_type=std_logic lab=switch6}
C {lab_pin.sym} 3060 330 0 0 {name=l112 sig_type=std_logic lab=leg6}
C {lab_pin.sym} 3040 300 0 0 {name=l113 sig_type=std_logic lab=vss}
T {R less the switch resistance} 3120 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 3060 420 0 0 {name=Rlegunit6 L=15.870 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3060 390 0 0 {name=l114 sig_type=std_logic lab=leg6}
C {lab_pin.sym} 3060 450 0 0 {name=l115 sig_type=std_logic lab=node6}
C {lab_pin.sym} 3040 420 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 3060 550 0 0 {name=Rseries6 L=15.870 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3060 520 0 0 {name=l117 sig_type=std_logic lab=node6}
C {lab_pin.sym} 3060 580 0 0 {name=l118 sig_type=std_logic lab=node7}
C {lab_pin.sym} 3040 550 0 0 {name=l119 sig_type=std_logic lab=vss}
T {R, also the ladder output resistance} 3120 530 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_4.sym} 3300 160 0 0 {name=xreceiver7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 3260 160 0 0 {name=l120 sig_type=std_logic lab=code7}
C {lab_pin.sym} 3340 160 0 0 {name=l121 sig_type=std_logic lab=drive7}
C {capa.sym} 3380 250 0 0 {name=Cwiredrive7 m=1 value=5f}
C {lab_pin.sym} 3380 220 0 0 {name=l122 sig_type=std_logic lab=drive7}
C {lab_pin.sym} 3380 280 0 0 {name=l123 sig_type=std_logic lab=vss}
T {wire load} 3440 230 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_16.sym} 3500 0 0 0 {name=xswitch7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 3460 0 0 0 {name=l124 sig_type=std_logic lab=drive7}
C {lab_pin.sym} 3540 0 0 0 {name=l125 sig_type=std_logic lab=switch7}
C {sky130_stdcells/buf_16.sym} 3500 80 0 0 {name=xswitch71 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 3460 80 0 0 {name=l126 sig_type=std_logic lab=drive7}
C {lab_pin.sym} 3540 80 0 0 {name=l127 sig_type=std_logic lab=switch7}
T {two buf_16, switch resistance scaled down with the bit weight} 3460 -80 0 0 0.2 0.2 {}
C {capa.sym} 3620 250 0 0 {name=Cwire7 m=1 value=5f}
C {lab_pin.sym} 3620 220 0 0 {name=l128 sig_type=std_logic lab=switch7}
C {lab_pin.sym} 3620 280 0 0 {name=l129 sig_type=std_logic lab=vss}
T {wire load} 3680 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 3560 300 0 0 {name=Rleg7 L=15.684 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3560 270 0 0 {name=l130 sig_type=std_logic lab=switch7}
C {lab_pin.sym} 3560 330 0 0 {name=l131 sig_type=std_logic lab=leg7}
C {lab_pin.sym} 3540 300 0 0 {name=l132 sig_type=std_logic lab=vss}
T {R less the switch resistance} 3620 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 3560 420 0 0 {name=Rlegunit7 L=15.870 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3560 390 0 0 {name=l133 sig_type=std_logic lab=leg7}
C {lab_pin.sym} 3560 450 0 0 {name=l134 sig_type=std_logic lab=node7}
C {lab_pin.sym} 3540 420 0 0 {name=l135 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 3560 550 0 0 {name=Rseries7 L=15.870 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3560 520 0 0 {name=l136 sig_type=std_logic lab=node7}
C {lab_pin.sym} 3560 580 0 0 {name=l137 sig_type=std_logic lab=node8}
C {lab_pin.sym} 3540 550 0 0 {name=l138 sig_type=std_logic lab=vss}
T {R, also the ladder output resistance} 3620 530 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_6.sym} 3800 160 0 0 {name=xreceiver8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 3760 160 0 0 {name=l139 sig_type=std_logic lab=code8}
C {lab_pin.sym} 3840 160 0 0 {name=l140 sig_type=std_logic lab=drive8}
C {capa.sym} 3880 250 0 0 {name=Cwiredrive8 m=1 value=5f}
C {lab_pin.sym} 3880 220 0 0 {name=l141 sig_type=std_logic lab=drive8}
C {lab_pin.sym} 3880 280 0 0 {name=l142 sig_type=std_logic lab=vss}
T {wire load} 3940 230 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_16.sym} 4000 0 0 0 {name=xswitch8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 3960 0 0 0 {name=l143 sig_type=std_logic lab=drive8}
C {lab_pin.sym} 4040 0 0 0 {name=l144 sig_type=std_logic lab=switch8}
C {sky130_stdcells/buf_16.sym} 4000 80 0 0 {name=xswitch81 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 3960 80 0 0 {name=l145 sig_type=std_logic lab=drive8}
C {lab_pin.sym} 4040 80 0 0 {name=l146 sig_type=std_logic lab=switch8}
C {sky130_stdcells/buf_16.sym} 4000 160 0 0 {name=xswitch82 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 3960 160 0 0 {name=l147 sig_type=std_logic lab=drive8}
C {lab_pin.sym} 4040 160 0 0 {name=l148 sig_type=std_logic lab=switch8}
T {three buf_16, switch resistance scaled down with the bit weight} 3960 -80 0 0 0.2 0.2 {}
C {capa.sym} 4120 250 0 0 {name=Cwire8 m=1 value=5f}
C {lab_pin.sym} 4120 220 0 0 {name=l149 sig_type=std_logic lab=switch8}
C {lab_pin.sym} 4120 280 0 0 {name=l150 sig_type=std_logic lab=vss}
T {wire load} 4180 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 4060 300 0 0 {name=Rleg8 L=15.747 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 4060 270 0 0 {name=l151 sig_type=std_logic lab=switch8}
C {lab_pin.sym} 4060 330 0 0 {name=l152 sig_type=std_logic lab=leg8}
C {lab_pin.sym} 4040 300 0 0 {name=l153 sig_type=std_logic lab=vss}
T {R less the switch resistance} 4120 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 4060 420 0 0 {name=Rlegunit8 L=15.870 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 4060 390 0 0 {name=l154 sig_type=std_logic lab=leg8}
C {lab_pin.sym} 4060 450 0 0 {name=l155 sig_type=std_logic lab=node8}
C {lab_pin.sym} 4040 420 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 4060 550 0 0 {name=Rseries8 L=15.870 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 4060 520 0 0 {name=l157 sig_type=std_logic lab=node8}
C {lab_pin.sym} 4060 580 0 0 {name=l158 sig_type=std_logic lab=ladder}
C {lab_pin.sym} 4040 550 0 0 {name=l159 sig_type=std_logic lab=vss}
T {R, also the ladder output resistance} 4120 530 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_8.sym} 4300 160 0 0 {name=xreceiver9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 4260 160 0 0 {name=l160 sig_type=std_logic lab=code9}
C {lab_pin.sym} 4340 160 0 0 {name=l161 sig_type=std_logic lab=drive9}
C {capa.sym} 4380 250 0 0 {name=Cwiredrive9 m=1 value=5f}
C {lab_pin.sym} 4380 220 0 0 {name=l162 sig_type=std_logic lab=drive9}
C {lab_pin.sym} 4380 280 0 0 {name=l163 sig_type=std_logic lab=vss}
T {wire load} 4440 230 0 0 0.2 0.2 {}
T {receivers sized to their switch load, so every bit sees the same fanout and delay} 4260 100 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_16.sym} 4500 0 0 0 {name=xswitch9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 4460 0 0 0 {name=l164 sig_type=std_logic lab=drive9}
C {lab_pin.sym} 4540 0 0 0 {name=l165 sig_type=std_logic lab=switch9}
C {sky130_stdcells/buf_16.sym} 4500 80 0 0 {name=xswitch91 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 4460 80 0 0 {name=l166 sig_type=std_logic lab=drive9}
C {lab_pin.sym} 4540 80 0 0 {name=l167 sig_type=std_logic lab=switch9}
C {sky130_stdcells/buf_16.sym} 4500 160 0 0 {name=xswitch92 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 4460 160 0 0 {name=l168 sig_type=std_logic lab=drive9}
C {lab_pin.sym} 4540 160 0 0 {name=l169 sig_type=std_logic lab=switch9}
C {sky130_stdcells/buf_16.sym} 4500 240 0 0 {name=xswitch93 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 4460 240 0 0 {name=l170 sig_type=std_logic lab=drive9}
C {lab_pin.sym} 4540 240 0 0 {name=l171 sig_type=std_logic lab=switch9}
T {four buf_16, the corner drift of the switch resistance sets the carry error} 4460 -80 0 0 0.2 0.2 {}
C {capa.sym} 4620 250 0 0 {name=Cwire9 m=1 value=5f}
C {lab_pin.sym} 4620 220 0 0 {name=l172 sig_type=std_logic lab=switch9}
C {lab_pin.sym} 4620 280 0 0 {name=l173 sig_type=std_logic lab=vss}
T {wire load} 4680 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 4560 300 0 0 {name=Rleg9 L=15.777 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 4560 270 0 0 {name=l174 sig_type=std_logic lab=switch9}
C {lab_pin.sym} 4560 330 0 0 {name=l175 sig_type=std_logic lab=leg9}
C {lab_pin.sym} 4540 300 0 0 {name=l176 sig_type=std_logic lab=vss}
T {R less the switch resistance} 4620 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 4560 420 0 0 {name=Rlegunit9 L=15.870 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 4560 390 0 0 {name=l177 sig_type=std_logic lab=leg9}
C {lab_pin.sym} 4560 450 0 0 {name=l178 sig_type=std_logic lab=ladder}
C {lab_pin.sym} 4540 420 0 0 {name=l179 sig_type=std_logic lab=vss}
T {the leg is two pieces, so it has twice the contact resistance of R at every corner} 4620 400 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_8.sym} 5000 0 0 0 {name=xswitcht VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 4960 0 0 0 {name=l180 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5040 0 0 0 {name=l181 sig_type=std_logic lab=switcht}
T {termination, dummy switch held low so it matches the bit 0 leg} 4960 -80 0 0 0.2 0.2 {}
C {capa.sym} 5120 250 0 0 {name=Cwiret m=1 value=5f}
C {lab_pin.sym} 5120 220 0 0 {name=l182 sig_type=std_logic lab=switcht}
C {lab_pin.sym} 5120 280 0 0 {name=l183 sig_type=std_logic lab=vss}
T {wire load} 5180 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 5060 300 0 0 {name=Rlegt L=15.121 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 5060 270 0 0 {name=l184 sig_type=std_logic lab=switcht}
C {lab_pin.sym} 5060 330 0 0 {name=l185 sig_type=std_logic lab=legt}
C {lab_pin.sym} 5040 300 0 0 {name=l186 sig_type=std_logic lab=vss}
T {R less the switch resistance} 5120 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 5060 420 0 0 {name=Rlegunitt L=15.870 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 5060 390 0 0 {name=l187 sig_type=std_logic lab=legt}
C {lab_pin.sym} 5060 450 0 0 {name=l188 sig_type=std_logic lab=node0}
C {lab_pin.sym} 5040 420 0 0 {name=l189 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5600 400 0 0 {name=Cfirst model=cap_mim_m3_1 W=21.5 L=21.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 5600 370 0 0 {name=l190 sig_type=std_logic lab=ladder}
C {lab_pin.sym} 5600 430 0 0 {name=l191 sig_type=std_logic lab=vss}
T {first filter capacitor, equal time constant to the second section} 5660 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 5800 400 0 0 {name=Rsecond L=14.809 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 5800 370 0 0 {name=l192 sig_type=std_logic lab=ladder}
C {lab_pin.sym} 5800 430 0 0 {name=l193 sig_type=std_logic lab=out}
C {lab_pin.sym} 5780 400 0 0 {name=l194 sig_type=std_logic lab=vss}
T {second section into the 1 pF vtune load} 5860 380 0 0 0.2 0.2 {}
C {capa.sym} 6000 400 0 0 {name=Cwireout m=1 value=10f}
C {lab_pin.sym} 6000 370 0 0 {name=l195 sig_type=std_logic lab=out}
C {lab_pin.sym} 6000 430 0 0 {name=l196 sig_type=std_logic lab=vss}
T {wire load} 6060 380 0 0 0.2 0.2 {}
