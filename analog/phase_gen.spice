* Two-phase clock generator

.subckt phase_gen clk_hv p1 p1b p1d p1db p2 p2b p2d p2db pa pab strobe strobeb vdda vssa

* The kit subcircuits compute the junction areas from w and ng, so as/ad/ps/pd are left at zero.

* Invert the clock
xm1 clk_b clk_hv vssa vssa sg13_hv_nmos w=1u l=0.45u          ; drives one NAND
xm2 clk_b clk_hv vdda vdda sg13_hv_pmos w=2u l=0.4u

* Start phi1, core1b = NAND(clk_hv, fb2)
* Each phase is a chain of four inverters, so the phase, its complement, the delayed phase
* and the delayed complement always switch in that order.
xm3 core1b clk_hv stack1 vssa sg13_hv_nmos w=1.5u l=0.45u     ; series pair, drives p1 and strobe
xm4 stack1 fb2 vssa vssa sg13_hv_nmos w=1.5u l=0.45u
xm5 core1b clk_hv vdda vdda sg13_hv_pmos w=0.7u l=0.4u        ; weak, so pa falls ahead of p1
xm6 core1b fb2 vdda vdda sg13_hv_pmos w=2u l=0.4u

* Drive phi1
* The drivers were first sized for 5 fF of wiring. The drawn int1 puts 70 to
* 160 fF of wiring on each line, up to 52 fF of it to the neighbouring phase
* track, and the slow, coupled edges shifted the second integrator's charge by
* an amount that followed x2, so that its leak came out above 1 at tt.
xm7 p1 core1b vssa vssa sg13_hv_nmos w=3u l=0.45u             ; three times the first cut, for the drawn int1
xm8 p1 core1b vdda vdda sg13_hv_pmos w=9u l=0.4u              ; also charges the ramp
xm9 p1b p1 vssa vssa sg13_hv_nmos w=3u l=0.45u
xm10 p1b p1 vdda vdda sg13_hv_pmos w=7.5u l=0.4u
xm11 p1d p1b vssa vssa sg13_hv_nmos w=4.5u l=0.45u
xm12 p1d p1b vdda vdda sg13_hv_pmos w=10.5u l=0.4u
xm13 p1db p1d vssa vssa sg13_hv_nmos w=4.5u l=0.45u
xm14 p1db p1d vdda vdda sg13_hv_pmos w=12u l=0.4u

* Start phi2, core2b = NAND(clk_b, fb1)
xm15 core2b clk_b stack2 vssa sg13_hv_nmos w=1u l=0.45u       ; series pair
xm16 stack2 fb1 vssa vssa sg13_hv_nmos w=1u l=0.45u
xm17 core2b clk_b vdda vdda sg13_hv_pmos w=1.5u l=0.4u        ; prompt end of phi2
xm18 core2b fb1 vdda vdda sg13_hv_pmos w=1.5u l=0.4u

* Drive phi2
xm19 p2 core2b vssa vssa sg13_hv_nmos w=4.5u l=0.45u          ; three times the first cut, as for phi1
xm20 p2 core2b vdda vdda sg13_hv_pmos w=10.5u l=0.4u
xm21 p2b p2 vssa vssa sg13_hv_nmos w=4.5u l=0.45u
xm22 p2b p2 vdda vdda sg13_hv_pmos w=12u l=0.4u
xm23 p2d p2b vssa vssa sg13_hv_nmos w=6u l=0.45u
xm24 p2d p2b vdda vdda sg13_hv_pmos w=15u l=0.4u
xm25 p2db p2d vssa vssa sg13_hv_nmos w=2.5u l=0.45u           ; left as first cut: three times as wide, its rise kicked rst 0.32 V past VDDA at ff_cold
xm26 p2db p2d vdda vdda sg13_hv_pmos w=6u l=0.4u

* Delay the enables
* fb1 and fb2 are slow copies of p1db and p2db, and they set the gap from the fall of one
* delayed phase to the rise of the other. The delay is set by a capacitor rather than by
* long channels alone: with 3 um channels and only wiring on fb1 and fb2, the gate charge
* kicked both nodes 0.7 V past the rails at each p1d and p2d edge, and the forward-biased
* junctions stopped converter transients at ff_cold with a timestep too small.
xm27 fb1 p1d vssa vssa sg13_hv_nmos w=0.5u l=1.5u             ; 1.2 ns gap at ff_cold
xm28 fb1 p1d vdda vdda sg13_hv_pmos w=0.5u l=1.5u
xm29 fb2 p2d vssa vssa sg13_hv_nmos w=0.5u l=1.5u             ; same as fb1
xm30 fb2 p2d vdda vdda sg13_hv_pmos w=0.5u l=1.5u
xcfb1 fb1 vssa cap_cmim w=3.16u l=3.16u                        ; 15 fF, keeps the kick within 0.15 V of the rails
xcfb2 fb2 vssa cap_cmim w=3.16u l=3.16u

* Drive the strobe
xm31 strobe core1b vssa vssa sg13_hv_nmos w=1u l=0.45u        ; rises with p1, 0.53 ns edges at tt
xm32 strobe core1b vdda vdda sg13_hv_pmos w=2.5u l=0.4u
xm33 strobeb strobe vssa vssa sg13_hv_nmos w=0.5u l=0.45u     ; wire load only
xm34 strobeb strobe vdda vdda sg13_hv_pmos w=1u l=0.4u

* Delay the adder reset
* p1 charges the ramp through a long pmos in place of rppd, because the rppd model stopped
* the converter transient with a timestep too small at the ramp.
xmramp ramp vssa p1 vdda sg13_hv_pmos w=0.5u l=4u               ; with c1, 15.7 ns at ff_cold, 41.9 ns at ss_hot
xc1 ramp vssa cap_cmim w=10.6u l=10.6u
xm35 ramp p1b vssa vssa sg13_hv_nmos w=1u l=0.45u             ; clears the ramp in phi2
xm36 ramp_b ramp vssa vssa sg13_hv_nmos w=0.5u l=1u           ; long L limits crowbar on the slow ramp
xm37 ramp_b ramp vdda vdda sg13_hv_pmos w=1u l=1u
xm38 ramp_done ramp_b vssa vssa sg13_hv_nmos w=0.5u l=0.45u   ; squares the edge
xm39 ramp_done ramp_b vdda vdda sg13_hv_pmos w=1u l=0.4u

* Gate the adder reset, pab = NAND(clk_hv, ramp_done)
* pab is the NAND output itself, one stage ahead of pa.
xm40 pab clk_hv stack_a vssa sg13_hv_nmos w=1u l=0.45u        ; series pair
xm41 stack_a ramp_done vssa vssa sg13_hv_nmos w=1u l=0.45u
* The stack node floated whenever the clock was low. ramp_done falling then pulled it
* 0.25 V below ground at ff_cold, and with ramp_done on top it was left 0.8 V above
* VDDA during the supply ramp at ss, -40 C, 3.6 V. It is held at ground while the
* clock is low, when the device above it is off.
xm46 stack_a clk_b vssa vssa sg13_hv_nmos w=0.5u l=0.45u     ; minimum, its only load is the stack node
xm42 pab clk_hv vdda vdda sg13_hv_pmos w=2u l=0.4u            ; drives the pab switches and the pa driver
xm43 pab ramp_done vdda vdda sg13_hv_pmos w=2u l=0.4u
xm44 pa pab vssa vssa sg13_hv_nmos w=1.5u l=0.45u             ; fast fall, ahead of p1
xm45 pa pab vdda vdda sg13_hv_pmos w=2.5u l=0.4u

* Wire loads
xcw1 clk_b vssa cparasitic c=3f
xcw21 stack1 vssa cparasitic c=1f
xcw22 stack2 vssa cparasitic c=1f
xcw23 stack_a vssa cparasitic c=1f
xcw2 core1b vssa cparasitic c=3f
xcw3 core2b vssa cparasitic c=3f
xcw4 fb1 vssa cparasitic c=2f
xcw5 fb2 vssa cparasitic c=2f
xcw6 ramp vssa cparasitic c=3f
xcw7 ramp_b vssa cparasitic c=2f
xcw8 ramp_done vssa cparasitic c=2f
xcw9 p1 vssa cparasitic c=5f
xcw10 p1b vssa cparasitic c=5f
xcw11 p1d vssa cparasitic c=5f
xcw12 p1db vssa cparasitic c=5f
xcw13 p2 vssa cparasitic c=5f
xcw14 p2b vssa cparasitic c=5f
xcw15 p2d vssa cparasitic c=5f
xcw16 p2db vssa cparasitic c=5f
xcw17 pa vssa cparasitic c=5f
xcw18 pab vssa cparasitic c=5f
xcw19 strobe vssa cparasitic c=5f
xcw20 strobeb vssa cparasitic c=3f

.ends phase_gen
