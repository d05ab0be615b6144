v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -70 100 -70 {}
L 4 -100 130 100 130 {}
L 4 -100 -70 -100 130 {}
L 4 100 -70 100 130 {}
L 4 -100 -50 -120 -50 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=VDD dir=inout}
L 4 -100 -30 -120 -30 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=VSS dir=inout}
L 4 -100 -10 -120 -10 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=EN dir=in}
L 4 -100 10 -120 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=RSEL dir=in}
L 4 -100 90 -120 90 {}
B 5 -122.5 87.5 -117.5 92.5 {name=TEST dir=in}
L 4 -100 110 -120 110 {}
B 5 -122.5 107.5 -117.5 112.5 {name=TRIM[5:0] dir=in}
L 4 -100 30 -120 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=VPB dir=inout}
L 4 -100 50 -120 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=VPC dir=in}
L 4 -100 70 -120 70 {}
B 5 -122.5 67.5 -117.5 72.5 {name=STARTUP dir=in}
L 4 100 0 120 0 {}
L 4 100 40 120 40 {}
B 5 117.5 37.5 122.5 42.5 {name=E2 dir=inout}
T {E2} 95 34 0 1 0.2 0.2 {}
T {X1} 95 54 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=TSD_N dir=out}
L 4 100 60 120 60 {}
B 5 117.5 57.5 122.5 62.5 {name=X1 dir=out}
T {VDD} -95 -56 0 0 0.2 0.2 {}
T {VSS} -95 -36 0 0 0.2 0.2 {}
T {EN} -95 -16 0 0 0.2 0.2 {}
T {RSEL} -95 4 0 0 0.2 0.2 {}
T {VPB} -95 24 0 0 0.2 0.2 {}
T {VPC} -95 44 0 0 0.2 0.2 {}
T {STARTUP} -95 64 0 0 0.2 0.2 {}
T {TSD_N} 95 -6 0 1 0.2 0.2 {}
T {@symname} 0 -95 0 0 0.3 0.3 {hcenter=true}
T {@name} 100 95 0 1 0.2 0.2 {}
T {TEST} -95 84 0 0 0.2 0.2 {}
T {TRIM[5:0]} -95 104 0 0 0.2 0.2 {}
