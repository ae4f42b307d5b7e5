* Beta-multiplier bias

.subckt bias vdda vssa ib_ota ib_ota2 ib_cmp0 ib_cmp1 ib_cmp2 ib_cmp3 ib_cmp4 ib_cmp5 ib_cmp6

* The kit subcircuits compute the junction areas from w and ng, so as/ad/ps/pd are left at zero.

* Core, about 2.5 uA per branch
xmn1 nbias nbias vssa vssa sg13_hv_nmos w=8u l=4u ng=2             ; unit NMOS, moderate inversion
xmn2 pbias nbias nsource vssa sg13_hv_nmos w=32u l=4u ng=8         ; four units, K = 4
xr1 nsource vssa vssa rppd w=1u l=134u b=0                         ; sets the core current
xmp1 nbias pbias vdda vdda sg13_hv_pmos w=4u l=8u                  ; unit PMOS, long L for output resistance
xmp2 pbias pbias vdda vdda sg13_hv_pmos w=4u l=8u                  ; same as mp1

* Start-up
* kick stays high until nbias turns on mn3, and while high mn4 pulls pbias down to start the core.
* The pull-up is always on, so it is made long to keep its current below 1 uA.
xmp3 kick_top vssa vdda vdda sg13_hv_pmos w=0.5u l=40u             ; weak pull-up
xmp4 kick vssa kick_top vdda sg13_hv_pmos w=0.5u l=40u             ; second half of the pull-up
xmn3 kick nbias vssa vssa sg13_hv_nmos w=8u l=4u ng=2              ; copy of mn1, outruns the pull-up
xmn4 pbias kick vssa vssa sg13_hv_nmos w=1u l=1u                   ; injector, off once kick is low

* Pull-up coupling caps
* Each 40 um channel draws about 60 fC of inversion charge from its ends as
* it turns on, which pulled the bare midpoint to -10 V in a 100 ns ramp at
* ff_cold and stopped the transient. The caps hold both nodes to vdda as it
* ramps, which also raises kick at once.
xckt kick_top vdda cap_cmim w=8.165u l=8.165u                      ; 100 fF, against 60 fC of channel charge
xckk kick vdda cap_cmim w=8.165u l=8.165u                          ; 100 fF

* Outputs, 5 uA each
xmp5 ib_ota pbias vdda vdda sg13_hv_pmos w=8u l=8u ng=2            ; two units of mp2
xmp6 ib_ota2 pbias vdda vdda sg13_hv_pmos w=8u l=8u ng=2
xmp7 ib_cmp0 pbias vdda vdda sg13_hv_pmos w=8u l=8u ng=2
xmp8 ib_cmp1 pbias vdda vdda sg13_hv_pmos w=8u l=8u ng=2
xmp9 ib_cmp2 pbias vdda vdda sg13_hv_pmos w=8u l=8u ng=2
xmp10 ib_cmp3 pbias vdda vdda sg13_hv_pmos w=8u l=8u ng=2
xmp11 ib_cmp4 pbias vdda vdda sg13_hv_pmos w=8u l=8u ng=2
xmp12 ib_cmp5 pbias vdda vdda sg13_hv_pmos w=8u l=8u ng=2
xmp13 ib_cmp6 pbias vdda vdda sg13_hv_pmos w=8u l=8u ng=2

* Wire loads
* pbias runs to every output mirror
xcw1 pbias vssa cparasitic c=20f
xcw2 nbias vssa cparasitic c=3f
xcw3 nsource vssa cparasitic c=3f
xcw4 kick vssa cparasitic c=2f
xcw5 ib_ota vssa cparasitic c=20f
xcw6 ib_ota2 vssa cparasitic c=20f
xcw7 ib_cmp0 vssa cparasitic c=20f
xcw8 ib_cmp1 vssa cparasitic c=20f
xcw9 ib_cmp2 vssa cparasitic c=20f
xcw10 ib_cmp3 vssa cparasitic c=20f
xcw11 ib_cmp4 vssa cparasitic c=20f
xcw12 ib_cmp5 vssa cparasitic c=20f
xcw13 ib_cmp6 vssa cparasitic c=20f

.ends bias
