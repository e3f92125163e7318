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
* 100 pF on every tap, as hv NMOS gate capacitors of 164 fF a device (4.1 fF/um^2 in inversion),
* 0.024 mm^2 of gate area a tap
* Each comparator strobe draws about 20 fC through a reference gate, so the five comparators of
* a sub-ADC pair and the flash move a tap by 0.4 to 0.45 mV
* L 4u keeps the channel time constant near 0.1 ns. The taps settle from the references with a
* time constant of up to 1.3 us at vcm
xc2 vssa tap2 vssa vssa sg13_hv_nmos w=10u l=4u ng=1 as=4p ad=4p ps=20.8u pd=20.8u m=610
xc3 vssa tap3 vssa vssa sg13_hv_nmos w=10u l=4u ng=1 as=4p ad=4p ps=20.8u pd=20.8u m=610
xc4 vssa vcm vssa vssa sg13_hv_nmos w=10u l=4u ng=1 as=4p ad=4p ps=20.8u pd=20.8u m=610
xc5 vssa tap5 vssa vssa sg13_hv_nmos w=10u l=4u ng=1 as=4p ad=4p ps=20.8u pd=20.8u m=610
xc6 vssa tap6 vssa vssa sg13_hv_nmos w=10u l=4u ng=1 as=4p ad=4p ps=20.8u pd=20.8u m=610
.ends ladder
