v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -120 -30 -120 -300 {lab=coilp}
N 120 -30 120 -300 {lab=coiln}
N -80 0 -30 0 {lab=coiln}
N -30 0 30 -60 {lab=coiln}
N 30 -60 120 -60 {lab=coiln}
N 80 0 30 0 {lab=coilp}
N 30 0 -30 -60 {lab=coilp}
N -30 -60 -120 -60 {lab=coilp}
N -120 30 -120 80 {lab=tail}
N -120 80 120 80 {lab=tail}
N 120 80 120 30 {lab=tail}
N -440 -300 -120 -300 {lab=coilp}
N 120 -300 440 -300 {lab=coiln}
N -260 -300 -260 -270 {lab=coilp}
N -260 -210 -260 -180 {lab=outp}
N -260 -180 -440 -180 {lab=outp}
N 260 -300 260 -270 {lab=coiln}
N 260 -210 260 -180 {lab=outn}
N 260 -180 440 -180 {lab=outn}
N 0 80 0 130 {lab=tail}
N -180 160 -40 160 {lab=ibias}
N -220 130 -220 100 {lab=ibias}
N -220 100 -100 100 {lab=ibias}
N -100 100 -100 160 {lab=ibias}
N -520 100 -220 100 {lab=ibias}
N -420 100 -420 130 {lab=ibias}
N -420 190 -420 230 {lab=vss}
N -420 230 0 230 {lab=vss}
N -220 190 -220 230 {lab=vss}
N 0 190 0 230 {lab=vss}
N -120 -120 -800 -120 {lab=coilp}
N -600 -120 -600 -90 {lab=coilp}
N -800 -120 -800 -90 {lab=coilp}
N -800 -30 -800 90 {lab=tunep}
N -960 30 -960 60 {lab=tunep}
N -960 60 -800 60 {lab=tunep}
N -800 150 -800 320 {lab=vtune}
N 120 -120 800 -120 {lab=coiln}
N 600 -120 600 -90 {lab=coiln}
N 800 -120 800 -90 {lab=coiln}
N 800 -30 800 90 {lab=tunen}
N 960 30 960 60 {lab=tunen}
N 960 60 800 60 {lab=tunen}
N 800 150 800 320 {lab=vtune}
N -800 320 800 320 {lab=vtune}
N -880 320 -800 320 {lab=vtune}
N 1400 -230 1400 -280 {lab=vdd}
N 1400 -280 1660 -280 {lab=vdd}
N 1400 110 1400 160 {lab=vss}
N 1400 160 1660 160 {lab=vss}
N 1400 -170 1400 -90 {lab=vbias}
N 1400 -30 1400 50 {lab=vbank}
N 1400 -130 1640 -130 {lab=vbias}
N 1640 -130 1640 -110 {lab=vbias}
N 1400 10 1640 10 {lab=vbank}
N 1640 10 1640 30 {lab=vbank}
N 1300 -130 1400 -130 {lab=vbias}
N 1300 10 1400 10 {lab=vbank}
N -1720 650 -1720 760 {lab=bankp3}
N -1520 650 -1520 760 {lab=bankn3}
N -1860 730 -1860 790 {lab=bankp3}
N -1380 730 -1380 790 {lab=bankn3}
N -1860 760 -1650 760 {lab=bankp3}
N -1590 760 -1380 760 {lab=bankn3}
N -1900 700 -1940 700 {lab=band3}
N -1940 700 -1940 920 {lab=band3}
N -1940 920 -1300 920 {lab=band3}
N -1300 920 -1300 700 {lab=band3}
N -1300 700 -1340 700 {lab=band3}
N -1900 820 -1940 820 {lab=band3}
N -1340 820 -1300 820 {lab=band3}
N -1620 800 -1620 920 {lab=band3}
N -2000 920 -1940 920 {lab=band3}
N -640 650 -640 760 {lab=bankp2}
N -440 650 -440 760 {lab=bankn2}
N -780 730 -780 790 {lab=bankp2}
N -300 730 -300 790 {lab=bankn2}
N -780 760 -570 760 {lab=bankp2}
N -510 760 -300 760 {lab=bankn2}
N -820 700 -860 700 {lab=band2}
N -860 700 -860 920 {lab=band2}
N -860 920 -220 920 {lab=band2}
N -220 920 -220 700 {lab=band2}
N -220 700 -260 700 {lab=band2}
N -820 820 -860 820 {lab=band2}
N -260 820 -220 820 {lab=band2}
N -540 800 -540 920 {lab=band2}
N -920 920 -860 920 {lab=band2}
N 440 650 440 760 {lab=bankp1}
N 640 650 640 760 {lab=bankn1}
N 300 730 300 790 {lab=bankp1}
N 780 730 780 790 {lab=bankn1}
N 300 760 510 760 {lab=bankp1}
N 570 760 780 760 {lab=bankn1}
N 260 700 220 700 {lab=band1}
N 220 700 220 920 {lab=band1}
N 220 920 860 920 {lab=band1}
N 860 920 860 700 {lab=band1}
N 860 700 820 700 {lab=band1}
N 260 820 220 820 {lab=band1}
N 820 820 860 820 {lab=band1}
N 540 800 540 920 {lab=band1}
N 160 920 220 920 {lab=band1}
N 1520 650 1520 760 {lab=bankp0}
N 1720 650 1720 760 {lab=bankn0}
N 1380 730 1380 790 {lab=bankp0}
N 1860 730 1860 790 {lab=bankn0}
N 1380 760 1590 760 {lab=bankp0}
N 1650 760 1860 760 {lab=bankn0}
N 1340 700 1300 700 {lab=band0}
N 1300 700 1300 920 {lab=band0}
N 1300 920 1940 920 {lab=band0}
N 1940 920 1940 700 {lab=band0}
N 1940 700 1900 700 {lab=band0}
N 1340 820 1300 820 {lab=band0}
N 1900 820 1940 820 {lab=band0}
N 1620 800 1620 920 {lab=band0}
N 1240 920 1300 920 {lab=band0}
N -2200 1130 -2200 1160 {lab=propp}
N -2440 1130 -2440 1160 {lab=propp}
N -2200 1540 -2200 1510 {lab=propn}
N -2440 1540 -2440 1510 {lab=propn}
N -2440 1160 2320 1160 {lab=propp}
N -2440 1510 2320 1510 {lab=propn}
N -1600 1160 -1600 1190 {lab=propp}
N -1600 1480 -1600 1510 {lab=propn}
N -1600 1250 -1600 1420 {lab=well7}
N -1760 1330 -1760 1390 {lab=well7}
N -1760 1360 -1600 1360 {lab=well7}
N -1800 1300 -1840 1300 {lab=tapb7}
N -1840 1300 -1840 1420 {lab=tapb7}
N -1840 1420 -1800 1420 {lab=tapb7}
N -1940 1330 -1940 1390 {lab=tapb7}
N -1940 1360 -1840 1360 {lab=tapb7}
N -1980 1300 -2020 1300 {lab=ptap7}
N -2020 1300 -2020 1420 {lab=ptap7}
N -2020 1420 -1980 1420 {lab=ptap7}
N -2060 1360 -2020 1360 {lab=ptap7}
N -1040 1160 -1040 1190 {lab=propp}
N -1040 1480 -1040 1510 {lab=propn}
N -1040 1250 -1040 1420 {lab=well6}
N -1200 1330 -1200 1390 {lab=well6}
N -1200 1360 -1040 1360 {lab=well6}
N -1240 1300 -1280 1300 {lab=tapb6}
N -1280 1300 -1280 1420 {lab=tapb6}
N -1280 1420 -1240 1420 {lab=tapb6}
N -1380 1330 -1380 1390 {lab=tapb6}
N -1380 1360 -1280 1360 {lab=tapb6}
N -1420 1300 -1460 1300 {lab=ptap6}
N -1460 1300 -1460 1420 {lab=ptap6}
N -1460 1420 -1420 1420 {lab=ptap6}
N -1500 1360 -1460 1360 {lab=ptap6}
N -480 1160 -480 1190 {lab=propp}
N -480 1480 -480 1510 {lab=propn}
N -480 1250 -480 1420 {lab=well5}
N -640 1330 -640 1390 {lab=well5}
N -640 1360 -480 1360 {lab=well5}
N -680 1300 -720 1300 {lab=tapb5}
N -720 1300 -720 1420 {lab=tapb5}
N -720 1420 -680 1420 {lab=tapb5}
N -820 1330 -820 1390 {lab=tapb5}
N -820 1360 -720 1360 {lab=tapb5}
N -860 1300 -900 1300 {lab=ptap5}
N -900 1300 -900 1420 {lab=ptap5}
N -900 1420 -860 1420 {lab=ptap5}
N -940 1360 -900 1360 {lab=ptap5}
N 80 1160 80 1190 {lab=propp}
N 80 1480 80 1510 {lab=propn}
N 80 1250 80 1420 {lab=well4}
N -80 1330 -80 1390 {lab=well4}
N -80 1360 80 1360 {lab=well4}
N -120 1300 -160 1300 {lab=tapb4}
N -160 1300 -160 1420 {lab=tapb4}
N -160 1420 -120 1420 {lab=tapb4}
N -260 1330 -260 1390 {lab=tapb4}
N -260 1360 -160 1360 {lab=tapb4}
N -300 1300 -340 1300 {lab=ptap4}
N -340 1300 -340 1420 {lab=ptap4}
N -340 1420 -300 1420 {lab=ptap4}
N -380 1360 -340 1360 {lab=ptap4}
N 640 1160 640 1190 {lab=propp}
N 640 1480 640 1510 {lab=propn}
N 640 1250 640 1420 {lab=well3}
N 480 1330 480 1390 {lab=well3}
N 480 1360 640 1360 {lab=well3}
N 440 1300 400 1300 {lab=tapb3}
N 400 1300 400 1420 {lab=tapb3}
N 400 1420 440 1420 {lab=tapb3}
N 300 1330 300 1390 {lab=tapb3}
N 300 1360 400 1360 {lab=tapb3}
N 260 1300 220 1300 {lab=ptap3}
N 220 1300 220 1420 {lab=ptap3}
N 220 1420 260 1420 {lab=ptap3}
N 180 1360 220 1360 {lab=ptap3}
N 1200 1160 1200 1190 {lab=propp}
N 1200 1480 1200 1510 {lab=propn}
N 1200 1250 1200 1420 {lab=well2}
N 1040 1330 1040 1390 {lab=well2}
N 1040 1360 1200 1360 {lab=well2}
N 1000 1300 960 1300 {lab=tapb2}
N 960 1300 960 1420 {lab=tapb2}
N 960 1420 1000 1420 {lab=tapb2}
N 860 1330 860 1390 {lab=tapb2}
N 860 1360 960 1360 {lab=tapb2}
N 820 1300 780 1300 {lab=ptap2}
N 780 1300 780 1420 {lab=ptap2}
N 780 1420 820 1420 {lab=ptap2}
N 740 1360 780 1360 {lab=ptap2}
N 1760 1160 1760 1190 {lab=propp}
N 1760 1480 1760 1510 {lab=propn}
N 1760 1250 1760 1420 {lab=well1}
N 1600 1330 1600 1390 {lab=well1}
N 1600 1360 1760 1360 {lab=well1}
N 1560 1300 1520 1300 {lab=tapb1}
N 1520 1300 1520 1420 {lab=tapb1}
N 1520 1420 1560 1420 {lab=tapb1}
N 1420 1330 1420 1390 {lab=tapb1}
N 1420 1360 1520 1360 {lab=tapb1}
N 1380 1300 1340 1300 {lab=ptap1}
N 1340 1300 1340 1420 {lab=ptap1}
N 1340 1420 1380 1420 {lab=ptap1}
N 1300 1360 1340 1360 {lab=ptap1}
N 2320 1160 2320 1190 {lab=propp}
N 2320 1480 2320 1510 {lab=propn}
N 2320 1250 2320 1420 {lab=well0}
N 2160 1330 2160 1390 {lab=well0}
N 2160 1360 2320 1360 {lab=well0}
N 2120 1300 2080 1300 {lab=tapb0}
N 2080 1300 2080 1420 {lab=tapb0}
N 2080 1420 2120 1420 {lab=tapb0}
N 1980 1330 1980 1390 {lab=tapb0}
N 1980 1360 2080 1360 {lab=tapb0}
N 1940 1300 1900 1300 {lab=ptap0}
N 1900 1300 1900 1420 {lab=ptap0}
N 1900 1420 1940 1420 {lab=ptap0}
N 1860 1360 1900 1360 {lab=ptap0}
N 2820 1130 2820 1190 {lab=high}
N 2820 1250 2820 1310 {lab=step1}
N 2820 1370 2820 1430 {lab=step2}
N 2820 1490 2820 1550 {lab=low}
N 3120 1220 3180 1220 {lab=pstep0}
N 3120 1340 3180 1340 {lab=pstep1}
N 3120 1460 3180 1460 {lab=pstep2}
N 3080 1190 3080 1160 {lab=high}
N 3080 1160 2820 1160 {lab=high}
N 3080 1250 3080 1310 {lab=step1}
N 3080 1370 3080 1430 {lab=step2}
N 3080 1490 3080 1520 {lab=low}
N 3080 1520 2820 1520 {lab=low}
N 3080 1280 2820 1280 {lab=step1}
N 3080 1400 2820 1400 {lab=step2}
N 2520 1160 2820 1160 {lab=high}
N 2520 1520 2820 1520 {lab=low}
N 2620 1160 2620 1180 {lab=high}
N 2620 1520 2620 1540 {lab=low}
C {opin.sym} -440 -180 0 1 {name=p1 lab=outp}
C {opin.sym} 440 -180 0 0 {name=p2 lab=outn}
C {iopin.sym} -440 -300 0 1 {name=p3 lab=coilp}
C {iopin.sym} 440 -300 0 0 {name=p4 lab=coiln}
C {ipin.sym} -880 320 0 0 {name=p5 lab=vtune}
C {ipin.sym} -2000 920 0 0 {name=p6 lab=band3}
C {ipin.sym} -920 920 0 0 {name=p7 lab=band2}
C {ipin.sym} 160 920 0 0 {name=p8 lab=band1}
C {ipin.sym} 1240 920 0 0 {name=p9 lab=band0}
C {ipin.sym} -2060 1360 0 0 {name=p10 lab=ptap7}
C {ipin.sym} -1500 1360 0 0 {name=p11 lab=ptap6}
C {ipin.sym} -940 1360 0 0 {name=p12 lab=ptap5}
C {ipin.sym} -380 1360 0 0 {name=p13 lab=ptap4}
C {ipin.sym} 180 1360 0 0 {name=p14 lab=ptap3}
C {ipin.sym} 740 1360 0 0 {name=p15 lab=ptap2}
C {ipin.sym} 1300 1360 0 0 {name=p16 lab=ptap1}
C {ipin.sym} 1860 1360 0 0 {name=p17 lab=ptap0}
C {ipin.sym} 3180 1460 0 1 {name=p18 lab=pstep2}
C {ipin.sym} 3180 1340 0 1 {name=p19 lab=pstep1}
C {ipin.sym} 3180 1220 0 1 {name=p20 lab=pstep0}
C {iopin.sym} -520 100 0 1 {name=p21 lab=ibias}
C {iopin.sym} 1660 -280 0 0 {name=p22 lab=vdd}
C {iopin.sym} 1660 160 0 0 {name=p23 lab=vss}
C {sky130_fd_pr/res_generic_m4.sym} -260 -240 0 0 {name=R1 W=4 L=4 model=res_generic_m4 mult=1}
T {output tap, one square of m4} -280 -255 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m4.sym} 260 -240 0 1 {name=R2 W=4 L=4 model=res_generic_m4 mult=1}
T {output tap, one square of m4} 280 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 0 0 1 {name=M1 W=5 L=0.15 nf=1 mult=12 model=nfet_01v8 spiceprefix=X}
T {pair, 60 um, starts at ss_hot} -330 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M2 W=5 L=0.15 nf=1 mult=12 model=nfet_01v8 spiceprefix=X}
T {pair, 60 um, starts at ss_hot} 140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 160 0 1 {name=M3 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {mirror input, 20 uA} -330 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 160 0 0 {name=M4 W=10 L=0.5 nf=1 mult=42 model=nfet_01v8 spiceprefix=X}
T {tail, 5 mA from 20 uA, 42 fingers of 10 um} 20 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -420 160 0 0 {name=C1 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {mirror filter} -440 185 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1400 -200 0 0 {name=R3 L=20 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
T {varactor bias, 2/3 of vdd} 1430 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1400 -60 0 0 {name=R4 L=10 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
T {bank off bias, half of vdd} 1430 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1400 80 0 0 {name=R9 L=30 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
T {bank off bias, half of vdd} 1430 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 60 0 0 {name=C20 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {bias filter} 1680 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 -80 0 0 {name=C5 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {bias filter} 1680 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 -60 0 0 {name=C18 W=28.5 L=28.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {fixed, sets the top band near 3.18 GHz} -680 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -60 0 0 {name=C19 W=28.5 L=28.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {fixed, sets the top band near 3.18 GHz} 520 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 -60 0 0 {name=C6 W=21 L=21 MF=4 model=cap_mim_m3_1 spiceprefix=X}
T {coupling, keeps tank dc off the varactor} -1000 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -60 0 0 {name=C7 W=21 L=21 MF=4 model=cap_mim_m3_1 spiceprefix=X}
T {coupling, keeps tank dc off the varactor} 760 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} -800 120 0 0 {name=C8 W=5 L=0.18 VM=180 model=cap_var_lvt spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@VM"}
T {tuning, 180 units, 230 MHz or more a band} -1110 180 0 0 0.2 0.2 {}
T {format gives the unit count as m alone, because the kit symbol} -1110 200 0 0 0.2 0.2 {}
T {also passes VM and ngspice would then square the count} -1110 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 800 120 0 1 {name=C9 W=5 L=0.18 VM=180 model=cap_var_lvt spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@VM"}
T {tuning, 180 units, 230 MHz or more a band} 820 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -960 0 0 0 {name=R5 L=17.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
T {gate bias, 100k} -1040 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 0 0 1 {name=R6 L=17.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
T {gate bias, 100k} 900 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1720 620 0 0 {name=CB3P W=5.5 L=5.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
T {bank, 8 units} -1735 575 0 1 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1520 620 0 0 {name=CB3N W=5.5 L=5.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
T {bank, 8 units} -1505 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1620 780 3 0 {name=MB3 W=1.5 L=0.15 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
T {switch, 6 um a unit as four 1.5 um fingers, bank Q about 12} -1610 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1880 820 0 0 {name=MB3P W=1.5 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
T {pull-down, sets dc when on} -1960 805 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1360 820 0 1 {name=MB3N W=1.5 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
T {pull-down, sets dc when on} -1280 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1880 700 0 0 {name=MB3U W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {off bias, weak so it adds no loss} -1960 685 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1360 700 0 1 {name=MB3V W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {off bias, weak so it adds no loss} -1280 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -640 620 0 0 {name=CB2P W=5.5 L=5.5 MF=4 model=cap_mim_m3_1 spiceprefix=X}
T {bank, 4 units} -655 575 0 1 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -440 620 0 0 {name=CB2N W=5.5 L=5.5 MF=4 model=cap_mim_m3_1 spiceprefix=X}
T {bank, 4 units} -425 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -540 780 3 0 {name=MB2 W=1.5 L=0.15 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
T {switch, 6 um a unit as four 1.5 um fingers, bank Q about 12} -530 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 820 0 0 {name=MB2P W=1.5 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
T {pull-down, sets dc when on} -880 805 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -280 820 0 1 {name=MB2N W=1.5 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
T {pull-down, sets dc when on} -200 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 700 0 0 {name=MB2U W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {off bias, weak so it adds no loss} -880 685 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -280 700 0 1 {name=MB2V W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {off bias, weak so it adds no loss} -200 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 620 0 0 {name=CB1P W=5.5 L=5.5 MF=2 model=cap_mim_m3_1 spiceprefix=X}
T {bank, 2 units} 425 575 0 1 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 620 0 0 {name=CB1N W=5.5 L=5.5 MF=2 model=cap_mim_m3_1 spiceprefix=X}
T {bank, 2 units} 655 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 780 3 0 {name=MB1 W=1.5 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
T {switch, 6 um a unit as four 1.5 um fingers, bank Q about 12} 550 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 820 0 0 {name=MB1P W=1.5 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
T {pull-down, sets dc when on} 200 805 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 820 0 1 {name=MB1N W=1.5 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
T {pull-down, sets dc when on} 880 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 700 0 0 {name=MB1U W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {off bias, weak so it adds no loss} 200 685 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 700 0 1 {name=MB1V W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {off bias, weak so it adds no loss} 880 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 620 0 0 {name=CB0P W=5.5 L=5.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {bank, 1 unit} 1505 575 0 1 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 620 0 0 {name=CB0N W=5.5 L=5.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {bank, 1 unit} 1735 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1620 780 3 0 {name=MB0 W=1.5 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
T {switch, 6 um a unit as four 1.5 um fingers, bank Q about 12} 1630 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 820 0 0 {name=MB0P W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pull-down, sets dc when on} 1280 805 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 820 0 1 {name=MB0N W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pull-down, sets dc when on} 1960 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 700 0 0 {name=MB0U W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {off bias, weak so it adds no loss} 1280 685 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 700 0 1 {name=MB0V W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {off bias, weak so it adds no loss} 1960 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2200 1100 0 0 {name=C12 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {coupling, proportional} -2170 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2200 1570 2 0 {name=C13 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {coupling, proportional} -2170 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -2440 1100 0 0 {name=R7 L=17.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
T {gate bias, 100k} -2540 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -2440 1570 2 1 {name=R8 L=17.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
T {gate bias, 100k} -2540 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} -1600 1220 0 0 {name=CP7P W=5 L=0.18 VM=1 model=cap_var_lvt spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@VM"}
T {tap, 0.35 MHz at step 4} -1580 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} -1600 1450 2 1 {name=CP7N W=5 L=0.18 VM=1 model=cap_var_lvt spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@VM"}
T {tap, 0.35 MHz at step 4} -1580 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1960 1300 0 0 {name=MP7A W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {inverter} -1955 1240 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1960 1420 0 0 {name=MN7A W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {inverter} -1955 1460 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1780 1300 0 0 {name=MP7B W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {ladder switch to high} -1770 1240 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1780 1420 0 0 {name=MN7B W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {ladder switch to low} -1770 1460 0 1 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} -1040 1220 0 0 {name=CP6P W=5 L=0.18 VM=1 model=cap_var_lvt spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@VM"}
T {tap, 0.35 MHz at step 4} -1020 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} -1040 1450 2 1 {name=CP6N W=5 L=0.18 VM=1 model=cap_var_lvt spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@VM"}
T {tap, 0.35 MHz at step 4} -1020 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1400 1300 0 0 {name=MP6A W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {inverter} -1395 1240 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1400 1420 0 0 {name=MN6A W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {inverter} -1395 1460 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1220 1300 0 0 {name=MP6B W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {ladder switch to high} -1210 1240 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1220 1420 0 0 {name=MN6B W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {ladder switch to low} -1210 1460 0 1 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} -480 1220 0 0 {name=CP5P W=5 L=0.18 VM=1 model=cap_var_lvt spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@VM"}
T {tap, 0.35 MHz at step 4} -460 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} -480 1450 2 1 {name=CP5N W=5 L=0.18 VM=1 model=cap_var_lvt spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@VM"}
T {tap, 0.35 MHz at step 4} -460 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -840 1300 0 0 {name=MP5A W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {inverter} -835 1240 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -840 1420 0 0 {name=MN5A W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {inverter} -835 1460 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -660 1300 0 0 {name=MP5B W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {ladder switch to high} -650 1240 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -660 1420 0 0 {name=MN5B W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {ladder switch to low} -650 1460 0 1 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 80 1220 0 0 {name=CP4P W=5 L=0.18 VM=1 model=cap_var_lvt spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@VM"}
T {tap, 0.35 MHz at step 4} 100 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 80 1450 2 1 {name=CP4N W=5 L=0.18 VM=1 model=cap_var_lvt spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@VM"}
T {tap, 0.35 MHz at step 4} 100 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -280 1300 0 0 {name=MP4A W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {inverter} -275 1240 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -280 1420 0 0 {name=MN4A W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {inverter} -275 1460 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 1300 0 0 {name=MP4B W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {ladder switch to high} -90 1240 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 1420 0 0 {name=MN4B W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {ladder switch to low} -90 1460 0 1 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 640 1220 0 0 {name=CP3P W=5 L=0.18 VM=1 model=cap_var_lvt spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@VM"}
T {tap, 0.35 MHz at step 4} 660 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 640 1450 2 1 {name=CP3N W=5 L=0.18 VM=1 model=cap_var_lvt spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@VM"}
T {tap, 0.35 MHz at step 4} 660 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 1300 0 0 {name=MP3A W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {inverter} 285 1240 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 1420 0 0 {name=MN3A W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {inverter} 285 1460 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1300 0 0 {name=MP3B W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {ladder switch to high} 470 1240 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1420 0 0 {name=MN3B W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {ladder switch to low} 470 1460 0 1 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 1200 1220 0 0 {name=CP2P W=5 L=0.18 VM=1 model=cap_var_lvt spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@VM"}
T {tap, 0.35 MHz at step 4} 1220 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 1200 1450 2 1 {name=CP2N W=5 L=0.18 VM=1 model=cap_var_lvt spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@VM"}
T {tap, 0.35 MHz at step 4} 1220 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1300 0 0 {name=MP2A W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {inverter} 845 1240 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1420 0 0 {name=MN2A W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {inverter} 845 1460 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1300 0 0 {name=MP2B W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {ladder switch to high} 1030 1240 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1420 0 0 {name=MN2B W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {ladder switch to low} 1030 1460 0 1 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 1760 1220 0 0 {name=CP1P W=5 L=0.18 VM=1 model=cap_var_lvt spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@VM"}
T {tap, 0.35 MHz at step 4} 1780 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 1760 1450 2 1 {name=CP1N W=5 L=0.18 VM=1 model=cap_var_lvt spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@VM"}
T {tap, 0.35 MHz at step 4} 1780 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1300 0 0 {name=MP1A W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {inverter} 1405 1240 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1420 0 0 {name=MN1A W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {inverter} 1405 1460 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1580 1300 0 0 {name=MP1B W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {ladder switch to high} 1590 1240 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 1420 0 0 {name=MN1B W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {ladder switch to low} 1590 1460 0 1 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 2320 1220 0 0 {name=CP0P W=5 L=0.18 VM=1 model=cap_var_lvt spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@VM"}
T {tap, 0.35 MHz at step 4} 2340 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 2320 1450 2 1 {name=CP0N W=5 L=0.18 VM=1 model=cap_var_lvt spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@VM"}
T {tap, 0.35 MHz at step 4} 2340 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1960 1300 0 0 {name=MP0A W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {inverter} 1965 1240 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 1420 0 0 {name=MN0A W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {inverter} 1965 1460 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2140 1300 0 0 {name=MP0B W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {ladder switch to high} 2150 1240 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2140 1420 0 0 {name=MN0B W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {ladder switch to low} 2150 1460 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2820 1100 0 0 {name=RL1 L=30 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
T {ladder top} 2835 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2820 1220 0 0 {name=RL2 L=1.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
T {ladder, one step} 2835 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2820 1340 0 0 {name=RL3 L=3.8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
T {ladder, two steps} 2835 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2820 1460 0 0 {name=RL4 L=7.6 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
T {ladder, four steps} 2835 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2820 1580 0 0 {name=RL5 L=40 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
T {ladder bottom, sets low near 0.9 V} 2835 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 1220 0 1 {name=ML0 W=4 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
T {shorts a step when low} 3270 1215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 1340 0 1 {name=ML1 W=4 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
T {shorts two steps when low} 3270 1335 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 1460 0 1 {name=ML2 W=4 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
T {shorts four steps when low} 3270 1455 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2620 1210 0 0 {name=C16 W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {ladder filter} 2635 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2620 1570 0 0 {name=C17 W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {ladder filter} 2635 1610 0 0 0.2 0.2 {}
C {lab_pin.sym} -120 0 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 0 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_wire.sym} 60 80 0 0 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 0 160 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 160 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 230 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -600 -30 3 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -840 140 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} -960 -30 1 0 {name=l9 sig_type=std_logic lab=vbias}
C {lab_pin.sym} -980 0 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_wire.sym} -880 60 0 0 {name=l11 sig_type=std_logic lab=tunep}
C {lab_pin.sym} 600 -30 3 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 140 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 -30 1 0 {name=l14 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 980 0 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_wire.sym} 880 60 0 0 {name=l16 sig_type=std_logic lab=tunen}
C {lab_pin.sym} 1380 -200 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 -60 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 80 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 -50 3 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 90 3 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 -130 0 0 {name=l22 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1300 10 0 0 {name=l23 sig_type=std_logic lab=vbank}
C {lab_pin.sym} -1720 590 1 0 {name=l24 sig_type=std_logic lab=coilp}
C {lab_pin.sym} -1520 590 1 0 {name=l25 sig_type=std_logic lab=coiln}
C {lab_wire.sym} -1770 760 0 0 {name=l26 sig_type=std_logic lab=bankp3}
C {lab_wire.sym} -1420 760 0 0 {name=l27 sig_type=std_logic lab=bankn3}
C {lab_pin.sym} -1620 760 1 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1860 670 1 0 {name=l29 sig_type=std_logic lab=vbank}
C {lab_pin.sym} -1380 670 1 0 {name=l30 sig_type=std_logic lab=vbank}
C {lab_pin.sym} -1860 700 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1380 700 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1860 850 3 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1380 850 3 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1860 820 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1380 820 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} -640 590 1 0 {name=l37 sig_type=std_logic lab=coilp}
C {lab_pin.sym} -440 590 1 0 {name=l38 sig_type=std_logic lab=coiln}
C {lab_wire.sym} -690 760 0 0 {name=l39 sig_type=std_logic lab=bankp2}
C {lab_wire.sym} -340 760 0 0 {name=l40 sig_type=std_logic lab=bankn2}
C {lab_pin.sym} -540 760 1 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} -780 670 1 0 {name=l42 sig_type=std_logic lab=vbank}
C {lab_pin.sym} -300 670 1 0 {name=l43 sig_type=std_logic lab=vbank}
C {lab_pin.sym} -780 700 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -300 700 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -780 850 3 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} -300 850 3 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} -780 820 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} -300 820 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 590 1 0 {name=l50 sig_type=std_logic lab=coilp}
C {lab_pin.sym} 640 590 1 0 {name=l51 sig_type=std_logic lab=coiln}
C {lab_wire.sym} 390 760 0 0 {name=l52 sig_type=std_logic lab=bankp1}
C {lab_wire.sym} 740 760 0 0 {name=l53 sig_type=std_logic lab=bankn1}
C {lab_pin.sym} 540 760 1 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 670 1 0 {name=l55 sig_type=std_logic lab=vbank}
C {lab_pin.sym} 780 670 1 0 {name=l56 sig_type=std_logic lab=vbank}
C {lab_pin.sym} 300 700 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 700 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 850 3 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 850 3 0 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 820 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 820 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 590 1 0 {name=l63 sig_type=std_logic lab=coilp}
C {lab_pin.sym} 1720 590 1 0 {name=l64 sig_type=std_logic lab=coiln}
C {lab_wire.sym} 1470 760 0 0 {name=l65 sig_type=std_logic lab=bankp0}
C {lab_wire.sym} 1820 760 0 0 {name=l66 sig_type=std_logic lab=bankn0}
C {lab_pin.sym} 1620 760 1 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 670 1 0 {name=l68 sig_type=std_logic lab=vbank}
C {lab_pin.sym} 1860 670 1 0 {name=l69 sig_type=std_logic lab=vbank}
C {lab_pin.sym} 1380 700 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1860 700 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 850 3 0 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 850 3 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 820 0 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 820 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2200 1070 1 0 {name=l76 sig_type=std_logic lab=coilp}
C {lab_pin.sym} -2440 1070 1 0 {name=l77 sig_type=std_logic lab=vbias}
C {lab_pin.sym} -2460 1100 0 0 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2200 1600 3 0 {name=l79 sig_type=std_logic lab=coiln}
C {lab_pin.sym} -2440 1600 3 0 {name=l80 sig_type=std_logic lab=vbias}
C {lab_pin.sym} -2460 1570 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_wire.sym} -2120 1160 0 0 {name=l82 sig_type=std_logic lab=propp}
C {lab_wire.sym} -2120 1510 0 0 {name=l83 sig_type=std_logic lab=propn}
C {lab_pin.sym} -1640 1240 0 0 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1640 1430 0 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_wire.sym} -1660 1360 0 0 {name=l86 sig_type=std_logic lab=well7}
C {lab_pin.sym} -1760 1270 1 0 {name=l87 sig_type=std_logic lab=high}
C {lab_pin.sym} -1760 1450 3 0 {name=l88 sig_type=std_logic lab=low}
C {lab_pin.sym} -1760 1300 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1760 1420 0 1 {name=l90 sig_type=std_logic lab=vss}
C {lab_wire.sym} -1860 1360 0 0 {name=l91 sig_type=std_logic lab=tapb7}
C {lab_pin.sym} -1940 1270 1 0 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1940 1450 3 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1940 1300 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1940 1420 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1080 1240 0 0 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1080 1430 0 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_wire.sym} -1100 1360 0 0 {name=l98 sig_type=std_logic lab=well6}
C {lab_pin.sym} -1200 1270 1 0 {name=l99 sig_type=std_logic lab=high}
C {lab_pin.sym} -1200 1450 3 0 {name=l100 sig_type=std_logic lab=low}
C {lab_pin.sym} -1200 1300 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1200 1420 0 1 {name=l102 sig_type=std_logic lab=vss}
C {lab_wire.sym} -1300 1360 0 0 {name=l103 sig_type=std_logic lab=tapb6}
C {lab_pin.sym} -1380 1270 1 0 {name=l104 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1380 1450 3 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1380 1300 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1380 1420 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} -520 1240 0 0 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} -520 1430 0 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_wire.sym} -540 1360 0 0 {name=l110 sig_type=std_logic lab=well5}
C {lab_pin.sym} -640 1270 1 0 {name=l111 sig_type=std_logic lab=high}
C {lab_pin.sym} -640 1450 3 0 {name=l112 sig_type=std_logic lab=low}
C {lab_pin.sym} -640 1300 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -640 1420 0 1 {name=l114 sig_type=std_logic lab=vss}
C {lab_wire.sym} -740 1360 0 0 {name=l115 sig_type=std_logic lab=tapb5}
C {lab_pin.sym} -820 1270 1 0 {name=l116 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -820 1450 3 0 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} -820 1300 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -820 1420 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 1240 0 0 {name=l120 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 1430 0 0 {name=l121 sig_type=std_logic lab=vss}
C {lab_wire.sym} 20 1360 0 0 {name=l122 sig_type=std_logic lab=well4}
C {lab_pin.sym} -80 1270 1 0 {name=l123 sig_type=std_logic lab=high}
C {lab_pin.sym} -80 1450 3 0 {name=l124 sig_type=std_logic lab=low}
C {lab_pin.sym} -80 1300 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 1420 0 1 {name=l126 sig_type=std_logic lab=vss}
C {lab_wire.sym} -180 1360 0 0 {name=l127 sig_type=std_logic lab=tapb4}
C {lab_pin.sym} -260 1270 1 0 {name=l128 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -260 1450 3 0 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} -260 1300 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -260 1420 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 1240 0 0 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 1430 0 0 {name=l133 sig_type=std_logic lab=vss}
C {lab_wire.sym} 580 1360 0 0 {name=l134 sig_type=std_logic lab=well3}
C {lab_pin.sym} 480 1270 1 0 {name=l135 sig_type=std_logic lab=high}
C {lab_pin.sym} 480 1450 3 0 {name=l136 sig_type=std_logic lab=low}
C {lab_pin.sym} 480 1300 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 1420 0 1 {name=l138 sig_type=std_logic lab=vss}
C {lab_wire.sym} 380 1360 0 0 {name=l139 sig_type=std_logic lab=tapb3}
C {lab_pin.sym} 300 1270 1 0 {name=l140 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 1450 3 0 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 1300 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 1420 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 1240 0 0 {name=l144 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 1430 0 0 {name=l145 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1140 1360 0 0 {name=l146 sig_type=std_logic lab=well2}
C {lab_pin.sym} 1040 1270 1 0 {name=l147 sig_type=std_logic lab=high}
C {lab_pin.sym} 1040 1450 3 0 {name=l148 sig_type=std_logic lab=low}
C {lab_pin.sym} 1040 1300 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 1420 0 1 {name=l150 sig_type=std_logic lab=vss}
C {lab_wire.sym} 940 1360 0 0 {name=l151 sig_type=std_logic lab=tapb2}
C {lab_pin.sym} 860 1270 1 0 {name=l152 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1450 3 0 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1300 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1420 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 1240 0 0 {name=l156 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 1430 0 0 {name=l157 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1700 1360 0 0 {name=l158 sig_type=std_logic lab=well1}
C {lab_pin.sym} 1600 1270 1 0 {name=l159 sig_type=std_logic lab=high}
C {lab_pin.sym} 1600 1450 3 0 {name=l160 sig_type=std_logic lab=low}
C {lab_pin.sym} 1600 1300 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 1420 0 1 {name=l162 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1500 1360 0 0 {name=l163 sig_type=std_logic lab=tapb1}
C {lab_pin.sym} 1420 1270 1 0 {name=l164 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1450 3 0 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1300 0 1 {name=l166 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1420 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 1240 0 0 {name=l168 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 1430 0 0 {name=l169 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2260 1360 0 0 {name=l170 sig_type=std_logic lab=well0}
C {lab_pin.sym} 2160 1270 1 0 {name=l171 sig_type=std_logic lab=high}
C {lab_pin.sym} 2160 1450 3 0 {name=l172 sig_type=std_logic lab=low}
C {lab_pin.sym} 2160 1300 0 1 {name=l173 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2160 1420 0 1 {name=l174 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2060 1360 0 0 {name=l175 sig_type=std_logic lab=tapb0}
C {lab_pin.sym} 1980 1270 1 0 {name=l176 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 1450 3 0 {name=l177 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 1300 0 1 {name=l178 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 1420 0 1 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 1070 1 0 {name=l180 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 1610 3 0 {name=l181 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2800 1100 0 0 {name=l182 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2800 1220 0 0 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2800 1340 0 0 {name=l184 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2800 1460 0 0 {name=l185 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2800 1580 0 0 {name=l186 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3080 1220 0 0 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3080 1340 0 0 {name=l188 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3080 1460 0 0 {name=l189 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 3050 1280 0 0 {name=l190 sig_type=std_logic lab=step1}
C {lab_wire.sym} 3050 1400 0 0 {name=l191 sig_type=std_logic lab=step2}
C {lab_pin.sym} 2520 1160 0 0 {name=l192 sig_type=std_logic lab=high}
C {lab_pin.sym} 2520 1520 0 0 {name=l193 sig_type=std_logic lab=low}
C {lab_pin.sym} 2620 1240 3 0 {name=l194 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 1600 3 0 {name=l195 sig_type=std_logic lab=vss}
