v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -200 100 -200 {}
L 4 100 -200 100 200 {}
L 4 100 200 -100 200 {}
L 4 -100 200 -100 -200 {}
T {@symname} -60 -220 0 0 0.3 0.3 {}
T {@name} 105 -220 0 0 0.2 0.2 {}
L 7 -120 -170 -100 -170 {}
B 5 -122.5 -172.5 -117.5 -167.5 {name=VDD dir=inout}
T {VDD} -95 -176 0 0 0.2 0.2 {}
L 7 -120 -110 -100 -110 {}
B 5 -122.5 -112.5 -117.5 -107.5 {name=VSS dir=inout}
T {VSS} -95 -116 0 0 0.2 0.2 {}
L 7 -120 -50 -100 -50 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=EN dir=in}
T {EN} -95 -56 0 0 0.2 0.2 {}
L 7 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=BYPASS dir=in}
T {BYPASS} -95 4 0 0 0.2 0.2 {}
L 7 -120 70 -100 70 {}
B 5 -122.5 67.5 -117.5 72.5 {name=IREF dir=inout}
T {IREF} -95 64 0 0 0.2 0.2 {}
L 7 -120 130 -100 130 {}
B 5 -122.5 127.5 -117.5 132.5 {name=ICAS dir=inout}
T {ICAS} -95 124 0 0 0.2 0.2 {}
L 7 100 -170 120 -170 {}
B 5 117.5 -172.5 122.5 -167.5 {name=RF_IN dir=inout}
T {RF_IN} 95 -176 0 1 0.2 0.2 {}
L 7 100 -110 120 -110 {}
B 5 117.5 -112.5 122.5 -107.5 {name=RF_OUT dir=inout}
T {RF_OUT} 95 -116 0 1 0.2 0.2 {}
L 7 100 -50 120 -50 {}
B 5 117.5 -52.5 122.5 -47.5 {name=X dir=inout}
T {X} 95 -56 0 1 0.2 0.2 {}
L 7 100 10 120 10 {}
B 5 117.5 7.5 122.5 12.5 {name=G dir=inout}
T {G} 95 4 0 1 0.2 0.2 {}
L 7 100 70 120 70 {}
B 5 117.5 67.5 122.5 72.5 {name=S dir=inout}
T {S} 95 64 0 1 0.2 0.2 {}
L 7 100 130 120 130 {}
B 5 117.5 127.5 122.5 132.5 {name=D dir=inout}
T {D} 95 124 0 1 0.2 0.2 {}
