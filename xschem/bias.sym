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
B 5 -142.5 -42.5 -137.5 -37.5 {name=iref dir=in pinnumber=1}
L 4 -140 -40 -120 -40 {}
T {iref} -115 -44 0 0 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=en dir=in pinnumber=2}
L 4 -140 -20 -120 -20 {}
T {en} -115 -24 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=enb dir=in pinnumber=3}
L 4 -140 0 -120 0 {}
T {enb} -115 -4 0 0 0.2 0.2 {}
B 5 137.5 -42.5 142.5 -37.5 {name=vcm dir=out pinnumber=4}
L 4 120 -40 140 -40 {}
T {vcm} 115 -44 0 1 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=ib_mix dir=inout pinnumber=5}
L 4 120 -20 140 -20 {}
T {ib_mix} 115 -24 0 1 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=ib_tia dir=inout pinnumber=6}
L 4 120 0 140 0 {}
T {ib_tia} 115 -4 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=ib_dac dir=inout pinnumber=7}
L 4 120 20 140 20 {}
T {ib_dac} 115 16 0 1 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=ib_cmp dir=inout pinnumber=8}
L 4 120 40 140 40 {}
T {ib_cmp} 115 36 0 1 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdda dir=inout pinnumber=9}
L 4 0 -80 0 -60 {}
T {vdda} 4 -58 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=vssa dir=inout pinnumber=10}
L 4 0 60 0 80 {}
T {vssa} 4 46 0 0 0.2 0.2 {}
T {@symname} -120 65 0 0 0.3 0.3 {}
T {@name} -120 -82 0 0 0.2 0.2 {}
