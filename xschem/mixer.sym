v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -70 120 -70 {}
L 4 120 -70 120 70 {}
L 4 -120 70 120 70 {}
L 4 -120 -70 -120 70 {}
B 5 -142.5 -52.5 -137.5 -47.5 {name=rf_p dir=inout pinnumber=1}
L 4 -140 -50 -120 -50 {}
T {rf_p} -115 -54 0 0 0.2 0.2 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=rf_n dir=inout pinnumber=2}
L 4 -140 -30 -120 -30 {}
T {rf_n} -115 -34 0 0 0.2 0.2 {}
B 5 137.5 -52.5 142.5 -47.5 {name=if_p dir=inout pinnumber=3}
L 4 120 -50 140 -50 {}
T {if_p} 115 -54 0 1 0.2 0.2 {}
B 5 137.5 -32.5 142.5 -27.5 {name=if_n dir=inout pinnumber=4}
L 4 120 -30 140 -30 {}
T {if_n} 115 -34 0 1 0.2 0.2 {}
B 5 -142.5 -12.5 -137.5 -7.5 {name=g_p dir=in pinnumber=5}
L 4 -140 -10 -120 -10 {}
T {g_p} -115 -14 0 0 0.2 0.2 {}
B 5 -142.5 7.5 -137.5 12.5 {name=g_n dir=in pinnumber=6}
L 4 -140 10 -120 10 {}
T {g_n} -115 6 0 0 0.2 0.2 {}
B 5 137.5 -12.5 142.5 -7.5 {name=vg dir=inout pinnumber=7}
L 4 120 -10 140 -10 {}
T {vg} 115 -14 0 1 0.2 0.2 {}
B 5 137.5 7.5 142.5 12.5 {name=vcm dir=in pinnumber=8}
L 4 120 10 140 10 {}
T {vcm} 115 6 0 1 0.2 0.2 {}
B 5 -142.5 47.5 -137.5 52.5 {name=ib dir=in pinnumber=9}
L 4 -140 50 -120 50 {}
T {ib} -115 46 0 0 0.2 0.2 {}
B 5 -142.5 27.5 -137.5 32.5 {name=pch dir=in pinnumber=10}
L 4 -140 30 -120 30 {}
T {pch} -115 26 0 0 0.2 0.2 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdda dir=inout pinnumber=11}
L 4 0 -90 0 -70 {}
T {vdda} 4 -68 0 0 0.2 0.2 {}
B 5 -2.5 87.5 2.5 92.5 {name=vssa dir=inout pinnumber=12}
L 4 0 70 0 90 {}
T {vssa} 4 56 0 0 0.2 0.2 {}
T {@symname} -120 75 0 0 0.3 0.3 {}
T {@name} -120 -92 0 0 0.2 0.2 {}
