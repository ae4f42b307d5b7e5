* 1.2 V to 3.3 V level shifter

.subckt level_up in out outb vddd vdda vss

* The kit subcircuits compute the junction areas from w and ng, so as/ad/ps/pd are left at zero.

* Input pair
* mn2 has its gate on vddd and its source on in, so it pulls y low while in is low and needs no inverter on VDDD.
xmn1 x in vss vss sg13_hv_nmos w=5u l=0.45u ng=2      ; overpowers mp1 with 1.08 V of gate drive
xmn2 y vddd in vss sg13_hv_nmos w=5u l=0.45u ng=2     ; same as mn1

* Cross-coupled load
xmp1 x y vdda vdda sg13_hv_pmos w=0.5u l=0.8u         ; weak and long, lets mn1 win at ss_cold
xmp2 y x vdda vdda sg13_hv_pmos w=0.5u l=0.8u         ; same as mp1

* Output inverters
xmn3 out x vss vss sg13_hv_nmos w=1u l=0.45u          ; drives 50 fF
xmp3 out x vdda vdda sg13_hv_pmos w=2.5u l=0.4u       ; balances mn3
xmn4 outb y vss vss sg13_hv_nmos w=1u l=0.45u         ; same as mn3
xmp4 outb y vdda vdda sg13_hv_pmos w=2.5u l=0.4u      ; same as mp3

* Wire loads
xcw1 x vss cparasitic c=2f
xcw2 y vss cparasitic c=2f
xcw3 out vss cparasitic c=3f
xcw4 outb vss cparasitic c=3f

.ends level_up
