* Two-phase clock generator

.subckt phase_gen clk_hv p1 p1b p1d p1db p2 p2b p2d p2db pa pab strobe strobeb vdda vssa

* The kit subcircuits compute the junction areas from w and ng, so as/ad/ps/pd are left at zero.

* Clock input
xm1 clk_b clk_hv vssa vssa sg13_hv_nmos w=1u l=0.45u          ; small input load on the shifter
xm2 clk_b clk_hv vdda vdda sg13_hv_pmos w=2u l=0.4u
xm3 clk_buf clk_b vssa vssa sg13_hv_nmos w=1u l=0.45u         ; drives one NOR input
xm4 clk_buf clk_b vdda vdda sg13_hv_pmos w=2u l=0.4u

* Phase 1 core, core1 = NOR(clk_b, fb2)
* Feeding back the delayed p2d output keeps the gap at the switches, whatever the load on p2d.
xm5 core1 clk_b vssa vssa sg13_hv_nmos w=1u l=0.45u           ; NOR pull-down
xm6 core1 fb2 vssa vssa sg13_hv_nmos w=1u l=0.45u
xm7 nor1 clk_b vdda vdda sg13_hv_pmos w=6u l=0.4u ng=2        ; series pair, 3x width
xm8 core1 fb2 nor1 vdda sg13_hv_pmos w=6u l=0.4u ng=2

* Phase 2 core, core2 = NOR(clk_buf, fb1)
xm9 core2 clk_buf vssa vssa sg13_hv_nmos w=1u l=0.45u         ; NOR pull-down
xm10 core2 fb1 vssa vssa sg13_hv_nmos w=1u l=0.45u
xm11 nor2 clk_buf vdda vdda sg13_hv_pmos w=6u l=0.4u ng=2     ; series pair, 3x width
xm12 core2 fb1 nor2 vdda sg13_hv_pmos w=6u l=0.4u ng=2

* Output drivers
* Each pre-driver is sized for a fan-out near 5 into its driver, and each driver gives sub-ns edges into 1 pF.
* p1 and p1b
xm13 pre1 core1 vssa vssa sg13_hv_nmos w=2.5u l=0.45u         ; pre-driver
xm14 pre1 core1 vdda vdda sg13_hv_pmos w=6u l=0.4u ng=2
xm15 p1 pre1 vssa vssa sg13_hv_nmos w=12u l=0.45u ng=4        ; 1 pF driver
xm16 p1 pre1 vdda vdda sg13_hv_pmos w=32u l=0.4u ng=8
xm17 pre1b pre1 vssa vssa sg13_hv_nmos w=2.5u l=0.45u         ; pre-driver
xm18 pre1b pre1 vdda vdda sg13_hv_pmos w=6u l=0.4u ng=2
xm19 p1b pre1b vssa vssa sg13_hv_nmos w=12u l=0.45u ng=4      ; 1 pF driver
xm20 p1b pre1b vdda vdda sg13_hv_pmos w=32u l=0.4u ng=8

* p1d and p1db
xm21 delay1a core1 vssa vssa sg13_hv_nmos w=1u l=1.2u         ; bottom-plate delay, long L
xm22 delay1a core1 vdda vdda sg13_hv_pmos w=2u l=1.2u
xm23 delay1 delay1a vssa vssa sg13_hv_nmos w=1u l=1.2u
xm24 delay1 delay1a vdda vdda sg13_hv_pmos w=2u l=1.2u
xm25 pre1d delay1 vssa vssa sg13_hv_nmos w=2.5u l=0.45u       ; pre-driver
xm26 pre1d delay1 vdda vdda sg13_hv_pmos w=6u l=0.4u ng=2
xm27 p1d pre1d vssa vssa sg13_hv_nmos w=12u l=0.45u ng=4      ; 1 pF driver
xm28 p1d pre1d vdda vdda sg13_hv_pmos w=32u l=0.4u ng=8
xm29 pre1db pre1d vssa vssa sg13_hv_nmos w=2.5u l=0.45u       ; pre-driver
xm30 pre1db pre1d vdda vdda sg13_hv_pmos w=6u l=0.4u ng=2
xm31 p1db pre1db vssa vssa sg13_hv_nmos w=12u l=0.45u ng=4    ; 1 pF driver
xm32 p1db pre1db vdda vdda sg13_hv_pmos w=32u l=0.4u ng=8

* strobe and strobeb
xm33 pres core1 vssa vssa sg13_hv_nmos w=2.5u l=0.45u         ; pre-driver
xm34 pres core1 vdda vdda sg13_hv_pmos w=6u l=0.4u ng=2
xm35 strobe pres vssa vssa sg13_hv_nmos w=12u l=0.45u ng=4    ; 1 pF driver
xm36 strobe pres vdda vdda sg13_hv_pmos w=32u l=0.4u ng=8
xm37 presb pres vssa vssa sg13_hv_nmos w=2.5u l=0.45u         ; pre-driver
xm38 presb pres vdda vdda sg13_hv_pmos w=6u l=0.4u ng=2
xm39 strobeb presb vssa vssa sg13_hv_nmos w=12u l=0.45u ng=4  ; 1 pF driver
xm40 strobeb presb vdda vdda sg13_hv_pmos w=32u l=0.4u ng=8

* p2 and p2b
xm41 pre2 core2 vssa vssa sg13_hv_nmos w=2.5u l=0.45u         ; pre-driver
xm42 pre2 core2 vdda vdda sg13_hv_pmos w=6u l=0.4u ng=2
xm43 p2 pre2 vssa vssa sg13_hv_nmos w=12u l=0.45u ng=4        ; 1 pF driver
xm44 p2 pre2 vdda vdda sg13_hv_pmos w=32u l=0.4u ng=8
xm45 pre2b pre2 vssa vssa sg13_hv_nmos w=2.5u l=0.45u         ; pre-driver
xm46 pre2b pre2 vdda vdda sg13_hv_pmos w=6u l=0.4u ng=2
xm47 p2b pre2b vssa vssa sg13_hv_nmos w=12u l=0.45u ng=4      ; 1 pF driver
xm48 p2b pre2b vdda vdda sg13_hv_pmos w=32u l=0.4u ng=8

* p2d and p2db
xm49 delay2a core2 vssa vssa sg13_hv_nmos w=1u l=1.2u         ; bottom-plate delay, long L
xm50 delay2a core2 vdda vdda sg13_hv_pmos w=2u l=1.2u
xm51 delay2 delay2a vssa vssa sg13_hv_nmos w=1u l=1.2u
xm52 delay2 delay2a vdda vdda sg13_hv_pmos w=2u l=1.2u
xm53 pre2d delay2 vssa vssa sg13_hv_nmos w=2.5u l=0.45u       ; pre-driver
xm54 pre2d delay2 vdda vdda sg13_hv_pmos w=6u l=0.4u ng=2
xm55 p2d pre2d vssa vssa sg13_hv_nmos w=12u l=0.45u ng=4      ; 1 pF driver
xm56 p2d pre2d vdda vdda sg13_hv_pmos w=32u l=0.4u ng=8
xm57 pre2db pre2d vssa vssa sg13_hv_nmos w=2.5u l=0.45u       ; pre-driver
xm58 pre2db pre2d vdda vdda sg13_hv_pmos w=6u l=0.4u ng=2
xm59 p2db pre2db vssa vssa sg13_hv_nmos w=12u l=0.45u ng=4    ; 1 pF driver
xm60 p2db pre2db vdda vdda sg13_hv_pmos w=32u l=0.4u ng=8

* Non-overlap delays
* Long channels set about 1 ns from each delayed output back to the other NOR.
xm61 fb1a p1d vssa vssa sg13_hv_nmos w=0.5u l=1.5u            ; slow inverter pair
xm62 fb1a p1d vdda vdda sg13_hv_pmos w=1u l=1.5u
xm63 fb1 fb1a vssa vssa sg13_hv_nmos w=0.5u l=1.5u
xm64 fb1 fb1a vdda vdda sg13_hv_pmos w=1u l=1.5u
xm65 fb2a p2d vssa vssa sg13_hv_nmos w=0.5u l=1.5u            ; slow inverter pair
xm66 fb2a p2d vdda vdda sg13_hv_pmos w=1u l=1.5u
xm67 fb2 fb2a vssa vssa sg13_hv_nmos w=0.5u l=1.5u
xm68 fb2 fb2a vdda vdda sg13_hv_pmos w=1u l=1.5u

* Adder reset delay
* The ramp charges through rppd and discharges through an NMOS, so only the rise of pa is delayed.
* Passives set the delay, so it tracks the res and cap corners and not the MOS corner.
xm69 ramp_drive core1 vssa vssa sg13_hv_nmos w=1u l=0.45u     ; inverts core1
xm70 ramp_drive core1 vdda vdda sg13_hv_pmos w=2u l=0.4u
xm71 ramp_top ramp_drive vdda vdda sg13_hv_pmos w=2u l=0.4u   ; small against the resistor
xm72 ramp ramp_drive vssa vssa sg13_hv_nmos w=2u l=0.45u      ; fast discharge at the clock fall
xr1 ramp_top ramp vssa rppd w=0.5u l=205u b=0                 ; 104 kohm at tt
xc1 ramp vssa cap_cmim w=11.5u l=11.5u                        ; 200 fF, RC of 21 ns at tt
xm73 ramp_b ramp vssa vssa sg13_hv_nmos w=0.5u l=1u           ; long L limits crowbar on the slow ramp
xm74 ramp_b ramp vdda vdda sg13_hv_pmos w=1u l=1u
xm75 ramp_done ramp_b vssa vssa sg13_hv_nmos w=1u l=0.45u     ; squares the edge
xm76 ramp_done ramp_b vdda vdda sg13_hv_pmos w=2u l=0.4u

* Adder reset gate, pre_a = NAND(clk_hv, ramp_done)
* Gating with clk_hv itself makes pa fall two stages ahead of p1.
xm77 pre_a clk_hv nand_a vssa sg13_hv_nmos w=4u l=0.45u ng=2  ; series pair, drives the pa driver
xm78 nand_a ramp_done vssa vssa sg13_hv_nmos w=4u l=0.45u ng=2
xm79 pre_a clk_hv vdda vdda sg13_hv_pmos w=6u l=0.4u ng=2
xm80 pre_a ramp_done vdda vdda sg13_hv_pmos w=6u l=0.4u ng=2

* pa and pab
xm81 pa pre_a vssa vssa sg13_hv_nmos w=12u l=0.45u ng=4       ; 1 pF driver
xm82 pa pre_a vdda vdda sg13_hv_pmos w=32u l=0.4u ng=8
xm83 pre_ab pre_a vssa vssa sg13_hv_nmos w=2.5u l=0.45u       ; pre-driver
xm84 pre_ab pre_a vdda vdda sg13_hv_pmos w=6u l=0.4u ng=2
xm85 pab pre_ab vssa vssa sg13_hv_nmos w=12u l=0.45u ng=4     ; 1 pF driver
xm86 pab pre_ab vdda vdda sg13_hv_pmos w=32u l=0.4u ng=8

* Wire loads
xcw1 clk_b vssa cparasitic c=3f
xcw2 clk_buf vssa cparasitic c=3f
xcw3 core1 vssa cparasitic c=5f
xcw4 core2 vssa cparasitic c=5f
xcw5 ramp vssa cparasitic c=3f
xcw6 fb1 vssa cparasitic c=3f
xcw7 fb2 vssa cparasitic c=3f
xcw8 p1 vssa cparasitic c=10f
xcw9 p1b vssa cparasitic c=10f
xcw10 p1d vssa cparasitic c=10f
xcw11 p1db vssa cparasitic c=10f
xcw12 p2 vssa cparasitic c=10f
xcw13 p2b vssa cparasitic c=10f
xcw14 p2d vssa cparasitic c=10f
xcw15 p2db vssa cparasitic c=10f
xcw16 pa vssa cparasitic c=10f
xcw17 pab vssa cparasitic c=10f
xcw18 strobe vssa cparasitic c=10f
xcw19 strobeb vssa cparasitic c=10f

.ends phase_gen
