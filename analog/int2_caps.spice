* Second integrator capacitors

.subckt int2_caps botp botn topp topn sump sumn outp outn vssa

* sampling capacitors, 0.35 pF each
xcsp topp botp cap_cmim w=15.28u l=15.28u ; 233 um2, b2 = Cs2 / Cf2 = 1
xcsn topn botn cap_cmim w=15.28u l=15.28u

* integrating capacitors, 0.35 pF each
xcfp sump outn cap_cmim w=15.28u l=15.28u
xcfn sumn outp cap_cmim w=15.28u l=15.28u

* wiring
xwsp sump vssa cparasitic c=5f
xwsn sumn vssa cparasitic c=5f
xwop outp vssa cparasitic c=10f
xwon outn vssa cparasitic c=10f
.ends int2_caps
