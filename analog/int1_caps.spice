* First integrator capacitors

.subckt int1_caps
+ botp0 botp1 botp2 botp3 botp4 botp5 botp6
+ botn0 botn1 botn2 botn3 botn4 botn5 botn6
+ topp topn sump sumn outp outn vssa

* Each unit is its own instance, so every unit draws its own mismatch.
* The bottom plate (MINUS) faces the switched side, where its substrate
* capacitance is driven by a low impedance.

* units, 100 fF each
xup0 topp botp0 cap_cmim w=8.165u l=8.165u ; 66.7 um2 at 1.5 fF/um2, sigma 0.12 %
xup1 topp botp1 cap_cmim w=8.165u l=8.165u ; 66.7 um2 at 1.5 fF/um2, sigma 0.12 %
xup2 topp botp2 cap_cmim w=8.165u l=8.165u ; 66.7 um2 at 1.5 fF/um2, sigma 0.12 %
xup3 topp botp3 cap_cmim w=8.165u l=8.165u ; 66.7 um2 at 1.5 fF/um2, sigma 0.12 %
xup4 topp botp4 cap_cmim w=8.165u l=8.165u ; 66.7 um2 at 1.5 fF/um2, sigma 0.12 %
xup5 topp botp5 cap_cmim w=8.165u l=8.165u ; 66.7 um2 at 1.5 fF/um2, sigma 0.12 %
xup6 topp botp6 cap_cmim w=8.165u l=8.165u ; 66.7 um2 at 1.5 fF/um2, sigma 0.12 %
xun0 topn botn0 cap_cmim w=8.165u l=8.165u ; 66.7 um2 at 1.5 fF/um2, sigma 0.12 %
xun1 topn botn1 cap_cmim w=8.165u l=8.165u ; 66.7 um2 at 1.5 fF/um2, sigma 0.12 %
xun2 topn botn2 cap_cmim w=8.165u l=8.165u ; 66.7 um2 at 1.5 fF/um2, sigma 0.12 %
xun3 topn botn3 cap_cmim w=8.165u l=8.165u ; 66.7 um2 at 1.5 fF/um2, sigma 0.12 %
xun4 topn botn4 cap_cmim w=8.165u l=8.165u ; 66.7 um2 at 1.5 fF/um2, sigma 0.12 %
xun5 topn botn5 cap_cmim w=8.165u l=8.165u ; 66.7 um2 at 1.5 fF/um2, sigma 0.12 %
xun6 topn botn6 cap_cmim w=8.165u l=8.165u ; 66.7 um2 at 1.5 fF/um2, sigma 0.12 %

* integrating capacitors, 1.4 pF each
xcfp sump outn cap_cmim w=30.55u l=30.55u ; 933 um2, b1 = 0.7 pF / 1.4 pF = 0.5
xcfn sumn outp cap_cmim w=30.55u l=30.55u

.ends int1_caps
