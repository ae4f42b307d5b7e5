* Passive quantizer adder

* Junction areas are left at zero, so the PDK subcircuit computes them from w and ng.
* The input cap on each side samples the opposite input, so the sign of the sum
* comes out right after the bottom plate returns to vcm.
.subckt adder vinp vinn x1p x1n x2p x2n yp yn vcm p2 p2b p2d p2db pa pab vdda vssa

* weighted caps, 1 : 4 : 2
xcup yp platevp cap_cmim w=7.5u l=7.5u       ; 86 fF, Ca
xcun yn platevn cap_cmim w=7.5u l=7.5u
xcx1p yp platex1p cap_cmim w=15u l=15u       ; 4 Ca
xcx1n yn platex1n cap_cmim w=15u l=15u
xcx2p yp platex2p cap_cmim w=15u l=7.5u      ; 2 Ca
xcx2n yn platex2n cap_cmim w=15u l=7.5u

* reset the sums during pa
xmresetp yp pa vcm vssa sg13_hv_nmos w=1u l=0.45u ng=1          ; settles 0.83 pF well within pa
xmresetn yn pa vcm vssa sg13_hv_nmos w=1u l=0.45u ng=1

* sample the input during pa
xmvpn platevp pa vinn vssa sg13_hv_nmos w=1u l=0.45u ng=1       ; transmission gate, input spans 1 to 2 V
xmvpp platevp pab vinn vdda sg13_hv_pmos w=2u l=0.4u ng=1
xmvnn platevn pa vinp vssa sg13_hv_nmos w=1u l=0.45u ng=1
xmvnp platevn pab vinp vdda sg13_hv_pmos w=2u l=0.4u ng=1

* input plates to vcm during p2
xmvpc platevp p2 vcm vssa sg13_hv_nmos w=1u l=0.45u ng=1
xmvnc platevn p2 vcm vssa sg13_hv_nmos w=1u l=0.45u ng=1

* track the integrators during p2
xmx1pn platex1p p2 x1p vssa sg13_hv_nmos w=2u l=0.45u ng=1      ; wider for the 4 Ca plate
xmx1pp platex1p p2b x1p vdda sg13_hv_pmos w=4u l=0.4u ng=1
xmx1nn platex1n p2 x1n vssa sg13_hv_nmos w=2u l=0.45u ng=1
xmx1np platex1n p2b x1n vdda sg13_hv_pmos w=4u l=0.4u ng=1
* The x2 plates are released on the delayed phase, after the second integrator's
* top plates. Released on p2, their channel charge, which follows x2, reached the
* summing node while it was still joined to Cs2 and made x2 grow by 3e-4 of
* itself each cycle (leak2 1.0003 at tt).
xmx2pn platex2p p2d x2p vssa sg13_hv_nmos w=1u l=0.45u ng=1
xmx2pp platex2p p2db x2p vdda sg13_hv_pmos w=2u l=0.4u ng=1
xmx2nn platex2n p2d x2n vssa sg13_hv_nmos w=1u l=0.45u ng=1
xmx2np platex2n p2db x2n vdda sg13_hv_pmos w=2u l=0.4u ng=1

* integrator plates to vcm during pa
xmx1pc platex1p pa vcm vssa sg13_hv_nmos w=1u l=0.45u ng=1
xmx1nc platex1n pa vcm vssa sg13_hv_nmos w=1u l=0.45u ng=1
xmx2pc platex2p pa vcm vssa sg13_hv_nmos w=1u l=0.45u ng=1
xmx2nc platex2n pa vcm vssa sg13_hv_nmos w=1u l=0.45u ng=1

* wiring, the sums run to seven comparators
xcwyp yp vssa cparasitic c=20f
xcwyn yn vssa cparasitic c=20f
xcwvp platevp vssa cparasitic c=2f
xcwvn platevn vssa cparasitic c=2f
xcwx1p platex1p vssa cparasitic c=2f
xcwx1n platex1n vssa cparasitic c=2f
xcwx2p platex2p vssa cparasitic c=2f
xcwx2n platex2n vssa cparasitic c=2f

.ends adder
