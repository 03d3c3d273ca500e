v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
domira_core.sch : cascode pair, mirror, bypass, switches and passives
------------------------------------------------------------------} -600 -760 0 0 0.3 0.3 {}
T {Amplifier} 300 -480 0 0 0.4 0.4 {}
T {Mirror and cascode bias} -260 -480 0 0 0.4 0.4 {}
T {Power-down and bypass} 900 -480 0 0 0.4 0.4 {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -570 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 -540 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -600 -510 0 0 {name=p4 lab=BYPASS}
C {devices/iopin.sym} -600 -480 0 0 {name=p5 lab=IREF}
C {devices/iopin.sym} -600 -450 0 0 {name=p6 lab=ICAS}
C {devices/iopin.sym} -600 -420 0 0 {name=p7 lab=RF_IN}
C {devices/iopin.sym} -600 -390 0 0 {name=p8 lab=RF_OUT}
C {devices/iopin.sym} -600 -360 0 0 {name=p9 lab=X}
C {devices/iopin.sym} -600 -330 0 0 {name=p10 lab=G}
C {devices/iopin.sym} -600 -300 0 0 {name=p11 lab=S}
C {devices/iopin.sym} -600 -270 0 0 {name=p12 lab=D}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=M2 L=0.25 W=306.72 nf=72 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l1 lab=D}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l2 lab=VCAS}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l3 lab=CAS}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l4 lab=VSS}
T {72 x 4.26 um, L = 0.25 um cuts DIBL so VDS1 tracks VDS3} 470 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -150 0 0 {name=M1 L=0.15 W=306.72 nf=72 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l5 lab=CAS}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l6 lab=G}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l7 lab=S}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l8 lab=VSS}
T {72 x 4.26 um, lowest simulated NF at 4 mA} 470 -170 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=M4 L=0.25 W=76.68 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l9 lab=IREF}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l10 lab=VCAS}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l11 lab=MIR}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l12 lab=VSS}
T {replica of M2, 1/4} 70 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=M3 L=0.15 W=76.68 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l13 lab=MIR}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l14 lab=IREF}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l16 lab=VSS}
T {18 M1 fingers, N = 4 for match} 70 -170 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 -150 0 0 {name=R2 W=0.35 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -180 0 0 {name=l17 lab=IREF}
C {devices/lab_pin.sym} 200 -120 0 0 {name=l18 lab=VB}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l19 lab=VSS}
T {2 kohm, isolates mirror} 215 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -250 -300 0 0 {name=M5 L=0.25 W=8.52 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -230 -330 0 1 {name=l20 lab=ICAS}
C {devices/lab_pin.sym} -270 -300 0 0 {name=l21 lab=ICAS}
C {devices/lab_pin.sym} -230 -270 0 1 {name=l22 lab=CGEN}
C {devices/lab_pin.sym} -230 -300 0 1 {name=l23 lab=VSS}
T {two M2 fingers, VGS tracks M2} -180 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -230 -150 0 0 {name=R1 W=0.35 L=3.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -230 -180 0 0 {name=l24 lab=CGEN}
C {devices/lab_pin.sym} -230 -120 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} -250 -150 0 0 {name=l26 lab=VSS}
T {3.6 kohm, VDS1 near 0.4 V} -215 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -400 -150 0 0 {name=R3 W=0.35 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -180 0 0 {name=l27 lab=ICAS}
C {devices/lab_pin.sym} -400 -120 0 0 {name=l28 lab=VCAS}
C {devices/lab_pin.sym} -420 -150 0 0 {name=l29 lab=VSS}
T {2 kohm, isolates generator} -385 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -350 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -320 0 1 {name=l30 lab=ENB}
C {devices/lab_pin.sym} 880 -350 0 0 {name=l31 lab=EN}
C {devices/lab_pin.sym} 920 -380 0 1 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 920 -350 0 1 {name=l33 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -250 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -280 0 1 {name=l34 lab=ENB}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l35 lab=EN}
C {devices/lab_pin.sym} 920 -220 0 1 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l37 lab=VSS}
T {EN inverter} 960 -310 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -350 0 0 {name=M6 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -380 0 1 {name=l38 lab=VB}
C {devices/lab_pin.sym} 1080 -350 0 0 {name=l39 lab=ENB}
C {devices/lab_pin.sym} 1120 -320 0 1 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 1120 -350 0 1 {name=l41 lab=VSS}
T {VB off, empties CVB within a 25 ns EN drop} 1160 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -250 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -280 0 1 {name=l42 lab=VCAS}
C {devices/lab_pin.sym} 1080 -250 0 0 {name=l43 lab=ENB}
C {devices/lab_pin.sym} 1120 -220 0 1 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 1120 -250 0 1 {name=l45 lab=VSS}
T {VCAS off, empties CVC within a 25 ns EN drop} 1160 -270 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -300 0 0 {name=M16 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l70 lab=X}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l71 lab=ENB}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l72 lab=VSS}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l73 lab=VSS}
T {X off, empties CB within a 25 ns EN drop, so a re-enable starts from zero} 1360 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=M10 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l46 lab=BYPASSB}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l47 lab=BYPASS}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l48 lab=VDD}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l49 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l50 lab=BYPASSB}
C {devices/lab_pin.sym} 880 0 0 0 {name=l51 lab=BYPASS}
C {devices/lab_pin.sym} 920 30 0 1 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 1 {name=l53 lab=VSS}
T {BYPASS inverter, L = 1 um cuts the leak with BYPASS held high} 960 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=M12 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l54 lab=VB}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l55 lab=BYPASS}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l56 lab=X}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=l57 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 50 0 0 {name=M13 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 80 0 1 {name=l58 lab=X}
C {devices/lab_pin.sym} 1280 50 0 0 {name=l59 lab=BYPASSB}
C {devices/lab_pin.sym} 1320 20 0 1 {name=l60 lab=VB}
C {devices/lab_pin.sym} 1320 50 0 1 {name=l61 lab=VDD}
T {bypass gate, three copies so it conducts at mid-rail with slow cold PMOS} 1360 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1550 -100 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1570 -130 0 1 {name=l62 lab=X}
C {devices/lab_pin.sym} 1530 -100 0 0 {name=l63 lab=BYPASSB}
C {devices/lab_pin.sym} 1570 -70 0 1 {name=l64 lab=X}
C {devices/lab_pin.sym} 1570 -100 0 1 {name=l65 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1550 50 0 0 {name=M15 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1570 80 0 1 {name=l66 lab=X}
C {devices/lab_pin.sym} 1530 50 0 0 {name=l67 lab=BYPASS}
C {devices/lab_pin.sym} 1570 20 0 1 {name=l68 lab=X}
C {devices/lab_pin.sym} 1570 50 0 1 {name=l69 lab=VDD}
T {half-size dummies on X take back the injected charge, three copies} 1610 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 250 0 0 {name=M12B
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 220 0 1 {name=l401 lab=VB}
C {devices/lab_pin.sym} 1320 280 0 1 {name=l402 lab=X}
C {devices/lab_pin.sym} 1280 250 0 0 {name=l403 lab=BYPASS}
C {devices/lab_pin.sym} 1320 250 0 1 {name=l404 lab=VSS}
T {bypass gate, repeated} 1240 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 400 0 0 {name=M13B
L=0.15
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l405 lab=VB}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l406 lab=X}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l407 lab=BYPASSB}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l408 lab=VDD}
T {bypass gate, repeated} 1240 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 250 0 0 {name=M14B
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 220 0 1 {name=l409 lab=X}
C {devices/lab_pin.sym} 1820 280 0 1 {name=l410 lab=X}
C {devices/lab_pin.sym} 1780 250 0 0 {name=l411 lab=BYPASSB}
C {devices/lab_pin.sym} 1820 250 0 1 {name=l412 lab=VSS}
T {dummy, repeated} 1740 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=M15B
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l413 lab=X}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l414 lab=X}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l415 lab=BYPASS}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l416 lab=VDD}
T {dummy, repeated} 1740 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1550 250 0 0 {name=M12C
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1570 220 0 1 {name=l417 lab=VB}
C {devices/lab_pin.sym} 1570 280 0 1 {name=l418 lab=X}
C {devices/lab_pin.sym} 1530 250 0 0 {name=l419 lab=BYPASS}
C {devices/lab_pin.sym} 1570 250 0 1 {name=l420 lab=VSS}
T {bypass gate, repeated} 1490 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 400 0 0 {name=M13C
L=0.15
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1570 370 0 1 {name=l421 lab=VB}
C {devices/lab_pin.sym} 1570 430 0 1 {name=l422 lab=X}
C {devices/lab_pin.sym} 1530 400 0 0 {name=l423 lab=BYPASSB}
C {devices/lab_pin.sym} 1570 400 0 1 {name=l424 lab=VDD}
T {bypass gate, repeated} 1490 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2050 250 0 0 {name=M14C
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2070 220 0 1 {name=l425 lab=X}
C {devices/lab_pin.sym} 2070 280 0 1 {name=l426 lab=X}
C {devices/lab_pin.sym} 2030 250 0 0 {name=l427 lab=BYPASSB}
C {devices/lab_pin.sym} 2070 250 0 1 {name=l428 lab=VSS}
T {dummy, repeated} 1990 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2050 400 0 0 {name=M15C
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2070 370 0 1 {name=l429 lab=X}
C {devices/lab_pin.sym} 2070 430 0 1 {name=l430 lab=X}
C {devices/lab_pin.sym} 2030 400 0 0 {name=l431 lab=BYPASS}
C {devices/lab_pin.sym} 2070 400 0 1 {name=l432 lab=VDD}
T {dummy, repeated} 1990 460 0 0 0.2 0.2 {}
T {Row dummies} 300 60 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=MD1 L=0.15 W=34.08 nf=8 mult=1 ad="'8 * 0.165 * 4.26'" pd="'8 * (2 * 0.165 + 4.26)'" as="'8 * 0.31 * 4.26'" ps="'8 * (2 * 0.31 + 4.26)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 120 0 1 {name=l_md1d lab=S}
C {devices/lab_pin.sym} 380 150 0 0 {name=l_md1g lab=VSS}
C {devices/lab_pin.sym} 420 180 0 1 {name=l_md1s lab=VSS}
C {devices/lab_pin.sym} 420 150 0 1 {name=l_md1b lab=VSS}
T {M1's eight end fingers, off, outer diffusion and gate on VSS} 300 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 150 0 0 {name=MD2 L=0.25 W=34.08 nf=8 mult=1 ad="'8 * 0.145 * 4.26'" pd="'8 * (2 * 0.145 + 4.26)'" as="'8 * 0.29 * 4.26'" ps="'8 * (2 * 0.29 + 4.26)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 120 0 1 {name=l_md2d lab=D}
C {devices/lab_pin.sym} 630 150 0 0 {name=l_md2g lab=VSS}
C {devices/lab_pin.sym} 670 180 0 1 {name=l_md2s lab=VSS}
C {devices/lab_pin.sym} 670 150 0 1 {name=l_md2b lab=VSS}
T {M2's eight end fingers, off} 550 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 850 150 0 0 {name=MD4 L=0.25 W=8.52 nf=2 mult=1 ad="'2 * 0.145 * 4.26'" pd="'2 * (2 * 0.145 + 4.26)'" as="'2 * 0.29 * 4.26'" ps="'2 * (2 * 0.29 + 4.26)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 870 120 0 1 {name=l_md4d lab=IREF}
C {devices/lab_pin.sym} 830 150 0 0 {name=l_md4g lab=VSS}
C {devices/lab_pin.sym} 870 180 0 1 {name=l_md4s lab=VSS}
C {devices/lab_pin.sym} 870 150 0 1 {name=l_md4b lab=VSS}
T {M4's two end fingers, off; on a signal net alone, Magic would double its diffusion} 750 200 0 0 0.25 0.25 {}
T {Signal-path passives} -600 200 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 300 0 0 {name=CB1 model=cap_mim_m3_1 W=23.4 L=23.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -600 270 0 0 {name=l_cb1t lab=RF_IN}
C {devices/lab_pin.sym} -600 330 0 0 {name=l_cb1b lab=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -540 300 0 0 {name=CB2 model=cap_mim_m3_1 W=23.4 L=23.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -540 270 0 0 {name=l_cb2t lab=RF_IN}
C {devices/lab_pin.sym} -540 330 0 0 {name=l_cb2b lab=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -480 300 0 0 {name=CB3 model=cap_mim_m3_1 W=23.4 L=23.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -480 270 0 0 {name=l_cb3t lab=RF_IN}
C {devices/lab_pin.sym} -480 330 0 0 {name=l_cb3b lab=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -420 300 0 0 {name=CB4 model=cap_mim_m3_1 W=23.4 L=23.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -420 270 0 0 {name=l_cb4t lab=RF_IN}
C {devices/lab_pin.sym} -420 330 0 0 {name=l_cb4b lab=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -360 300 0 0 {name=CB5 model=cap_mim_m3_1 W=23.4 L=23.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -360 270 0 0 {name=l_cb5t lab=RF_IN}
C {devices/lab_pin.sym} -360 330 0 0 {name=l_cb5b lab=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 300 0 0 {name=CB6 model=cap_mim_m3_1 W=23.4 L=23.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 270 0 0 {name=l_cb6t lab=RF_IN}
C {devices/lab_pin.sym} -300 330 0 0 {name=l_cb6b lab=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -240 300 0 0 {name=CB7 model=cap_mim_m3_1 W=23.4 L=23.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -240 270 0 0 {name=l_cb7t lab=RF_IN}
C {devices/lab_pin.sym} -240 330 0 0 {name=l_cb7b lab=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -180 300 0 0 {name=CB8 model=cap_mim_m3_1 W=23.4 L=23.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -180 270 0 0 {name=l_cb8t lab=RF_IN}
C {devices/lab_pin.sym} -180 330 0 0 {name=l_cb8b lab=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -120 300 0 0 {name=CB9 model=cap_mim_m3_1 W=23.4 L=23.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -120 270 0 0 {name=l_cb9t lab=RF_IN}
C {devices/lab_pin.sym} -120 330 0 0 {name=l_cb9b lab=X}
T {CB, 9 x 23.4 um square, 10 pF, 6.5 ohm at 2.44 GHz} -60 290 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 450 0 0 {name=CVB1 model=cap_mim_m3_1 W=23.4 L=23.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -600 420 0 0 {name=l_cvb1t lab=VB}
C {devices/lab_pin.sym} -600 480 0 0 {name=l_cvb1b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -540 450 0 0 {name=CVB2 model=cap_mim_m3_1 W=23.4 L=23.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -540 420 0 0 {name=l_cvb2t lab=VB}
C {devices/lab_pin.sym} -540 480 0 0 {name=l_cvb2b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -480 450 0 0 {name=CVB3 model=cap_mim_m3_1 W=23.4 L=23.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -480 420 0 0 {name=l_cvb3t lab=VB}
C {devices/lab_pin.sym} -480 480 0 0 {name=l_cvb3b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -420 450 0 0 {name=CVB4 model=cap_mim_m3_1 W=23.4 L=23.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -420 420 0 0 {name=l_cvb4t lab=VB}
C {devices/lab_pin.sym} -420 480 0 0 {name=l_cvb4b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -360 450 0 0 {name=CVB5 model=cap_mim_m3_1 W=23.4 L=23.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -360 420 0 0 {name=l_cvb5t lab=VB}
C {devices/lab_pin.sym} -360 480 0 0 {name=l_cvb5b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 450 0 0 {name=CVB6 model=cap_mim_m3_1 W=23.4 L=23.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 420 0 0 {name=l_cvb6t lab=VB}
C {devices/lab_pin.sym} -300 480 0 0 {name=l_cvb6b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -240 450 0 0 {name=CVB7 model=cap_mim_m3_1 W=23.4 L=23.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -240 420 0 0 {name=l_cvb7t lab=VB}
C {devices/lab_pin.sym} -240 480 0 0 {name=l_cvb7b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -180 450 0 0 {name=CVB8 model=cap_mim_m3_1 W=23.4 L=23.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -180 420 0 0 {name=l_cvb8t lab=VB}
C {devices/lab_pin.sym} -180 480 0 0 {name=l_cvb8b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -120 450 0 0 {name=CVB9 model=cap_mim_m3_1 W=23.4 L=23.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -120 420 0 0 {name=l_cvb9t lab=VB}
C {devices/lab_pin.sym} -120 480 0 0 {name=l_cvb9b lab=VSS}
T {CVB, 10 pF, VB charged within the bypass} -60 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 600 0 0 {name=CVC1 model=cap_mim_m3_1 W=24.86 L=24.86 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -600 570 0 0 {name=l_cvc1t lab=VCAS}
C {devices/lab_pin.sym} -600 630 0 0 {name=l_cvc1b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -540 600 0 0 {name=CVC2 model=cap_mim_m3_1 W=24.86 L=24.86 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -540 570 0 0 {name=l_cvc2t lab=VCAS}
C {devices/lab_pin.sym} -540 630 0 0 {name=l_cvc2b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -480 600 0 0 {name=CVC3 model=cap_mim_m3_1 W=24.86 L=24.86 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -480 570 0 0 {name=l_cvc3t lab=VCAS}
C {devices/lab_pin.sym} -480 630 0 0 {name=l_cvc3b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -420 600 0 0 {name=CVC4 model=cap_mim_m3_1 W=24.86 L=24.86 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -420 570 0 0 {name=l_cvc4t lab=VCAS}
C {devices/lab_pin.sym} -420 630 0 0 {name=l_cvc4b lab=VSS}
T {CVC, 5 pF at the cascode row, grounds M2's gate at RF} -360 590 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 0 0 {name=C1A model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 270 0 0 {name=l_c1at lab=D}
C {devices/lab_pin.sym} 400 330 0 0 {name=l_c1ab lab=RF_OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 300 0 0 {name=C1B model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 270 0 0 {name=l_c1bt lab=D}
C {devices/lab_pin.sym} 460 330 0 0 {name=l_c1bb lab=RF_OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 300 0 0 {name=C1C model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 0 {name=l_c1ct lab=D}
C {devices/lab_pin.sym} 520 330 0 0 {name=l_c1cb lab=RF_OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 300 0 0 {name=C1D model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 580 270 0 0 {name=l_c1dt lab=D}
C {devices/lab_pin.sym} 580 330 0 0 {name=l_c1db lab=RF_OUT}
T {C1, 4 x 17.5 um square, 2.5 pF series, output match} 640 290 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 450 0 0 {name=CD model=cap_mim_m3_1 W=27.8 L=27.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 420 0 0 {name=l_cdt lab=D}
C {devices/lab_pin.sym} 400 480 0 0 {name=l_cdb lab=VDD}
T {CD, 1.57 pF, tunes Ld with the drawn D parasitics; on VDD so the tank closes at Ld} 420 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=C2 model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 570 0 0 {name=l_c2t lab=RF_OUT}
C {devices/lab_pin.sym} 400 630 0 0 {name=l_c2b lab=VSS}
T {C2, 0.66 pF shunt, output match} 420 590 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1000 300 0 0 {name=RB W=0.35 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l_rbt lab=X}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l_rbb lab=VB}
C {devices/lab_pin.sym} 980 300 0 0 {name=l_rbs lab=VSS}
T {RB, 20 kohm, adds Rs/RB to the noise factor} 1015 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1000 450 0 0 {name=RD W=2.85 L=1.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 420 0 0 {name=l_rdt lab=VDD}
C {devices/lab_pin.sym} 1000 480 0 0 {name=l_rdb lab=D}
C {devices/lab_pin.sym} 980 450 0 0 {name=l_rds lab=VSS}
T {RD, 257 ohm across Ld, holds S22 under the MIM spread and K above 1} 1015 490 0 0 0.25 0.25 {}
