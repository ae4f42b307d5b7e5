* Quantizer comparator

* Junction areas are left at zero, so the PDK subcircuit computes them from w and ng.
.subckt comparator inp inn refp refn strobe ib out vdda vddd vss

* bias
xmdiode ib ib vss vss sg13_hv_nmos w=2u l=2u ng=1            ; 5 uA reference from bias
xmsink pbias ib vss vss sg13_hv_nmos w=1u l=2u ng=1          ; half width, about 2.8 uA
xmpdiode pbias pbias vdda vdda sg13_hv_pmos w=1u l=2u ng=1
xmtaila taila pbias vdda vdda sg13_hv_pmos w=1.8u l=2u ng=1  ; about 4.8 uA tail
xmtailb tailb pbias vdda vdda sg13_hv_pmos w=1.8u l=2u ng=1  ; about 4.8 uA tail

* preamplifier
* Each pair compares an input with its own reference, so both pairs sit near
* balance at the threshold, which holds for any pair nonlinearity.
xminp xpre inp taila taila sg13_hv_pmos w=12u l=0.75u ng=2    ; 9 um2 for matching, wide for gm
xmrefp ypre refp taila taila sg13_hv_pmos w=12u l=0.75u ng=2  ; 9 um2 for matching, wide for gm
xminn ypre inn tailb tailb sg13_hv_pmos w=12u l=0.75u ng=2    ; 9 um2 for matching, wide for gm
xmrefn xpre refn tailb tailb sg13_hv_pmos w=12u l=0.75u ng=2  ; 9 um2 for matching, wide for gm
xmloadx xpre xpre vss vss sg13_hv_nmos w=1u l=10u ng=1        ; long L, low gm and low offset
xmloady ypre ypre vss vss sg13_hv_nmos w=1u l=10u ng=1        ; long L, low gm and low offset
xmcrossx xpre ypre vss vss sg13_hv_nmos w=0.5u l=10u ng=1     ; half the diode, raises the gain
xmcrossy ypre xpre vss vss sg13_hv_nmos w=0.5u l=10u ng=1     ; half the diode, raises the gain
xcwx xpre vss cparasitic c=2f
xcwy ypre vss cparasitic c=2f

* strobe inverter
xmstrobep strobeb strobe vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1   ; drives the latch tail
xmstroben strobeb strobe vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xcws strobeb vss cparasitic c=2f

* StrongARM latch with pmos inputs
xmsatail satail strobeb vdda vdda sg13_hv_pmos w=4u l=0.4u ng=2    ; minimum L for speed
xmsainx sax xpre satail vdda sg13_hv_pmos w=2u l=0.4u ng=1        ; minimum L for speed
xmsainy say ypre satail vdda sg13_hv_pmos w=2u l=0.4u ng=1        ; minimum L for speed
xmsapx latchx latchy sax vdda sg13_hv_pmos w=1u l=0.4u ng=1
xmsapy latchy latchx say vdda sg13_hv_pmos w=1u l=0.4u ng=1
xmsanx latchx latchy vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmsany latchy latchx vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmrstx latchx strobeb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1    ; reset, small to keep the load low
xmrsty latchy strobeb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xmrstsx sax strobeb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1      ; clears the input drains, no memory
xmrstsy say strobeb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xcwlx latchx vss cparasitic c=2f
xcwly latchy vss cparasitic c=2f

* buffer the latch outputs
* The latch outputs both rise to about one threshold before they split, so the
* SR latch is driven through inverters that switch near mid-supply.
xmbufxp setb latchx vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1
xmbufxn setb latchx vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xmbufyp resetb latchy vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1
xmbufyn resetb latchy vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* SR latch, holds the code through phi2
xmsetp1 hold setb vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1
xmsetp2 hold holdb vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1
xmsetn1 hold setb setmid vss sg13_hv_nmos w=1u l=0.45u ng=1
xmsetn2 setmid holdb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmrstp1 holdb resetb vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1
xmrstp2 holdb hold vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1
xmrstn1 holdb resetb resetmid vss sg13_hv_nmos w=1u l=0.45u ng=1
xmrstn2 resetmid hold vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xcwh hold vss cparasitic c=2f
xcwhb holdb vss cparasitic c=2f

* shift down to vddd
* A thick-oxide inverter on vddd takes the 3.3 V swing on its gates.
xmoutp out holdb vddd vddd sg13_hv_pmos w=3u l=0.4u ng=1       ; wide, only 1.08 V of drive at ss_cold
xmoutn out holdb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xcwo out vss cparasitic c=10f                                   ; route to the logic

.ends comparator
