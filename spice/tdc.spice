.subckt tdc inp inn clk dither rst q qb ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ibias7 vdd vss

* input common mode
* the virtual ground holds the differential voltage near zero, so these
* resistors set only the common mode, and the charge pump's own common-mode
* loop takes their current to near zero
xdividerhigh vdd common vss sky130_fd_pr__res_xhigh_po_0p35 L=3.4 mult=1 m=1 $ 25 kohm, 36 uA through the divider
xdividerlow common vss vss sky130_fd_pr__res_xhigh_po_0p35 L=3.4 mult=1 m=1
xcommonfilter common vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xholdp inp common vss sky130_fd_pr__res_xhigh_po_0p35 L=6.8 mult=1 m=1 $ 50 kohm, its leak lowers the gain by about 3%
xholdn inn common vss sky130_fd_pr__res_xhigh_po_0p35 L=6.8 mult=1 m=1

* first integrator, charge input
* the pump pulse lands on the input capacitors, which the amplifier empties
* over the cycle, so the virtual ground moves about 10 mV instead of 60 mV
xinputp inp vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1 $ 1 pF
xinputn inn vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xamplifier1 inp inn state1p state1n ibias1 vdd vss ota
xfeedback1p inp state1n sky130_fd_pr__cap_mim_m3_1 W=18.32 L=18.32 MF=1 m=1 $ 685 fF, 0.3 V peak state at 0.7 of full scale
xfeedback1n inn state1p sky130_fd_pr__cap_mim_m3_1 W=18.32 L=18.32 MF=1 m=1
xdac1 q qb inp inn ibias4 vdd vss fb_dac

* second integrator
xinput2p state1p ground2p vss sky130_fd_pr__res_xhigh_po_0p35 L=11.0 mult=1 m=1 $ 81 kohm at 7.37 kohm per um
xinput2n state1n ground2n vss sky130_fd_pr__res_xhigh_po_0p35 L=11.0 mult=1 m=1
xamplifier2 ground2p ground2n state2p state2n ibias2 vdd vss ota
xfeedback2p ground2p state2n sky130_fd_pr__cap_mim_m3_1 W=16.36 L=16.36 MF=1 m=1 $ 548 fF, sets the second feedback coefficient with 2 uA
xfeedback2n ground2n state2p sky130_fd_pr__cap_mim_m3_1 W=16.36 L=16.36 MF=1 m=1
xdac2 q qb ground2p ground2n ibias5 vdd vss fb_dac

* third integrator
xinput3p state2p ground3p vss sky130_fd_pr__res_xhigh_po_0p35 L=10.42 mult=1 m=1 $ 77 kohm
xinput3n state2n ground3n vss sky130_fd_pr__res_xhigh_po_0p35 L=10.42 mult=1 m=1
xamplifier3 ground3p ground3n state3p state3n ibias3 vdd vss ota
xfeedback3p ground3p state3n sky130_fd_pr__cap_mim_m3_1 W=10.48 L=10.48 MF=1 m=1 $ 228 fF, sets the third feedback coefficient with 2 uA
xfeedback3n ground3n state3p sky130_fd_pr__cap_mim_m3_1 W=10.48 L=10.48 MF=1 m=1
xdac3 q qb ground3p ground3n ibias6 vdd vss fb_dac

* quantizer
xquantizer state3p state3n dither clk q qb ibias7 vdd vss quantizer

* reset switches across the feedback capacitors
xreset1p inp rst state1n vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1 $ clears the first integrator within one reference cycle of reset
xreset1n inn rst state1p vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xreset2p ground2p rst state2n vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0363 nrs=0.0363 sa=0 sb=0 sd=0 mult=1 m=1 $ leaves 42 mV of a railed state after one reference cycle of reset at ss_cold, the slowest corner, where 4 um left 0.28 V
xreset2n ground2n rst state2p vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0363 nrs=0.0363 sa=0 sb=0 sd=0 mult=1 m=1
xreset3p ground3p rst state3n vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1 $ leaves 28 mV of a railed state after one reference cycle of reset at ss_cold, where 2 um left 0.18 V
xreset3n ground3n rst state3p vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* output clamps
* a diode pair across each state conducts above about 0.7 V differential,
* which the states reach only in overload
xclamp1p state1p state1p state1n vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1 $ regular threshold, so it stays off below the 0.45 V that the states reach at 0.75 of full scale
xclamp1n state1n state1n state1p vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xclamp2p state2p state2p state2n vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xclamp2n state2n state2n state2p vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xclamp3p state3p state3p state3n vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xclamp3n state3n state3n state3p vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* wire loads
cwire1p state1p vss 20f
cwire1n state1n vss 20f
cwire2p state2p vss 20f
cwire2n state2n vss 20f
cwire3p state3p vss 20f
cwire3n state3n vss 20f
cwireground2p ground2p vss 10f
cwireground2n ground2n vss 10f
cwireground3p ground3p vss 10f
cwireground3n ground3n vss 10f
cwireq q vss 10f
cwireqb qb vss 10f
.ends tdc
