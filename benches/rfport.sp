antsubrx IF return of the RF side, 1 to 6 MHz
.include $ROOT/benches/application.inc

vdda vdda 0 {vdd}
vref vref_supply 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
xiref vdda vref_supply iref iref_source
xbias iref en enb vcm ib_mix ib_tia ib_dac ib_cmp vdda 0 bias
rtia vdda ib_tia 10k
rdac vdda ib_dac 10k
rcmp vdda ib_cmp 10k

* application network alone, driven across the pins
rrf rf_in 0 50
xrfbal rf_in bal_p bal_n rf_balun
xrfnet bal_p bal_n pin_p pin_n rf_network
ipins pin_n pin_p dc 0 ac 1

* the same network seen from if_p through the switches frozen on, if_n held at vcm
rrf2 rf_in2 0 50
xrfbal2 rf_in2 bal_p2 bal_n2 rf_balun
xrfnet2 bal_p2 bal_n2 rf_p rf_n rf_network
xmix rf_p rf_n if_p if_n g_p g_n vg vcm ib_mix 0 vdda 0 mixer
egp g_p vg_hold vg 0 1
egn g_n vg_low vg 0 1
vgp vg_hold 0 0.45
vgn vg_low 0 -0.45
vifn if_n vcm_hold dc 0
evcm vcm_hold 0 vcm 0 1
iif vcm_hold if_p dc 0 ac 1
rifp if_p vcm_hold 100meg

.control
ac lin 51 1meg 6meg
let zpins = mag(v(pin_p) - v(pin_n)) / 2
let zif = mag(v(if_p) - v(vcm_hold))
meas ac rf_side_ohm max zpins
meas ac if_node_ohm max zif
.endc
.end
