* Quantizer comparator

* Junction areas are left at zero, so the PDK subcircuit computes them from w and ng.
.subckt comparator inp inn refp refn strobe ib out vdda vddd vss

* bias
xmdiode ib ib vss vss sg13_hv_nmos w=2u l=2u ng=1             ; 5 uA reference from bias
xmsink pbias ib vss vss sg13_hv_nmos w=1u l=4u ng=1           ; quarter of the diode W/L, about 1.3 uA
xmpdiode pbias pbias vdda vdda sg13_hv_pmos w=1u l=2u ng=1    ; unit finger of the tails
xmtaila taila pbias vdda vdda sg13_hv_pmos w=4u l=2u ng=4     ; four unit fingers, about 5 uA
xmtailb tailb pbias vdda vdda sg13_hv_pmos w=4u l=2u ng=4     ; four unit fingers, about 5 uA
xcwta taila vss cparasitic c=2f
xcwtb tailb vss cparasitic c=2f

* preamplifier
* Each pair compares an input with its own reference, so both pairs sit near
* balance at the threshold whatever their nonlinearity. The source of each
* pair also follows its input by half, which keeps the input capacitance low.
xminp xpre inp taila taila sg13_hv_pmos w=16u l=0.9u ng=2     ; 14.4 um2 for matching, about 32 fF at the input
xmrefp ypre refp taila taila sg13_hv_pmos w=16u l=0.9u ng=2   ; 14.4 um2 for matching
xminn ypre inn tailb tailb sg13_hv_pmos w=16u l=0.9u ng=2     ; 14.4 um2 for matching, about 32 fF at the input
xmrefn xpre refn tailb tailb sg13_hv_pmos w=16u l=0.9u ng=2   ; 14.4 um2 for matching
xmloadx xpre xpre vss vss sg13_hv_nmos w=1u l=10u ng=1        ; long L, low gm and low offset
xmloady ypre ypre vss vss sg13_hv_nmos w=1u l=10u ng=1        ; long L, low gm and low offset
xcwx xpre vss cparasitic c=2f
xcwy ypre vss cparasitic c=2f

* StrongARM latch
* The input drains are reset as well. Left floating at -40 C they slow the
* simulator about threefold.
xmsatail satail strobe vss vss sg13_hv_nmos w=2u l=0.45u ng=1   ; minimum L for speed
xmsainx sax xpre satail vss sg13_hv_nmos w=4u l=1u ng=1         ; 4 um2, the preamp gain is only about 3.6
xmsainy say ypre satail vss sg13_hv_nmos w=4u l=1u ng=1         ; 4 um2, the preamp gain is only about 3.6
xmsanx latchx latchy sax vss sg13_hv_nmos w=1u l=0.45u ng=1
xmsany latchy latchx say vss sg13_hv_nmos w=1u l=0.45u ng=1
xmsapx latchx latchy vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1
xmsapy latchy latchx vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1
xmrstx latchx strobe vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1  ; reset, small to keep the load low
xmrsty latchy strobe vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1
xmrstsx sax strobe vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1
xmrstsy say strobe vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1
xcwlx latchx vss cparasitic c=2f
xcwly latchy vss cparasitic c=2f
xcwsx sax vss cparasitic c=2f
xcwsy say vss cparasitic c=2f
xcwst satail vss cparasitic c=2f

* hold the decision at vddd
* The latch output that falls to ground pulls its side of the keeper up to
* vddd. Both outputs dip together at the strobe rise, but never near vddd,
* so the dip cannot write the keeper.
xmsetp out latchy vddd vddd sg13_hv_pmos w=2u l=0.4u ng=1     ; overpowers the keeper nmos
xmrstp outb latchx vddd vddd sg13_hv_pmos w=2u l=0.4u ng=1    ; overpowers the keeper nmos
xmkeepp out outb vddd vddd sg13_hv_pmos w=1u l=0.4u ng=1
xmkeepn out outb vss vss sg13_hv_nmos w=0.5u l=1u ng=1        ; weak, so a write wins
xmkeeppb outb out vddd vddd sg13_hv_pmos w=1u l=0.4u ng=1
xmkeepnb outb out vss vss sg13_hv_nmos w=0.5u l=1u ng=1       ; weak, so a write wins
xcwhb outb vss cparasitic c=2f
xcwo out vss cparasitic c=10f                                 ; route to the logic

.ends comparator
