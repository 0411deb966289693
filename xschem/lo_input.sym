v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -40 120 -40 {}
L 4 120 -40 120 40 {}
L 4 -120 40 120 40 {}
L 4 -120 -40 -120 40 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=lo_p dir=in pinnumber=1}
L 4 -140 -20 -120 -20 {}
T {lo_p} -115 -24 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=lo_n dir=in pinnumber=2}
L 4 -140 0 -120 0 {}
T {lo_n} -115 -4 0 0 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=g_p dir=inout pinnumber=3}
L 4 120 -20 140 -20 {}
T {g_p} 115 -24 0 1 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=g_n dir=inout pinnumber=4}
L 4 120 0 140 0 {}
T {g_n} 115 -4 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=vg dir=inout pinnumber=5}
L 4 120 20 140 20 {}
T {vg} 115 16 0 1 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=enb dir=in pinnumber=6}
L 4 -140 20 -120 20 {}
T {enb} -115 16 0 0 0.2 0.2 {}
B 5 -2.5 57.5 2.5 62.5 {name=vssa dir=inout pinnumber=7}
L 4 0 40 0 60 {}
T {vssa} 4 26 0 0 0.2 0.2 {}
T {@symname} -120 45 0 0 0.3 0.3 {}
T {@name} -120 -62 0 0 0.2 0.2 {}
