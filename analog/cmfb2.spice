* Switched-capacitor CMFB for the second integrator

.subckt cmfb2 outp outn cmc vcm vbcm rst p1 p1b p2 p2b vdda vssa

* The kit subcircuits compute the junction areas from w and ng, so as/ad/ps/pd are left at zero.
* The refresh caps sit across the sense caps in phi1 and are recharged in phi2,
* so the settling phase phi2 sees only the sense caps.

* Sense caps
xcsp outp cmc cap_cmim w=4.08u l=4.08u           ; 25 fF
xcsn outn cmc cap_cmim w=4.08u l=4.08u           ; 25 fF

* Refresh caps
xcrp rtp rbp cap_cmim w=5.77u l=5.77u            ; 50 fF, twice the sense cap for a fast start
xcrn rtn rbn cap_cmim w=5.77u l=5.77u            ; 50 fF

* Across the outputs in phi1
xmop rtp p1 outp vssa sg13_hv_nmos w=0.5u l=0.45u ng=1     ; outputs swing 1.0 to 2.0 V, transmission gate
xmopp rtp p1b outp vdda sg13_hv_pmos w=1u l=0.4u ng=1
xmon rtn p1 outn vssa sg13_hv_nmos w=0.5u l=0.45u ng=1
xmonp rtn p1b outn vdda sg13_hv_pmos w=1u l=0.4u ng=1
xmcp rbp p1 cmc vssa sg13_hv_nmos w=0.5u l=0.45u ng=1      ; cmc near 0.8 V, nmos alone
xmcn rbn p1 cmc vssa sg13_hv_nmos w=0.5u l=0.45u ng=1

* Recharge to vcm - vbcm in phi2
xmvp rtp p2 vcm vssa sg13_hv_nmos w=0.5u l=0.45u ng=1      ; 50 fF within a few ns
xmvpp rtp p2b vcm vdda sg13_hv_pmos w=1u l=0.4u ng=1
xmvn rtn p2 vcm vssa sg13_hv_nmos w=0.5u l=0.45u ng=1
xmvnp rtn p2b vcm vdda sg13_hv_pmos w=1u l=0.4u ng=1
xmbp rbp p2 vbcm vssa sg13_hv_nmos w=0.5u l=0.45u ng=1
xmbn rbn p2 vbcm vssa sg13_hv_nmos w=0.5u l=0.45u ng=1

* Start from vbcm
* cmc has no DC path through the capacitors, so rst, asserted while the logic is held in
* reset at power-up, ties it to the replica's level through about 200 kohm. The resistance
* is a channel held on, because a long switch dumped its channel charge into vbcm and
* drove it to -0.7 V at each release.
xmrst cmc rst tie vssa sg13_hv_nmos w=0.5u l=0.45u ng=1      ; minimum switch, little charge to inject
xmtie tie vdda vbcm vssa sg13_hv_nmos w=0.5u l=10u ng=1      ; always on, about 200 kohm
* The long channel's gate charge lifted the bare tie node 0.36 V above vdda
* during the supply ramp, so the node gets a cap to ground.
xctie tie vssa cap_cmim w=5.77u l=5.77u                      ; 50 fF, as in cmfb

* Hold the outputs at vcm
* While rst is high the OTA's output stage is off, so these switches alone set the
* outputs, and the integrator's own reset joins each summing node to an output.
* Small, because off they load the outputs during conversions with their junctions.
xmhp outp rst vcm vssa sg13_hv_nmos w=0.5u l=0.45u ng=1     ; vcm 1.5 V passes on the nmos alone
xmhn outn rst vcm vssa sg13_hv_nmos w=0.5u l=0.45u ng=1     ; same as mhp

* Hold vbcm
* The refresh caps reach vbcm in phi2 with whatever charge the output common mode left
* on them. During start-up this pulled the replica diode's node to -0.7 V at ff_cold.
xcbcm vbcm vssa cap_cmim w=12.9u l=12.9u                     ; 0.25 pF, five times the refresh caps

* Wire loads
xcw1 cmc vssa cparasitic c=3f
xcw2 rtp vssa cparasitic c=2f
xcw3 rtn vssa cparasitic c=2f
xcw4 rbp vssa cparasitic c=2f
xcw5 rbn vssa cparasitic c=2f

.ends cmfb2
