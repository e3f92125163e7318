* OTA bias network

.subckt bias ibias vbn vbcp vbp vdda vssa

* reference stack
* Every branch copies the 10 uA that enters at ibias, so the network has no
* internal loop and no zero-current state to be started out of.
* One finger of the OTA1 tail: 3.1 uA/um, gm/ID 10; the top device lifts ibias
* to about 1.7 V, which serves as the gate of the NMOS cascodes below.
xr0c ibias ibias vbn vssa sg13_hv_nmos w=5u l=0.6u ng=1 as=2p ad=2p ps=10.8u pd=10.8u
xr0 vbn vbn vssa vssa sg13_hv_nmos w=3.2u l=0.6u ng=1 as=1.28p ad=1.28p ps=7.2u pd=7.2u

* cascode NMOS sinks, 10 uA each
xn1 n1 vbn vssa vssa sg13_hv_nmos w=3.2u l=0.6u ng=1 as=1.28p ad=1.28p ps=7.2u pd=7.2u
xn1c vbp ibias n1 vssa sg13_hv_nmos w=5u l=0.6u ng=1 as=2p ad=2p ps=10.8u pd=10.8u
xn2 n2 vbn vssa vssa sg13_hv_nmos w=3.2u l=0.6u ng=1 as=1.28p ad=1.28p ps=7.2u pd=7.2u
xn2c vbcp ibias n2 vssa sg13_hv_nmos w=5u l=0.6u ng=1 as=2p ad=2p ps=10.8u pd=10.8u

* load replica for the CMFB reference
* A load and its cascode at the OTA1 density (45 uA in 42u and 72u), so VBP is
* the load gate voltage that the tail current needs.
xp1 y1 vbp vdda vdda sg13_hv_pmos w=9.2u l=0.5u ng=1 as=3.68p ad=3.68p ps=19.2u pd=19.2u
xp1c vbp vbcp y1 vdda sg13_hv_pmos w=15.8u l=0.5u ng=2 as=6.32p ad=6.32p ps=33.2u pd=33.2u

* PMOS cascode bias
* Diode at 6 uA/um, VSG about 1.27 V: the OTA loads keep 0.38 V of VDS against 0.18 V VDSAT.
xp2 vbcp vbcp vdda vdda sg13_hv_pmos w=1.6u l=1u ng=1 as=0.64p ad=0.64p ps=4u pd=4u
.ends bias
