v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -60 120 -60 {}
L 4 120 -60 120 60 {}
L 4 -120 60 120 60 {}
L 4 -120 -60 -120 60 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=inp dir=in pinnumber=1}
L 4 -140 -40 -120 -40 {}
T {inp} -115 -44 0 0 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=inn dir=in pinnumber=2}
L 4 -140 -20 -120 -20 {}
T {inn} -115 -24 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=clk dir=in pinnumber=3}
L 4 -140 0 -120 0 {}
T {clk} -115 -4 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=pre_en dir=in pinnumber=4}
L 4 -140 20 -120 20 {}
T {pre_en} -115 16 0 0 0.2 0.2 {}
B 5 137.5 -42.5 142.5 -37.5 {name=out dir=out pinnumber=5}
L 4 120 -40 140 -40 {}
T {out} 115 -44 0 1 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=ib dir=inout pinnumber=6}
L 4 -140 40 -120 40 {}
T {ib} -115 36 0 0 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdda dir=inout pinnumber=7}
L 4 0 -80 0 -60 {}
T {vdda} 4 -58 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=vssa dir=inout pinnumber=8}
L 4 0 60 0 80 {}
T {vssa} 4 46 0 0 0.2 0.2 {}
T {@symname} -120 65 0 0 0.3 0.3 {}
T {@name} -120 -82 0 0 0.2 0.2 {}
