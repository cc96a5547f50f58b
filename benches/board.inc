* Board around the die: decoupled supplies and one bond wire per supply and ground pin

* bond wire: 1 nH and 0.1 ohm
.subckt bondwire a b
lwire a mid 1n
rwire mid b 0.1
.ends bondwire

* board decoupling; the bench drives vdd_src and vddpa_src
rsup_vdd vdd_src vdd_brd 50m
cbrd_vdd vdd_brd 0 100n
rsup_vddpa vddpa_src vddpa_brd 50m
cbrd_vddpa vddpa_brd 0 100n

xw_vdd vdd_brd vdd_pad bondwire
xw_vddpa vddpa_brd vddpa_pad bondwire
xw_vss1 0 vss_pad bondwire
xw_vss2 0 vss_pad bondwire
xw_vss3 0 vss_pad bondwire
xw_vss4 0 vss_pad bondwire
xw_rfin_gnd 0 rfin_gnd_pad bondwire
xw_rfout_gnd 0 rfout_gnd_pad bondwire

* control pins through 1 kohm
ren en_src en_pad 1k
rtie tie_src tie_pad 1k

xdut rfin_pad rfin_gnd_pad rfout_pad rfout_gnd_pad vdd_pad vddpa_pad vss_pad en_pad tie_pad pa_driver
