* 3.3 V to 1.2 V level shifter

.subckt level_down inb out vddd vss

* The kit subcircuits compute the junction areas from w and ng, so as/ad/ps/pd are left at zero.
* A thick-oxide inverter on VDDD takes the 3.3 V swing at its gates. The PMOS
* sees only VDDD of gate drive (1.08 V at ss_cold), so it is made wide.
xmn out inb vss vss sg13_hv_nmos w=1u l=0.45u ng=1        ; 3.3 V of gate drive
xmp out inb vddd vddd sg13_hv_pmos w=6u l=0.4u ng=2       ; rises within a few ns at ss_cold

* Wire loads
xcw1 out vss cparasitic c=5f                              ; route to the logic

.ends level_down
