v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -110 100 -110 {}
L 4 100 -110 100 110 {}
L 4 -100 110 100 110 {}
L 4 -100 -110 -100 110 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=t0 dir=in pinnumber=1}
L 4 -120 -90 -100 -90 {}
T {t0} -95 -94 0 0 0.2 0.2 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=t1 dir=in pinnumber=2}
L 4 -120 -70 -100 -70 {}
T {t1} -95 -74 0 0 0.2 0.2 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=t2 dir=in pinnumber=3}
L 4 -120 -50 -100 -50 {}
T {t2} -95 -54 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=t3 dir=in pinnumber=4}
L 4 -120 -30 -100 -30 {}
T {t3} -95 -34 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=t4 dir=in pinnumber=5}
L 4 -120 -10 -100 -10 {}
T {t4} -95 -14 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=t5 dir=in pinnumber=6}
L 4 -120 10 -100 10 {}
T {t5} -95 6 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=half dir=in pinnumber=7}
L 4 -120 30 -100 30 {}
T {half} -95 26 0 0 0.2 0.2 {}
B 5 117.5 -92.5 122.5 -87.5 {name=iout_p dir=inout pinnumber=8}
L 4 100 -90 120 -90 {}
T {iout_p} 95 -94 0 1 0.2 0.2 {}
B 5 117.5 -72.5 122.5 -67.5 {name=iout_n dir=inout pinnumber=9}
L 4 100 -70 120 -70 {}
T {iout_n} 95 -74 0 1 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=ib dir=inout pinnumber=10}
L 4 -120 50 -100 50 {}
T {ib} -95 46 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=en dir=in pinnumber=11}
L 4 -120 70 -100 70 {}
T {en} -95 66 0 0 0.2 0.2 {}
B 5 -122.5 87.5 -117.5 92.5 {name=enb dir=in pinnumber=12}
L 4 -120 90 -100 90 {}
T {enb} -95 86 0 0 0.2 0.2 {}
B 5 -2.5 -132.5 2.5 -127.5 {name=vdda dir=inout pinnumber=13}
L 4 0 -130 0 -110 {}
T {vdda} 4 -108 0 0 0.2 0.2 {}
B 5 -2.5 127.5 2.5 132.5 {name=vssa dir=inout pinnumber=14}
L 4 0 110 0 130 {}
T {vssa} 4 96 0 0 0.2 0.2 {}
T {@symname} -100 115 0 0 0.3 0.3 {}
T {@name} -100 -132 0 0 0.2 0.2 {}
