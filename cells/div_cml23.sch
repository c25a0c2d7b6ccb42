v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 400 0 700 0 {lab=vdd}
N 700 0 1000 0 {lab=vdd}
N 400 0 400 30 {lab=}
N 400 90 400 110 {lab=}
N 400 110 400 130 {lab=}
N 1000 0 1000 30 {lab=}
N 1000 90 1000 110 {lab=}
N 1000 110 1000 130 {lab=}
N 100 130 400 130 {lab=}
N 400 130 500 130 {lab=}
N 500 130 600 130 {lab=}
N 800 130 900 130 {lab=}
N 900 130 1000 130 {lab=}
N 400 110 300 110 {lab=}
N 1000 110 1100 110 {lab=}
N 400 130 400 190 {lab=}
N 400 250 400 380 {lab=}
N 100 130 100 190 {lab=}
N 100 250 100 280 {lab=}
N 100 340 100 380 {lab=}
N 1000 130 1000 190 {lab=}
N 1000 250 1000 280 {lab=}
N 1000 340 1000 380 {lab=}
N 1000 280 1300 280 {lab=}
N 1300 340 1300 380 {lab=}
N 100 380 400 380 {lab=}
N 400 380 500 380 {lab=}
N 500 380 900 380 {lab=}
N 900 380 1000 380 {lab=}
N 1000 380 1300 380 {lab=}
N 600 130 600 160 {lab=}
N 600 160 600 190 {lab=}
N 800 130 800 160 {lab=}
N 800 160 800 190 {lab=}
N 640 220 800 160 {lab=}
N 760 220 600 160 {lab=}
N 600 250 600 280 {lab=}
N 600 280 700 280 {lab=}
N 700 280 800 280 {lab=}
N 800 280 800 250 {lab=}
N 500 380 500 430 {lab=}
N 700 280 700 430 {lab=}
N 500 490 500 520 {lab=}
N 500 520 600 520 {lab=}
N 600 520 700 520 {lab=}
N 700 520 700 490 {lab=}
N 600 520 600 550 {lab=}
N 1700 0 2000 0 {lab=vdd}
N 2000 0 2300 0 {lab=vdd}
N 1700 0 1700 30 {lab=}
N 1700 90 1700 110 {lab=}
N 1700 110 1700 130 {lab=}
N 2300 0 2300 30 {lab=}
N 2300 90 2300 110 {lab=}
N 2300 110 2300 130 {lab=}
N 1700 130 1800 130 {lab=}
N 1800 130 1900 130 {lab=}
N 2100 130 2200 130 {lab=}
N 2200 130 2300 130 {lab=}
N 1700 110 1600 110 {lab=}
N 2300 110 2400 110 {lab=}
N 1700 130 1700 190 {lab=}
N 1700 250 1700 290 {lab=}
N 2300 130 2300 190 {lab=}
N 2300 250 2300 290 {lab=}
N 1700 290 1800 290 {lab=}
N 1800 290 2200 290 {lab=}
N 2200 290 2300 290 {lab=}
N 1900 130 1900 160 {lab=}
N 1900 160 1900 190 {lab=}
N 2100 130 2100 160 {lab=}
N 2100 160 2100 190 {lab=}
N 1940 220 2100 160 {lab=}
N 2060 220 1900 160 {lab=}
N 1900 250 1900 280 {lab=}
N 1900 280 2000 280 {lab=}
N 2000 280 2100 280 {lab=}
N 2100 280 2100 250 {lab=}
N 1800 290 1800 340 {lab=}
N 2000 280 2000 340 {lab=}
N 1800 400 1800 430 {lab=}
N 1800 430 1900 430 {lab=}
N 1900 430 2000 430 {lab=}
N 2000 430 2000 400 {lab=}
N 1900 430 1900 460 {lab=}
N 2800 0 3100 0 {lab=vdd}
N 3100 0 3400 0 {lab=vdd}
N 2800 0 2800 30 {lab=}
N 2800 90 2800 110 {lab=}
N 2800 110 2800 130 {lab=}
N 3400 0 3400 30 {lab=}
N 3400 90 3400 110 {lab=}
N 3400 110 3400 130 {lab=}
N 2800 130 2900 130 {lab=}
N 2900 130 3000 130 {lab=}
N 3200 130 3300 130 {lab=}
N 3300 130 3400 130 {lab=}
N 2800 110 2700 110 {lab=}
N 3400 110 3500 110 {lab=}
N 2800 130 2800 190 {lab=}
N 2800 250 2800 290 {lab=}
N 3400 130 3400 190 {lab=}
N 3400 250 3400 290 {lab=}
N 2800 290 2900 290 {lab=}
N 2900 290 3300 290 {lab=}
N 3300 290 3400 290 {lab=}
N 3000 130 3000 160 {lab=}
N 3000 160 3000 190 {lab=}
N 3200 130 3200 160 {lab=}
N 3200 160 3200 190 {lab=}
N 3040 220 3200 160 {lab=}
N 3160 220 3000 160 {lab=}
N 3000 250 3000 280 {lab=}
N 3000 280 3100 280 {lab=}
N 3100 280 3200 280 {lab=}
N 3200 280 3200 250 {lab=}
N 2900 290 2900 340 {lab=}
N 3100 280 3100 340 {lab=}
N 2900 400 2900 430 {lab=}
N 2900 430 3000 430 {lab=}
N 3000 430 3100 430 {lab=}
N 3100 430 3100 400 {lab=}
N 3000 430 3000 460 {lab=}
N 3900 0 4200 0 {lab=vdd}
N 4200 0 4500 0 {lab=vdd}
N 3900 0 3900 30 {lab=}
N 3900 90 3900 110 {lab=}
N 3900 110 3900 130 {lab=}
N 4500 0 4500 30 {lab=}
N 4500 90 4500 110 {lab=}
N 4500 110 4500 130 {lab=}
N 3900 130 4000 130 {lab=}
N 4000 130 4100 130 {lab=}
N 4300 130 4400 130 {lab=}
N 4400 130 4500 130 {lab=}
N 3900 110 3800 110 {lab=}
N 4500 110 4600 110 {lab=}
N 3900 130 3900 190 {lab=}
N 3900 250 3900 290 {lab=}
N 4500 130 4500 190 {lab=}
N 4500 250 4500 290 {lab=}
N 3900 290 4000 290 {lab=}
N 4000 290 4400 290 {lab=}
N 4400 290 4500 290 {lab=}
N 4100 130 4100 160 {lab=}
N 4100 160 4100 190 {lab=}
N 4300 130 4300 160 {lab=}
N 4300 160 4300 190 {lab=}
N 4140 220 4300 160 {lab=}
N 4260 220 4100 160 {lab=}
N 4100 250 4100 280 {lab=}
N 4100 280 4200 280 {lab=}
N 4200 280 4300 280 {lab=}
N 4300 280 4300 250 {lab=}
N 4000 290 4000 340 {lab=}
N 4200 280 4200 340 {lab=}
N 4000 400 4000 430 {lab=}
N 4000 430 4100 430 {lab=}
N 4100 430 4200 430 {lab=}
N 4200 430 4200 400 {lab=}
N 4100 430 4100 460 {lab=}
N 5300 0 5600 0 {lab=vdd}
N 5600 0 5900 0 {lab=vdd}
N 5300 0 5300 30 {lab=}
N 5300 90 5300 110 {lab=}
N 5300 110 5300 130 {lab=}
N 5900 0 5900 30 {lab=}
N 5900 90 5900 110 {lab=}
N 5900 110 5900 130 {lab=}
N 5000 130 5300 130 {lab=}
N 5300 130 5400 130 {lab=}
N 5400 130 5500 130 {lab=}
N 5700 130 5800 130 {lab=}
N 5800 130 5900 130 {lab=}
N 5300 110 5200 110 {lab=}
N 5900 110 6000 110 {lab=}
N 5300 130 5300 190 {lab=}
N 5300 250 5300 380 {lab=}
N 5000 130 5000 190 {lab=}
N 5000 250 5000 380 {lab=}
N 5900 130 5900 190 {lab=}
N 5900 250 5900 280 {lab=}
N 5900 340 5900 380 {lab=}
N 5000 380 5300 380 {lab=}
N 5300 380 5400 380 {lab=}
N 5400 380 5800 380 {lab=}
N 5800 380 5900 380 {lab=}
N 5500 130 5500 160 {lab=}
N 5500 160 5500 190 {lab=}
N 5700 130 5700 160 {lab=}
N 5700 160 5700 190 {lab=}
N 5540 220 5700 160 {lab=}
N 5660 220 5500 160 {lab=}
N 5500 250 5500 280 {lab=}
N 5500 280 5600 280 {lab=}
N 5600 280 5700 280 {lab=}
N 5700 280 5700 250 {lab=}
N 5400 380 5400 430 {lab=}
N 5600 280 5600 430 {lab=}
N 5400 490 5400 520 {lab=}
N 5400 520 5500 520 {lab=}
N 5500 520 5600 520 {lab=}
N 5600 520 5600 490 {lab=}
N 5500 520 5500 550 {lab=}
N 6400 0 6700 0 {lab=vdd}
N 6700 0 7000 0 {lab=vdd}
N 6400 0 6400 30 {lab=}
N 6400 90 6400 110 {lab=}
N 6400 110 6400 130 {lab=}
N 7000 0 7000 30 {lab=}
N 7000 90 7000 110 {lab=}
N 7000 110 7000 130 {lab=}
N 6400 130 6500 130 {lab=}
N 6500 130 6600 130 {lab=}
N 6800 130 6900 130 {lab=}
N 6900 130 7000 130 {lab=}
N 6400 110 6300 110 {lab=}
N 7000 110 7100 110 {lab=}
N 6400 130 6400 190 {lab=}
N 6400 250 6400 290 {lab=}
N 7000 130 7000 190 {lab=}
N 7000 250 7000 290 {lab=}
N 6400 290 6500 290 {lab=}
N 6500 290 6900 290 {lab=}
N 6900 290 7000 290 {lab=}
N 6600 130 6600 160 {lab=}
N 6600 160 6600 190 {lab=}
N 6800 130 6800 160 {lab=}
N 6800 160 6800 190 {lab=}
N 6640 220 6800 160 {lab=}
N 6760 220 6600 160 {lab=}
N 6600 250 6600 280 {lab=}
N 6600 280 6700 280 {lab=}
N 6700 280 6800 280 {lab=}
N 6800 280 6800 250 {lab=}
N 6500 290 6500 340 {lab=}
N 6700 280 6700 340 {lab=}
N 6500 400 6500 430 {lab=}
N 6500 430 6600 430 {lab=}
N 6600 430 6700 430 {lab=}
N 6700 430 6700 400 {lab=}
N 6600 430 6600 460 {lab=}
N 0 1000 200 1000 {lab=}
N 0 1500 160 1500 {lab=}
N 160 1500 200 1500 {lab=}
N 200 1500 200 1520 {lab=}
N 160 1550 160 1500 {lab=}
N 200 1000 400 1000 {lab=}
N 400 1000 700 1000 {lab=}
N 700 1000 1100 1000 {lab=}
N 200 1000 200 1030 {lab=}
N 200 1090 200 1105 {lab=}
N 200 1105 200 1120 {lab=}
N 160 1150 160 1105 {lab=}
N 160 1105 200 1105 {lab=}
N 200 1105 300 1105 {lab=}
N 200 1180 200 1300 {lab=}
N 0 1300 200 1300 {lab=}
N 200 1300 400 1300 {lab=}
N 400 1000 400 1030 {lab=}
N 400 1090 400 1300 {lab=}
N 700 1000 700 1030 {lab=}
N 700 1090 700 1160 {lab=}
N 700 1160 780 1160 {lab=}
N 780 1160 780 1310 {lab=}
N 780 1310 700 1310 {lab=}
N 700 1310 700 1280 {lab=}
N 560 1200 700 1200 {lab=}
N 700 1200 700 1220 {lab=}
N 1100 1000 1100 1030 {lab=}
N 1100 1090 1100 1160 {lab=}
N 1100 1160 1180 1160 {lab=}
N 1180 1160 1180 1310 {lab=}
N 1180 1310 1100 1310 {lab=}
N 1100 1310 1100 1280 {lab=}
N 960 1200 1100 1200 {lab=}
N 1100 1200 1100 1220 {lab=}
N 2000 1100 2160 1100 {lab=}
N 2160 1060 2160 1100 {lab=}
N 2160 1100 2160 1140 {lab=}
N 2200 1030 2200 1000 {lab=}
N 2200 1090 2200 1100 {lab=}
N 2200 1100 2200 1110 {lab=}
N 2200 1100 2300 1100 {lab=}
N 2500 940 2700 940 {lab=}
N 2700 940 2780 940 {lab=}
N 2700 940 2700 970 {lab=}
N 2780 940 2780 970 {lab=}
N 2700 1030 2700 1060 {lab=}
N 2700 1060 2740 1060 {lab=}
N 2740 1060 2780 1060 {lab=}
N 2780 1060 2780 1030 {lab=}
N 2740 1060 2740 1090 {lab=}
N 2740 1090 2740 1140 {lab=}
N 2740 1090 3000 1090 {lab=}
N 3000 1090 3100 1090 {lab=}
N 3400 940 3600 940 {lab=}
N 3600 940 3680 940 {lab=}
N 3600 940 3600 970 {lab=}
N 3680 940 3680 970 {lab=}
N 3600 1030 3600 1060 {lab=}
N 3600 1060 3640 1060 {lab=}
N 3640 1060 3680 1060 {lab=}
N 3680 1060 3680 1030 {lab=}
N 3640 1060 3640 1090 {lab=}
N 3640 1090 3900 1090 {lab=}
N 3900 1090 4000 1090 {lab=}
N 4000 1090 4100 1090 {lab=}
N 4100 1090 4100 1030 {lab=}
N 4100 970 4100 940 {lab=}
N 3800 940 4000 940 {lab=}
C {ipin.sym} 560 1200 0 0 {name=p1 lab=clkp}
C {ipin.sym} 960 1200 0 0 {name=p2 lab=clkn}
C {ipin.sym} 2000 1100 0 0 {name=p3 lab=p}
C {ipin.sym} 2500 940 0 0 {name=p4 lab=modinp}
C {ipin.sym} 3400 940 0 0 {name=p5 lab=modinn}
C {opin.sym} 6300 110 0 1 {name=p6 lab=modoutp}
C {opin.sym} 7100 110 0 0 {name=p7 lab=modoutn}
C {opin.sym} 1600 110 0 1 {name=p8 lab=outp}
C {opin.sym} 2400 110 0 0 {name=p9 lab=outn}
C {ipin.sym} 0 1500 0 0 {name=p10 lab=ibias}
C {iopin.sym} 4000 940 0 0 {name=p11 lab=vdd}
C {iopin.sym} 0 1300 0 1 {name=p12 lab=vss}
T {flip-flop a, master, ma pulled low by outp or by bp with swallow} 60 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 0 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 60 0 0 {name=Ram_1 L=1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 380 60 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 60 0 0 {name=Ram_2 L=1 model=res_high_po_0p35 spiceprefix=X mult=1}
T {loads, 2 kohm, 0.49 V swing at 250 uA} 1020 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 60 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 110 0 0 {name=l4 sig_type=std_logic lab=ma}
C {lab_pin.sym} 1100 110 0 1 {name=l5 sig_type=std_logic lab=man}
C {capa.sym} 500 160 0 0 {name=Cam_q m=1 value=2f}
C {lab_pin.sym} 500 190 0 0 {name=l6 sig_type=std_logic lab=vss}
C {capa.sym} 900 160 0 0 {name=Cam_qn m=1 value=2f}
C {lab_pin.sym} 900 190 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 380 220 0 0 {name=Mam_a L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {5 um as a data device} 430 255 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 220 0 0 {name=l8 sig_type=std_logic lab=outp}
C {lab_pin.sym} 400 220 0 1 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 80 220 0 0 {name=Mam_b L=0.15 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {10 um, doubled for the stack} 130 255 0 0 0.2 0.2 {}
C {lab_pin.sym} 60 220 0 0 {name=l10 sig_type=std_logic lab=bp}
C {lab_pin.sym} 100 220 0 1 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 80 310 0 0 {name=Mam_s L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {swallow, 4 um, cml or cmos levels} 130 345 0 0 0.2 0.2 {}
C {lab_pin.sym} 60 310 0 0 {name=l12 sig_type=std_logic lab=swallow}
C {lab_pin.sym} 100 310 0 1 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1020 220 0 1 {name=Mam_an L=0.15 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {10 um, doubled for the stack} 1030 255 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 220 0 1 {name=l14 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1000 220 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1020 310 0 1 {name=Mam_bn L=0.15 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {10 um, b inverse} 1030 345 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 310 0 1 {name=l16 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1000 310 0 0 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1320 310 0 1 {name=Mam_sn L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {swallow inverse, 4 um} 1330 345 0 0 0.2 0.2 {}
C {lab_pin.sym} 1340 310 0 1 {name=l18 sig_type=std_logic lab=swallow_n}
C {lab_pin.sym} 1300 310 0 0 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 220 0 1 {name=Mam_x2 L=0.15 W=4.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 220 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 220 0 0 {name=Mam_x1 L=0.15 W=4.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 220 0 1 {name=l21 sig_type=std_logic lab=vss}
T {cross pair, 4.5 um keeps the loop gain above 1 at 125 C on a 0.3 V clock} 620 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 460 0 0 {name=Mam_ck L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 460 0 0 {name=l22 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 500 460 0 1 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 460 0 1 {name=Mam_ckb L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 460 0 1 {name=l24 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 700 460 0 0 {name=l25 sig_type=std_logic lab=vss}
T {clock pair, 5 um steers the tail at 0.2 V} 780 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 580 0 0 {name=Mtam L=0.5 W=2 nf=1 mult=24 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 580 0 0 {name=l26 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 600 580 0 1 {name=l27 sig_type=std_logic lab=vss}
T {tail, 24 diode units, 250 uA} 660 570 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 610 0 0 {name=l28 sig_type=std_logic lab=vss}
C {capa.sym} 900 410 0 0 {name=Cam_a m=1 value=1f}
C {lab_pin.sym} 900 440 0 0 {name=l29 sig_type=std_logic lab=vss}
T {flip-flop a, slave} 1600 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 0 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 60 0 0 {name=Ras_1 L=1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1680 60 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 60 0 0 {name=Ras_2 L=1 model=res_high_po_0p35 spiceprefix=X mult=1}
T {loads, 2 kohm, 0.49 V swing at 250 uA} 2320 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 2280 60 0 0 {name=l32 sig_type=std_logic lab=vss}
C {capa.sym} 1800 160 0 0 {name=Cas_q m=1 value=2f}
C {lab_pin.sym} 1800 190 0 0 {name=l35 sig_type=std_logic lab=vss}
C {capa.sym} 2200 160 0 0 {name=Cas_qn m=1 value=2f}
C {lab_pin.sym} 2200 190 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 220 0 0 {name=Mas_d2 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {data pair, 5 um, gain near 3} 1730 255 0 0 0.2 0.2 {}
C {lab_pin.sym} 1660 220 0 0 {name=l37 sig_type=std_logic lab=man}
C {lab_pin.sym} 1700 220 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2320 220 0 1 {name=Mas_d1 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2340 220 0 1 {name=l39 sig_type=std_logic lab=ma}
C {lab_pin.sym} 2300 220 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1920 220 0 1 {name=Mas_x2 L=0.15 W=4.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 220 0 0 {name=l41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 220 0 0 {name=Mas_x1 L=0.15 W=4.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 220 0 1 {name=l42 sig_type=std_logic lab=vss}
T {cross pair, 4.5 um keeps the loop gain above 1 at 125 C on a 0.3 V clock} 1920 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 370 0 0 {name=Mas_ck L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 370 0 0 {name=l43 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1800 370 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2020 370 0 1 {name=Mas_ckb L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 370 0 1 {name=l45 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 2000 370 0 0 {name=l46 sig_type=std_logic lab=vss}
T {clock pair, 5 um steers the tail at 0.2 V} 2080 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 490 0 0 {name=Mtas L=0.5 W=2 nf=1 mult=24 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 490 0 0 {name=l47 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1900 490 0 1 {name=l48 sig_type=std_logic lab=vss}
T {tail, 24 diode units, 250 uA} 1960 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 520 0 0 {name=l49 sig_type=std_logic lab=vss}
C {capa.sym} 2200 320 0 0 {name=Cas_a m=1 value=1f}
C {lab_pin.sym} 2200 350 0 0 {name=l50 sig_type=std_logic lab=vss}
T {flip-flop b, a one clock later} 2700 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 3100 0 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 2800 60 0 0 {name=Rbm_1 L=1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2780 60 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3400 60 0 0 {name=Rbm_2 L=1 model=res_high_po_0p35 spiceprefix=X mult=1}
T {loads, 2 kohm, 0.49 V swing at 250 uA} 3420 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 3380 60 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2700 110 0 0 {name=l54 sig_type=std_logic lab=mb}
C {lab_pin.sym} 3500 110 0 1 {name=l55 sig_type=std_logic lab=mbn}
C {capa.sym} 2900 160 0 0 {name=Cbm_q m=1 value=2f}
C {lab_pin.sym} 2900 190 0 0 {name=l56 sig_type=std_logic lab=vss}
C {capa.sym} 3300 160 0 0 {name=Cbm_qn m=1 value=2f}
C {lab_pin.sym} 3300 190 0 0 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2780 220 0 0 {name=Mbm_d2 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {data pair, 5 um} 2830 255 0 0 0.2 0.2 {}
C {lab_pin.sym} 2760 220 0 0 {name=l58 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2800 220 0 1 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3420 220 0 1 {name=Mbm_d1 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3440 220 0 1 {name=l60 sig_type=std_logic lab=outp}
C {lab_pin.sym} 3400 220 0 0 {name=l61 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3020 220 0 1 {name=Mbm_x2 L=0.15 W=4.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3000 220 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3180 220 0 0 {name=Mbm_x1 L=0.15 W=4.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3200 220 0 1 {name=l63 sig_type=std_logic lab=vss}
T {cross pair, 4.5 um keeps the loop gain above 1 at 125 C on a 0.3 V clock} 3020 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 370 0 0 {name=Mbm_ck L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2860 370 0 0 {name=l64 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 2900 370 0 1 {name=l65 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3120 370 0 1 {name=Mbm_ckb L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3140 370 0 1 {name=l66 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 3100 370 0 0 {name=l67 sig_type=std_logic lab=vss}
T {clock pair, 5 um steers the tail at 0.2 V} 3180 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2980 490 0 0 {name=Mtbm L=0.5 W=2 nf=1 mult=24 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 490 0 0 {name=l68 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 3000 490 0 1 {name=l69 sig_type=std_logic lab=vss}
T {tail, 24 diode units, 250 uA} 3060 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 3000 520 0 0 {name=l70 sig_type=std_logic lab=vss}
C {capa.sym} 3300 320 0 0 {name=Cbm_a m=1 value=1f}
C {lab_pin.sym} 3300 350 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4200 0 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 3900 60 0 0 {name=Rbs_1 L=1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3880 60 0 0 {name=l73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4500 60 0 0 {name=Rbs_2 L=1 model=res_high_po_0p35 spiceprefix=X mult=1}
T {loads, 2 kohm, 0.49 V swing at 250 uA} 4520 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 4480 60 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3800 110 0 0 {name=l75 sig_type=std_logic lab=bp}
C {lab_pin.sym} 4600 110 0 1 {name=l76 sig_type=std_logic lab=bn}
C {capa.sym} 4000 160 0 0 {name=Cbs_q m=1 value=2f}
C {lab_pin.sym} 4000 190 0 0 {name=l77 sig_type=std_logic lab=vss}
C {capa.sym} 4400 160 0 0 {name=Cbs_qn m=1 value=2f}
C {lab_pin.sym} 4400 190 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3880 220 0 0 {name=Mbs_d2 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {data pair, 5 um} 3930 255 0 0 0.2 0.2 {}
C {lab_pin.sym} 3860 220 0 0 {name=l79 sig_type=std_logic lab=mbn}
C {lab_pin.sym} 3900 220 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4520 220 0 1 {name=Mbs_d1 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4540 220 0 1 {name=l81 sig_type=std_logic lab=mb}
C {lab_pin.sym} 4500 220 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4120 220 0 1 {name=Mbs_x2 L=0.15 W=4.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4100 220 0 0 {name=l83 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4280 220 0 0 {name=Mbs_x1 L=0.15 W=4.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4300 220 0 1 {name=l84 sig_type=std_logic lab=vss}
T {cross pair, 4.5 um keeps the loop gain above 1 at 125 C on a 0.3 V clock} 4120 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3980 370 0 0 {name=Mbs_ck L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3960 370 0 0 {name=l85 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 4000 370 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4220 370 0 1 {name=Mbs_ckb L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4240 370 0 1 {name=l87 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 4200 370 0 0 {name=l88 sig_type=std_logic lab=vss}
T {clock pair, 5 um steers the tail at 0.2 V} 4280 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4080 490 0 0 {name=Mtbs L=0.5 W=2 nf=1 mult=24 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4060 490 0 0 {name=l89 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 4100 490 0 1 {name=l90 sig_type=std_logic lab=vss}
T {tail, 24 diode units, 250 uA} 4160 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 4100 520 0 0 {name=l91 sig_type=std_logic lab=vss}
C {capa.sym} 4400 320 0 0 {name=Cbs_a m=1 value=1f}
C {lab_pin.sym} 4400 350 0 0 {name=l92 sig_type=std_logic lab=vss}
T {modulus flip-flop at three quarters of the current, idle in the first cell} 4900 -110 0 0 0.2 0.2 {}
T {in the second cell its output has two periods of the first cell's output to reach that cell's swallow pair} 4900 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 5600 0 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 5300 60 0 0 {name=Rmm_1 L=2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 5280 60 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 5900 60 0 0 {name=Rmm_2 L=2 model=res_high_po_0p35 spiceprefix=X mult=1}
T {loads, 3 kohm, 0.56 V swing at 190 uA} 5920 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 5880 60 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5200 110 0 0 {name=l96 sig_type=std_logic lab=mm}
C {lab_pin.sym} 6000 110 0 1 {name=l97 sig_type=std_logic lab=mmn}
C {capa.sym} 5400 160 0 0 {name=Cmm_q m=1 value=2f}
C {lab_pin.sym} 5400 190 0 0 {name=l98 sig_type=std_logic lab=vss}
C {capa.sym} 5800 160 0 0 {name=Cmm_qn m=1 value=2f}
C {lab_pin.sym} 5800 190 0 0 {name=l99 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5280 220 0 0 {name=Mmm_bn L=0.15 W=3.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {3.75 um, b inverse} 5330 255 0 0 0.2 0.2 {}
C {lab_pin.sym} 5260 220 0 0 {name=l100 sig_type=std_logic lab=bn}
C {lab_pin.sym} 5300 220 0 1 {name=l101 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4980 220 0 0 {name=Mmm_sn L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {modulus inverse, 3 um} 5030 255 0 0 0.2 0.2 {}
C {lab_pin.sym} 4960 220 0 0 {name=l102 sig_type=std_logic lab=modinn}
C {lab_pin.sym} 5000 220 0 1 {name=l103 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5920 220 0 1 {name=Mmm_b L=0.15 W=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {7.5 um, doubled for the stack} 5930 255 0 0 0.2 0.2 {}
C {lab_pin.sym} 5940 220 0 1 {name=l104 sig_type=std_logic lab=bp}
C {lab_pin.sym} 5900 220 0 0 {name=l105 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5920 310 0 1 {name=Mmm_s L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {modulus, 3 um} 5930 345 0 0 0.2 0.2 {}
C {lab_pin.sym} 5940 310 0 1 {name=l106 sig_type=std_logic lab=modinp}
C {lab_pin.sym} 5900 310 0 0 {name=l107 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5520 220 0 1 {name=Mmm_x2 L=0.15 W=3.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5500 220 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5680 220 0 0 {name=Mmm_x1 L=0.15 W=3.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5700 220 0 1 {name=l109 sig_type=std_logic lab=vss}
T {cross pair, 3.4 um, scaled with the tail} 5520 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5380 460 0 0 {name=Mmm_ck L=0.15 W=3.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5360 460 0 0 {name=l110 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 5400 460 0 1 {name=l111 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5620 460 0 1 {name=Mmm_ckb L=0.15 W=3.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5640 460 0 1 {name=l112 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 5600 460 0 0 {name=l113 sig_type=std_logic lab=vss}
T {clock pair, 3.75 um, scaled with the tail} 5680 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5480 580 0 0 {name=Mtmm L=0.5 W=2 nf=1 mult=18 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5460 580 0 0 {name=l114 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 5500 580 0 1 {name=l115 sig_type=std_logic lab=vss}
T {tail, 18 diode units, 190 uA, so the swallow settles within a clock at 125 C} 5560 570 0 0 0.2 0.2 {}
C {lab_pin.sym} 5500 610 0 0 {name=l116 sig_type=std_logic lab=vss}
C {capa.sym} 5800 410 0 0 {name=Cmm_a m=1 value=1f}
C {lab_pin.sym} 5800 440 0 0 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6700 0 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 6400 60 0 0 {name=Rms_1 L=2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 6380 60 0 0 {name=l119 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 7000 60 0 0 {name=Rms_2 L=2 model=res_high_po_0p35 spiceprefix=X mult=1}
T {loads, 3 kohm, 0.56 V swing at 190 uA} 7020 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 6980 60 0 0 {name=l120 sig_type=std_logic lab=vss}
C {capa.sym} 6500 160 0 0 {name=Cms_q m=1 value=2f}
C {lab_pin.sym} 6500 190 0 0 {name=l123 sig_type=std_logic lab=vss}
C {capa.sym} 6900 160 0 0 {name=Cms_qn m=1 value=2f}
C {lab_pin.sym} 6900 190 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6380 220 0 0 {name=Mms_d2 L=0.15 W=3.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {data pair, 3.75 um} 6430 255 0 0 0.2 0.2 {}
C {lab_pin.sym} 6360 220 0 0 {name=l125 sig_type=std_logic lab=mmn}
C {lab_pin.sym} 6400 220 0 1 {name=l126 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 7020 220 0 1 {name=Mms_d1 L=0.15 W=3.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7040 220 0 1 {name=l127 sig_type=std_logic lab=mm}
C {lab_pin.sym} 7000 220 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6620 220 0 1 {name=Mms_x2 L=0.15 W=3.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6600 220 0 0 {name=l129 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6780 220 0 0 {name=Mms_x1 L=0.15 W=3.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6800 220 0 1 {name=l130 sig_type=std_logic lab=vss}
T {cross pair, 3.4 um, scaled with the tail} 6620 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6480 370 0 0 {name=Mms_ck L=0.15 W=3.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6460 370 0 0 {name=l131 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 6500 370 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6720 370 0 1 {name=Mms_ckb L=0.15 W=3.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6740 370 0 1 {name=l133 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 6700 370 0 0 {name=l134 sig_type=std_logic lab=vss}
T {clock pair, 3.75 um, scaled with the tail} 6780 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6580 490 0 0 {name=Mtms L=0.5 W=2 nf=1 mult=18 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6560 490 0 0 {name=l135 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 6600 490 0 1 {name=l136 sig_type=std_logic lab=vss}
T {tail, 18 diode units, 190 uA, so the swallow settles within a clock at 125 C} 6660 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 6600 520 0 0 {name=l137 sig_type=std_logic lab=vss}
C {capa.sym} 6900 320 0 0 {name=Cms_a m=1 value=1f}
C {lab_pin.sym} 6900 350 0 0 {name=l138 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 970 0 0 {name=Rreference L=58 model=res_high_po_0p35 spiceprefix=X mult=1}
T {58 kohm, 11 uA from the supply, the loads' type so the tails follow 1/R and the swing holds} 20 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 940 0 0 {name=l178 sig_type=std_logic lab=switched}
C {lab_pin.sym} -20 970 0 0 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 1000 0 1 {name=l180 sig_type=std_logic lab=reference}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 1060 0 0 {name=Rbias L=32 model=res_high_po_0p35 spiceprefix=X mult=1}
T {33 kohm, lifts the clock bias 0.37 V above the diode at 11 uA} 220 1070 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 1060 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 180 1150 0 0 {name=Mbias L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 1150 0 1 {name=l141 sig_type=std_logic lab=vss}
T {diode, 11 uA, unit of every tail} 240 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 1105 0 1 {name=l142 sig_type=std_logic lab=mirror}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1060 0 0 {name=Cbias model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {holds the clock bias quiet, 200 fF} 420 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 1060 0 0 {name=Rclkp L=16 model=res_high_po_0p35 spiceprefix=X mult=1}
T {bias feed, corner near 20 MHz} 720 1070 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 1060 0 0 {name=l144 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 1160 0 1 {name=l145 sig_type=std_logic lab=ckp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1250 0 0 {name=Cclkp model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
T {coupling, 400 fF against 45 fF of clock gates} 800 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 1060 0 0 {name=Rclkn L=16 model=res_high_po_0p35 spiceprefix=X mult=1}
T {bias feed, corner near 20 MHz} 1120 1070 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 1060 0 0 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 1160 0 1 {name=l148 sig_type=std_logic lab=ckn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1250 0 0 {name=Cclkn model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
T {coupling, 400 fF against 45 fF of clock gates} 1200 1260 0 0 0.2 0.2 {}
T {swallow enable, modin passed while p is high and the pair held off while p is low} 2000 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2180 1060 0 0 {name=Minvert_p L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2200 1060 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2180 1140 0 0 {name=Minvert_n L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2200 1140 0 1 {name=l152 sig_type=std_logic lab=vss}
T {p inverse, minimum, p is static within a cycle} 2260 1170 0 0 0.2 0.2 {}
C {lab_pin.sym} 2200 1000 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2200 1170 0 0 {name=l154 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2300 1100 0 1 {name=l155 sig_type=std_logic lab=p_n}
C {sky130_fd_pr/pfet_01v8.sym} 2680 1000 0 0 {name=Mpass_p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {pass, 2 um, carries cml levels} 2730 1035 0 0 0.2 0.2 {}
C {lab_pin.sym} 2660 1000 0 0 {name=l157 sig_type=std_logic lab=p_n}
C {lab_pin.sym} 2700 1000 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1000 0 1 {name=Mpass_n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1000 0 1 {name=l159 sig_type=std_logic lab=p}
C {lab_pin.sym} 2780 1000 0 0 {name=l160 sig_type=std_logic lab=vss}
T {pass, 1 um, carries a cmos low} 2840 980 0 0 0.2 0.2 {}
C {lab_pin.sym} 3100 1090 0 1 {name=l161 sig_type=std_logic lab=swallow}
C {capa.sym} 3000 1120 0 0 {name=C_swallow m=1 value=1f}
C {lab_pin.sym} 3000 1150 0 0 {name=l162 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2720 1170 0 0 {name=Mclear L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2700 1170 0 0 {name=l163 sig_type=std_logic lab=p_n}
C {lab_pin.sym} 2740 1170 0 1 {name=l164 sig_type=std_logic lab=vss}
T {holds swallow low while p is low, minimum} 2800 1210 0 0 0.2 0.2 {}
C {lab_pin.sym} 2740 1200 0 0 {name=l165 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3580 1000 0 0 {name=Mpass_inverse_p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {pass, 2 um, carries cml levels} 3630 1035 0 0 0.2 0.2 {}
C {lab_pin.sym} 3560 1000 0 0 {name=l167 sig_type=std_logic lab=p_n}
C {lab_pin.sym} 3600 1000 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3700 1000 0 1 {name=Mpass_inverse_n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 1000 0 1 {name=l169 sig_type=std_logic lab=p}
C {lab_pin.sym} 3680 1000 0 0 {name=l170 sig_type=std_logic lab=vss}
T {pass, 1 um, carries a cmos low} 3740 980 0 0 0.2 0.2 {}
C {lab_pin.sym} 4000 1090 0 1 {name=l171 sig_type=std_logic lab=swallow_n}
C {capa.sym} 3900 1120 0 0 {name=C_swallow_n m=1 value=1f}
C {lab_pin.sym} 3900 1150 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4080 1000 0 0 {name=Mclear_inverse L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4060 1000 0 0 {name=l173 sig_type=std_logic lab=p}
C {lab_pin.sym} 4100 1000 0 1 {name=l174 sig_type=std_logic lab=vdd}
T {holds swallow_n high while p is low, 1 um} 4160 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 4100 940 0 0 {name=l175 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3800 940 0 0 {name=l177 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 180 1550 0 0 {name=Mload L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 1550 0 1 {name=l181 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 1580 0 0 {name=l182 sig_type=std_logic lab=vss}
T {takes the bias cell's current, which no longer sets the tails} 240 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 1550 0 0 {name=Msense L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1550 0 0 {name=l183 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 700 1520 0 1 {name=l184 sig_type=std_logic lab=enable_n}
C {lab_pin.sym} 700 1550 0 1 {name=l185 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 1580 0 1 {name=l186 sig_type=std_logic lab=vss}
T {mirrors the bias cell's current, 12 uA or more while it is enabled} 720 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 1500 0 0 {name=Mpull L=10 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 1500 0 0 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 1470 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 1500 0 1 {name=l189 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 1530 0 1 {name=l190 sig_type=std_logic lab=enable_n}
T {pull-up, L 10 um, about 2 uA, well below the sense current} 1220 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 1500 0 0 {name=Mswitch L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1960 1500 0 0 {name=l191 sig_type=std_logic lab=enable_n}
C {lab_pin.sym} 2000 1470 0 1 {name=l192 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 1500 0 1 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 1530 0 1 {name=l194 sig_type=std_logic lab=switched}
T {switches the reference with the bias cell, so the tails are off when it is off, 4 um against 58 kohm} 2020 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2780 1550 0 0 {name=Mshut L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2760 1550 0 0 {name=l195 sig_type=std_logic lab=enable_n}
C {lab_pin.sym} 2800 1520 0 1 {name=l196 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 2800 1550 0 1 {name=l197 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2800 1580 0 1 {name=l198 sig_type=std_logic lab=vss}
T {holds the mirror at ground against the switch's leakage when hot} 2820 1590 0 0 0.2 0.2 {}
