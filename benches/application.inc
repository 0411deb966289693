* lattice balun, 50 ohm to 2 kohm differential at 403.5 MHz, inductor Q of 15
.subckt rf_balun in out_p out_n
l1 in l1r 124.7n
r1 l1r out_p 21.1
c1 in out_n 1.247p
c2 0 out_p 1.247p
l2 0 l2r 124.7n
r2 l2r out_n 21.1
.ends

* lattice balun, 50 ohm to 400 ohm differential at 200 MHz, inductor Q of 15. With equal
* capacitors the loss of l1 leaves the outputs 3.8 deg from antiphase, which the gates turn into
* an f_LO term; c1 0.5% low and c2 4.5% high bring them within 0.2 deg.
.subckt lo_balun in out_p out_n
l1 in l1r 112.5n
r1 l1r out_p 9.4
c1 in out_n 5.60p
c2 0 out_p 5.88p
l2 0 l2r 112.5n
r2 l2r out_n 9.4
.ends

* DC blocks (5% mismatch) and the series trap, resonant at 2.45 MHz with 50 ohm reactance slope
.subckt rf_network bal_p bal_n rf_p rf_n
cdc_p bal_p rf_p 20p
cdc_n bal_n rf_n 19p
lt rf_p lt_r 3.25u
rt lt_r lt_c 3.4
ct lt_c rf_n 1.3n
.ends

* reference current: 10 uA set off chip, mirrored by a pfet on vdda
* the diode side has its own supply so that only the mirror output counts in vdda
.subckt iref_source vdda vref_supply out
iset pgate 0 10u
xpd pgate pgate vref_supply vref_supply sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpm out pgate vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
