v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -100 0 -80 0 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=EN dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=IREF dir=out}
B 5 97.5 17.5 102.5 22.5 {name=ICAS dir=out}
B 5 97.5 37.5 102.5 42.5 {name=POWER_GOOD dir=out}
T {@symname} 0 -10 0 0 0.25 0.25 {hcenter=true}
T {@name} 85 -75 0 0 0.2 0.2 {}
T {VDD} 5 -55 0 0 0.2 0.2 {}
T {VSS} 5 40 0 0 0.2 0.2 {}
T {EN} -75 -5 0 0 0.2 0.2 {}
T {IREF} 75 -25 0 1 0.2 0.2 {}
T {ICAS} 75 15 0 1 0.2 0.2 {}
T {POWER_GOOD} 75 35 0 1 0.2 0.2 {}
T {domira_bias.sym : constant-gm bias with start-up and power-down} -80 90 0 0 0.15 0.15 {}
