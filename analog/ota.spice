* First integrator OTA

.subckt ota inp inn outp outn cmc vbcm hold holdb ib vdda vssa

* The kit subcircuits compute the junction areas from w and ng, so as/ad/ps/pd are left at zero.

* Bias reference
xmref ib ib vssa vssa sg13_hv_nmos w=2u l=2u ng=1              ; 5 uA from the bias block
xmpref pbias ib vssa vssa sg13_hv_nmos w=2u l=2u ng=1          ; 5 uA into the pmos diode
xmpdiode pbias pbias vdda vdda sg13_hv_pmos w=10u l=2u ng=1    ; 5 uA, 2 um long like the sources it mirrors

* Sink bias
xmsrc1 nsink pbias vdda vdda sg13_hv_pmos w=10u l=2u ng=1      ; 5 uA, same length as the diode
xmsdiode nsink nsink vssa vssa sg13_hv_nmos w=8u l=4u ng=1     ; half a finger of a folding sink

* Cascode gates
xmsrc2 ncasc pbias vdda vdda sg13_hv_pmos w=10u l=2u ng=1      ; 5 uA, same length as the diode
xmcdiode ncasc ncasc vssa vssa sg13_hv_nmos w=0.5u l=2.5u ng=1 ; folding nodes near 0.4 V
xmpcsink pcasc ib vssa vssa sg13_hv_nmos w=2u l=2u ng=1        ; 5 uA
xmpcdiode pcasc pcasc vdda vdda sg13_hv_pmos w=1u l=1.2u ng=1  ; 0.3 V across the pmos sources

* CM control replica for the CMFB
xmsrc3 vbcm pbias vdda vdda sg13_hv_pmos w=10u l=2u ng=1       ; 5 uA, same length as the diode
xmcmrep vbcm vbcm vssa vssa sg13_hv_nmos w=2u l=1u ng=1        ; one finger of the cm driver

* Class-AB translinear bias
xmabpsink abp ib vssa vssa sg13_hv_nmos w=2u l=2u ng=1             ; 5 uA
xmabp1 abp1 abp1 vdda vdda sg13_hv_pmos w=5u l=0.5u ng=1           ; 1/10 of an output pmos
xmabp2 abp abp abp1 vdda sg13_hv_pmos w=2.5u l=0.5u ng=1           ; 1/4 of a floating pmos
xmabnsrc abn pbias vdda vdda sg13_hv_pmos w=10u l=2u ng=1          ; 5 uA, same length as the diode
xmabn1 abn1 abn1 vssa vssa sg13_hv_nmos w=1.5u l=0.6u ng=1         ; 1/10 of an output nmos
xmabn2 abn abn abn1 vssa sg13_hv_nmos w=2.5u l=0.5u ng=2           ; half density of a floating nmos, sets 50 uA

* Input pair
xmtail tail pbias vdda vdda sg13_hv_pmos w=160u l=2u ng=16     ; 80 uA, same length as the diode
xminp folda inp tail tail sg13_hv_pmos w=75u l=0.9u ng=6       ; 67.5 um2, 0.9 um long against length spread, gm/Id near 10
xminn foldb inn tail tail sg13_hv_pmos w=75u l=0.9u ng=6       ; same as minp

* Folding sinks
xmsinka folda nsink vssa vssa sg13_hv_nmos w=144u l=4u ng=9    ; 90 uA, half tail plus cascode and injection, 4 um long for offset
xmsinkb foldb nsink vssa vssa sg13_hv_nmos w=144u l=4u ng=9    ; same as sinka

* CM control
* cmc raises the current fed into both folding nodes, which lifts ya and xa and lowers the outputs.
* The current comes through a pmos mirror, because a device with its source on a folding node
* would load that node with its 1/gm and cut the gain of the folded cascode.
xmcmdrv pcm cmc vssa vssa sg13_hv_nmos w=8u l=1u ng=4          ; 20 uA at cmc = vbcm, short for a light cmc
xmcmdiode pcm pcm vdda vdda sg13_hv_pmos w=40u l=2u ng=4       ; 20 uA, same length as the injectors
xminja folda pcm vdda vdda sg13_hv_pmos w=20u l=2u ng=2        ; 10 uA into the folding node, 2 um long for offset
xminjb foldb pcm vdda vdda sg13_hv_pmos w=20u l=2u ng=2        ; same as inja

* Cascodes
xmncasa ya ncasc folda vssa sg13_hv_nmos w=10u l=0.5u ng=4     ; 40 uA
xmncasb yb ncasc foldb vssa sg13_hv_nmos w=10u l=0.5u ng=4     ; same as ncasa
xmpsrca psa pbias vdda vdda sg13_hv_pmos w=80u l=2u ng=8       ; 40 uA, 2 um long for offset
xmpsrcb psb pbias vdda vdda sg13_hv_pmos w=80u l=2u ng=8       ; same as psrca
xmpcasa xa pcasc psa vdda sg13_hv_pmos w=20u l=0.5u ng=4       ; 40 uA
xmpcasb xb pcasc psb vdda sg13_hv_pmos w=20u l=0.5u ng=4       ; same as pcasa

* Floating class-AB control
xmfpa ya abp xa vdda sg13_hv_pmos w=10u l=0.5u ng=4            ; 20 uA
xmfna xa abn ya vssa sg13_hv_nmos w=5u l=0.5u ng=4             ; 20 uA
xmfpb yb abp xb vdda sg13_hv_pmos w=10u l=0.5u ng=4            ; same as fpa
xmfnb xb abn yb vssa sg13_hv_nmos w=5u l=0.5u ng=4             ; same as fna

* Output stage
xmoutpa outp xa vdda vdda sg13_hv_pmos w=50u l=0.5u ng=10      ; 50 uA quiescent
xmoutna outp ya vssa vssa sg13_hv_nmos w=15u l=0.6u ng=10      ; 50 uA quiescent
xmoutpb outn xb vdda vdda sg13_hv_pmos w=50u l=0.5u ng=10      ; same as outpa
xmoutnb outn yb vssa vssa sg13_hv_nmos w=15u l=0.6u ng=10      ; same as outna

* Power-up hold
* While hold is high the output stage is off (xa at vdda, ya at ground), so
* the switches that hold the outputs at vcm carry no current from the OTA.
* The floating class-AB pair is turned off too, because it is far stronger than
* the hold switches and pulled xa and ya together.
xhxa xa holdb vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1        ; sources the 40 uA of the pmos cascode
xhxb xb holdb vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1        ; same as hxa
xhya ya hold vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1        ; sinks the 40 uA of the nmos cascode
xhyb yb hold vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1        ; same as hya
xhabp abp holdb vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1      ; floating pmos gates to vdda
xhabn abn hold vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1      ; floating nmos gates to ground

* Miller compensation
xccxa xa rxa cap_cmim w=16.3u l=16.3u                          ; 0.4 pF
xrzxa rxa outp vssa rppd w=1u l=24u b=0                        ; 6.2 kOhm, 4.7 kOhm gave 53 deg in reset at ff, 85 C, VDDA 3.0 V
xccya ya rya cap_cmim w=16.3u l=16.3u                          ; 0.4 pF
xrzya rya outp vssa rppd w=1u l=24u b=0                        ; 6.2 kOhm, 4.7 kOhm gave 53 deg in reset at ff, 85 C, VDDA 3.0 V
xccxb xb rxb cap_cmim w=16.3u l=16.3u                          ; 0.4 pF
xrzxb rxb outn vssa rppd w=1u l=24u b=0                        ; 6.2 kOhm, 4.7 kOhm gave 53 deg in reset at ff, 85 C, VDDA 3.0 V
xccyb yb ryb cap_cmim w=16.3u l=16.3u                          ; 0.4 pF
xrzyb ryb outn vssa rppd w=1u l=24u b=0                        ; 6.2 kOhm, 4.7 kOhm gave 53 deg in reset at ff, 85 C, VDDA 3.0 V

.ends ota
