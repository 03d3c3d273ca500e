v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
domira_bias.sch : constant-gm bias with start-up and power-down
------------------------------------------------------------------} -120 -900 0 0 0.3 0.3 {}
T {Beta multiplier} 160 -780 0 0 0.4 0.4 {}
T {Output buffer and legs} 560 -780 0 0 0.4 0.4 {}
T {Power-down} 1160 -780 0 0 0.4 0.4 {}
T {Start-up} 1560 -780 0 0 0.4 0.4 {}
T {The loop resistor is 30% res_high_po and 70% res_generic_nd.
The n-diffusion share has the larger positive temperature coefficient,
so less current is lost at the cold corner. Its mismatch is not modelled in the kit.} -120 -860 0 0 0.25 0.25 {}
T {MSH ties po to pg while the start-up runs, so the output legs
are pulled on together with the loop instead of slewing from VDD.} 1360 -60 0 0 0.25 0.25 {}
C {devices/iopin.sym} -100 -700 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -100 -660 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -100 -620 0 0 {name=p3 lab=EN}
C {devices/opin.sym} -100 -580 0 0 {name=p4 lab=IREF}
C {devices/opin.sym} -100 -540 0 0 {name=p5 lab=ICAS}
C {sky130_fd_pr/res_high_po.sym} 300 -650 0 0 {name=R1
W=5.73
L=17.77
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -680 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 300 -620 0 1 {name=l2 lab=rm}
C {devices/lab_pin.sym} 280 -650 0 0 {name=l3 lab=VSS}
T {loop resistor, poly share, at the generator's 5.73 um with W/L kept} 320 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 500 -650 0 0 {name=R2
W=6
L=121
model=res_generic_nd
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 -680 0 1 {name=l4 lab=rm}
C {devices/lab_pin.sym} 500 -620 0 1 {name=l5 lab=rs}
C {devices/lab_pin.sym} 480 -650 0 0 {name=l6 lab=VSS}
T {loop resistor, warm share} 520 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MP1
L=3.5
W=59.2
nf=4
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
C {devices/lab_pin.sym} 220 -430 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l8 lab=pg}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l9 lab=pg}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l10 lab=VDD}
T {pair unit, area for match} 140 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MP2
L=3.5
W=236.8
nf=16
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
C {devices/lab_pin.sym} 420 -430 0 1 {name=l11 lab=rs}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l12 lab=ng}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l13 lab=pg}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l14 lab=rs}
T {K = 4, own well} 340 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -150 0 0 {name=MN1
L=5
W=39.6
nf=4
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
C {devices/lab_pin.sym} 220 -180 0 1 {name=l15 lab=pg}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l17 lab=ng}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l18 lab=VSS}
T {loop mirror, long L} 140 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -150 0 0 {name=MN2
L=5
W=39.6
nf=4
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
C {devices/lab_pin.sym} 420 -180 0 1 {name=l19 lab=ng}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l21 lab=ng}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l22 lab=VSS}
T {loop mirror diode} 340 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -150 0 0 {name=MN3
L=5
W=49.5
nf=4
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
C {devices/lab_pin.sym} 620 -180 0 1 {name=l23 lab=po}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l25 lab=ng}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l26 lab=VSS}
T {5/4 of MN2, 50 uA, 4 fingers of 12.375 um in two segments of the loop row, so that 9.9 um stays the pair's own} 540 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MP3
L=2
W=40
nf=2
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
C {devices/lab_pin.sym} 620 -430 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l28 lab=po}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l29 lab=po}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l30 lab=VDD}
T {output unit, 2 fingers of 20 um in the output row} 540 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MPI
L=2
W=800
nf=40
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
C {devices/lab_pin.sym} 820 -430 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l32 lab=IREF}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l33 lab=po}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l34 lab=VDD}
T {twenty units, 1 mA, 40 fingers of 20 um} 740 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MPC
L=2
W=80
nf=4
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
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l36 lab=ICAS}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l37 lab=po}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l38 lab=VDD}
T {two units, 100 uA, 4 fingers of 20 um} 940 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MSWP
L=0.15
W=1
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
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l40 lab=pg}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l41 lab=EN}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l42 lab=VDD}
T {loop off, minimum size} 1140 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=MSWO
L=0.15
W=1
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
C {devices/lab_pin.sym} 1420 -430 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=l44 lab=po}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l45 lab=EN}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=l46 lab=VDD}
T {legs off, minimum size} 1340 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -150 0 0 {name=MSWN
L=0.15
W=1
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
C {devices/lab_pin.sym} 820 -180 0 1 {name=l47 lab=ng}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l49 lab=enb}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l50 lab=VSS}
T {loop off, minimum size} 740 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=MSUP
L=4
W=0.42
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
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l52 lab=sn}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l53 lab=enb}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l54 lab=VDD}
T {weak pull-up, 3 uA} 1540 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -150 0 0 {name=MSUS
L=0.5
W=10
nf=2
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
C {devices/lab_pin.sym} 1020 -180 0 1 {name=l55 lab=sn}
C {devices/lab_pin.sym} 1020 -120 0 1 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 980 -150 0 0 {name=l57 lab=ng}
C {devices/lab_pin.sym} 1020 -150 0 1 {name=l58 lab=VSS}
T {senses loop current, 2 fingers of 5 um for the row of small devices} 940 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -150 0 0 {name=MSUD
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1220 -180 0 1 {name=l59 lab=sn}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l61 lab=enb}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l62 lab=VSS}
T {start-up off when EN low} 1140 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -150 0 0 {name=MINJ
L=1
W=3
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
C {devices/lab_pin.sym} 1420 -180 0 1 {name=l63 lab=pg}
C {devices/lab_pin.sym} 1420 -120 0 1 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l65 lab=sn}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l66 lab=VSS}
T {injector, sized for overshoot} 1340 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -150 0 0 {name=MSH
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
C {devices/lab_pin.sym} 1620 -180 0 1 {name=l67 lab=po}
C {devices/lab_pin.sym} 1620 -120 0 1 {name=l68 lab=pg}
C {devices/lab_pin.sym} 1580 -150 0 0 {name=l69 lab=sn}
C {devices/lab_pin.sym} 1620 -150 0 1 {name=l70 lab=VSS}
T {po to pg during start} 1540 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=MINVP
L=0.15
W=1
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
C {devices/lab_pin.sym} 1820 -430 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 1820 -370 0 1 {name=l72 lab=enb}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l73 lab=EN}
C {devices/lab_pin.sym} 1820 -400 0 1 {name=l74 lab=VDD}
T {EN inverter} 1740 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -150 0 0 {name=MINVN
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 1820 -180 0 1 {name=l75 lab=enb}
C {devices/lab_pin.sym} 1820 -120 0 1 {name=l76 lab=VSS}
C {devices/lab_pin.sym} 1780 -150 0 0 {name=l77 lab=EN}
C {devices/lab_pin.sym} 1820 -150 0 1 {name=l78 lab=VSS}
T {EN inverter} 1740 -90 0 0 0.2 0.2 {}
T {Power good} 2000 -780 0 0 0.4 0.4 {}
T {POWER_GOOD rises once a copy of the output current lifts ok against
its weak pull-down, and MPR clears it at once when EN falls. MDN compares
0.56 of the supply with an NMOS threshold, so the logic is released only
above 1.33 V at ss_cold (1.21 V at tt), where the kit cells run 32 MHz.
RNB is a resistor because a PMOS pull-up is weaker than MDN below its own
threshold and would let nb fall on a low supply.} 1960 -60 0 0 0.25 0.25 {}
C {devices/opin.sym} -100 -500 0 0 {name=p6 lab=POWER_GOOD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -150 0 0 {name=MDN
L=0.5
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
C {devices/lab_pin.sym} 2020 -180 0 1 {name=l201 lab=nb}
C {devices/lab_pin.sym} 2020 -120 0 1 {name=l202 lab=foot}
C {devices/lab_pin.sym} 1980 -150 0 0 {name=l203 lab=half}
C {devices/lab_pin.sym} 2020 -150 0 1 {name=l204 lab=VSS}
T {on above 2 VTN} 1940 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -150 0 0 {name=MDE
L=1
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
C {devices/lab_pin.sym} 2220 -180 0 1 {name=l205 lab=foot}
C {devices/lab_pin.sym} 2220 -120 0 1 {name=l206 lab=VSS}
C {devices/lab_pin.sym} 2180 -150 0 0 {name=l207 lab=EN}
C {devices/lab_pin.sym} 2220 -150 0 1 {name=l208 lab=VSS}
T {divider on with EN, long L} 2140 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -400 0 0 {name=MPS
L=2
W=20
nf=4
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
C {devices/lab_pin.sym} 2420 -430 0 1 {name=l209 lab=VDD}
C {devices/lab_pin.sym} 2420 -370 0 1 {name=l210 lab=sm}
C {devices/lab_pin.sym} 2380 -400 0 0 {name=l211 lab=po}
C {devices/lab_pin.sym} 2420 -400 0 1 {name=l212 lab=VDD}
T {half an output unit, 25 uA, 4 fingers of 5 um for the row of small devices} 2340 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -400 0 0 {name=MCP
L=0.15
W=1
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
C {devices/lab_pin.sym} 2620 -430 0 1 {name=l213 lab=sm}
C {devices/lab_pin.sym} 2620 -370 0 1 {name=l214 lab=ok}
C {devices/lab_pin.sym} 2580 -400 0 0 {name=l215 lab=nb}
C {devices/lab_pin.sym} 2620 -400 0 1 {name=l216 lab=VDD}
T {passes the copy once nb falls} 2540 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -150 0 0 {name=MCN
L=10
W=0.42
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
C {devices/lab_pin.sym} 2420 -180 0 1 {name=l217 lab=ok}
C {devices/lab_pin.sym} 2420 -120 0 1 {name=l218 lab=VSS}
C {devices/lab_pin.sym} 2380 -150 0 0 {name=l219 lab=half}
C {devices/lab_pin.sym} 2420 -150 0 1 {name=l220 lab=VSS}
T {weak pull-down, under 1 uA} 2340 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -150 0 0 {name=MCL
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 2620 -180 0 1 {name=l221 lab=ok}
C {devices/lab_pin.sym} 2620 -120 0 1 {name=l222 lab=VSS}
C {devices/lab_pin.sym} 2580 -150 0 0 {name=l223 lab=nb}
C {devices/lab_pin.sym} 2620 -150 0 1 {name=l224 lab=VSS}
T {low while the supply is low} 2540 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -150 0 0 {name=MPR
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 2820 -180 0 1 {name=l225 lab=ok}
C {devices/lab_pin.sym} 2820 -120 0 1 {name=l226 lab=VSS}
C {devices/lab_pin.sym} 2780 -150 0 0 {name=l227 lab=enb}
C {devices/lab_pin.sym} 2820 -150 0 1 {name=l228 lab=VSS}
T {clear on EN low} 2740 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -400 0 0 {name=MIP1
L=0.15
W=1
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
C {devices/lab_pin.sym} 3020 -430 0 1 {name=l229 lab=VDD}
C {devices/lab_pin.sym} 3020 -370 0 1 {name=l230 lab=pgb}
C {devices/lab_pin.sym} 2980 -400 0 0 {name=l231 lab=ok}
C {devices/lab_pin.sym} 3020 -400 0 1 {name=l232 lab=VDD}
T {inverter} 2940 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -150 0 0 {name=MIN1
L=0.5
W=0.42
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
C {devices/lab_pin.sym} 3020 -180 0 1 {name=l233 lab=pgb}
C {devices/lab_pin.sym} 3020 -120 0 1 {name=l234 lab=VSS}
C {devices/lab_pin.sym} 2980 -150 0 0 {name=l235 lab=ok}
C {devices/lab_pin.sym} 3020 -150 0 1 {name=l236 lab=VSS}
T {long L, off in power-down} 2940 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -400 0 0 {name=MIP2
L=0.5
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
C {devices/lab_pin.sym} 3220 -430 0 1 {name=l237 lab=VDD}
C {devices/lab_pin.sym} 3220 -370 0 1 {name=l238 lab=POWER_GOOD}
C {devices/lab_pin.sym} 3180 -400 0 0 {name=l239 lab=pgb}
C {devices/lab_pin.sym} 3220 -400 0 1 {name=l240 lab=VDD}
T {beats RPG at the clear level} 3140 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -150 0 0 {name=MIN2
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 3220 -180 0 1 {name=l241 lab=POWER_GOOD}
C {devices/lab_pin.sym} 3220 -120 0 1 {name=l242 lab=VSS}
C {devices/lab_pin.sym} 3180 -150 0 0 {name=l243 lab=pgb}
C {devices/lab_pin.sym} 3220 -150 0 1 {name=l244 lab=VSS}
T {inverter} 3140 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3600 -400 0 0 {name=RNB
W=0.35
L=200
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3600 -430 0 1 {name=l245 lab=VDD}
C {devices/lab_pin.sym} 3600 -370 0 1 {name=l246 lab=nb}
C {devices/lab_pin.sym} 3580 -400 0 0 {name=l247 lab=VSS}
T {pull-up, 200 kohm, works below any threshold} 3620 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3400 -400 0 0 {name=RDA
W=0.35
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3400 -430 0 1 {name=l248 lab=VDD}
C {devices/lab_pin.sym} 3400 -370 0 1 {name=l249 lab=half}
C {devices/lab_pin.sym} 3380 -400 0 0 {name=l250 lab=VSS}
T {tap at 0.56 of the supply, 44 kohm} 3420 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3400 -150 0 0 {name=RDB
W=0.35
L=57
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3400 -180 0 1 {name=l251 lab=half}
C {devices/lab_pin.sym} 3400 -120 0 1 {name=l252 lab=foot}
C {devices/lab_pin.sym} 3380 -150 0 0 {name=l253 lab=VSS}
T {56 kohm, same width as RDA} 3420 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -650 0 0 {name=MKC
L=0.5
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
C {devices/lab_pin.sym} 1820 -680 0 1 {name=l301 lab=VDD}
C {devices/lab_pin.sym} 1820 -620 0 1 {name=l302 lab=ICAS}
C {devices/lab_pin.sym} 1780 -650 0 0 {name=l303 lab=sn}
C {devices/lab_pin.sym} 1820 -650 0 1 {name=l304 lab=VSS}
T {lifts ICAS while starting} 1740 -590 0 0 0.2 0.2 {}
T {MKC drives ICAS from sn while the start-up runs, so that VCAS leads VB.
With VCAS late the replica M4 is off, IREF has no path but the VB
decoupling, and VB overshot to 1.15 V before it settled.} 1700 -760 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 3800 -150 0 0 {name=RPG
W=0.35
L=300
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3800 -180 0 1 {name=l501 lab=POWER_GOOD}
C {devices/lab_pin.sym} 3800 -120 0 1 {name=l502 lab=VSS}
C {devices/lab_pin.sym} 3780 -150 0 0 {name=l503 lab=VSS}
T {pull-down, 290 kohm} 3820 -150 0 0 0.2 0.2 {}
T {RPG holds POWER_GOOD at VSS on a supply under the threshold of
every device, where the inverters alone leave it floating near half the
supply (0.55 of VDD at 0.4 to 0.8 V at ss_cold).} 2800 -30 0 0 0.25 0.25 {}
