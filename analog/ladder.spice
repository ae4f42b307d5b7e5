* Quantizer threshold ladder

* Every resistor has the same width, so the tap ratios hold at each corner.
* The tap step matches the adder attenuation (86 fF over about 830 fF per side).
.subckt ladder vrefp vrefn r0p r0n r1p r1n r2p r2n r3p r3n r4p r4n r5p r5n r6p r6n vssa

* string, about 50 uA from vrefp to vrefn
xrtop vrefp r6p vssa rppd w=2u l=70.29u b=0    ; 9.1 kOhm, from the reference to the outer tap
xr65 r6p r5p vssa rppd w=2u l=2.02u b=0        ; 296 Ohm, 14.7 mV step
xr54 r5p r4p vssa rppd w=2u l=2.02u b=0
xr43 r4p r3p vssa rppd w=2u l=2.02u b=0
xr32 r3p r2p vssa rppd w=2u l=2.02u b=0
xr21 r2p r1p vssa rppd w=2u l=2.02u b=0
xr10 r1p r0p vssa rppd w=2u l=2.02u b=0
xrbottom r0p vrefn vssa rppd w=2u l=70.29u b=0

* straps to the negative taps
* Each comparator reads one tap on each side of mid-scale. The straps carry no
* DC current, because the comparator inputs are gates.
xs0 r0p r6n vssa rppd w=2u l=0.5u b=0
xs1 r1p r5n vssa rppd w=2u l=0.5u b=0
xs2 r2p r4n vssa rppd w=2u l=0.5u b=0
xs3 r3p r3n vssa rppd w=2u l=0.5u b=0
xs4 r4p r2n vssa rppd w=2u l=0.5u b=0
xs5 r5p r1n vssa rppd w=2u l=0.5u b=0
xs6 r6p r0n vssa rppd w=2u l=0.5u b=0

* tap wiring
xcw0 r0p vssa cparasitic c=5f
xcw1 r1p vssa cparasitic c=5f
xcw2 r2p vssa cparasitic c=5f
xcw3 r3p vssa cparasitic c=5f
xcw4 r4p vssa cparasitic c=5f
xcw5 r5p vssa cparasitic c=5f
xcw6 r6p vssa cparasitic c=5f

.ends ladder
