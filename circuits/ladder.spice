* Reference ladder

.subckt ladder vrefp vrefn tap2 tap3 vcm tap5 tap6 vssa

* Eight equal segments
* 24 squares of rppd each: 6.3 kohm typical and 5.7 kohm at best-case sheet resistance,
* so the ladder is 45 kohm or more and draws at most 11 uA from the references
xr1 vrefn tap1 vssa rppd w=1u l=24u
xr2 tap1 tap2 vssa rppd w=1u l=24u
xr3 tap2 tap3 vssa rppd w=1u l=24u
xr4 tap3 vcm vssa rppd w=1u l=24u
xr5 vcm tap5 vssa rppd w=1u l=24u
xr6 tap5 tap6 vssa rppd w=1u l=24u
xr7 tap6 tap7 vssa rppd w=1u l=24u
xr8 tap7 vrefp vssa rppd w=1u l=24u

* Tap decoupling
* 10 pF on every tap, as hv NMOS gate capacitors of 164 fF a device (4.1 fF/um^2 in inversion)
* Each comparator strobe draws about 20 fC through a reference gate, so the five comparators of
* a sub-ADC pair and the flash move a tap by about 4 mV, which the stages' redundancy and the
* flash's 250 mV steps absorb
* Keep the decoupling this small, because the ladder's slowest mode with these taps is
* about 0.39 us; ladder_start drives the taps during power-up, and the main ladder then
* removes the last few mV before the converter must be ready, 1 us after the supply ramp.
* L 4u keeps the channel time constant near 0.1 ns.
xc2 vssa tap2 vssa vssa sg13_hv_nmos w=10u l=4u ng=1 as=4p ad=4p ps=20.8u pd=20.8u m=61
xc3 vssa tap3 vssa vssa sg13_hv_nmos w=10u l=4u ng=1 as=4p ad=4p ps=20.8u pd=20.8u m=61
xc4 vssa vcm vssa vssa sg13_hv_nmos w=10u l=4u ng=1 as=4p ad=4p ps=20.8u pd=20.8u m=61
xc5 vssa tap5 vssa vssa sg13_hv_nmos w=10u l=4u ng=1 as=4p ad=4p ps=20.8u pd=20.8u m=61
xc6 vssa tap6 vssa vssa sg13_hv_nmos w=10u l=4u ng=1 as=4p ad=4p ps=20.8u pd=20.8u m=61
.ends ladder
