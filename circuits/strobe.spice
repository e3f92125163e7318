* Comparator strobe

* Three inverters from the true phase at VDDA. The strobe rises only after the
* phase has fallen through the first inverter's low trip point, by which time the
* NMOS of the top-plate reset switch is off; the PMOS is off too, since the
* up-shifter's complement crosses mid-rail with the true phase. The strobe falls
* as the phase rises, so the comparators reset while their stage samples.
.subckt strobe phase strobe vdda vssa

* Sense the phase low
* N 3u against P 2u puts the trip below mid-rail, well under the switch's VCM + Vth.
* N 4u pulled sensed down so fast that its edge coupled the inner node 0.10 V below ground
xs1n sensed phase vssa vssa sg13_hv_nmos w=3u l=0.6u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u
xs1p sensed phase vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u

* Restore the polarity
* N 3u pulls the inner node down fast on the strobe's rising path
xs2n inner sensed vssa vssa sg13_hv_nmos w=3u l=0.6u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u
xs2p inner sensed vdda vdda sg13_hv_pmos w=4u l=0.5u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
* Hold the inner node against the sensed edge, coupled through xs2n and xs2p's overlap
xcinner inner vssa cap_cmim w=2.5u l=2.5u

* Drive the comparator clocks
* For up to three comparators, about 0.15 pF of tail and reset gates. P 3u, not 12u: the
* rising edge couples through the reset switches' gate overlap into the precharged latch nodes,
* and 12u lifted them 0.16 V above VDDA at fast_cold. The tail turns on early in the edge, so
* the comparator bench's decision time at slow_hot is 1.18 ns, against 1.14 ns with its
* earlier clock. N 4u ends the strobe soon enough to reset the comparators within the
* comparator bench's 5 ns period at slow_hot
xs3n strobe inner vssa vssa sg13_hv_nmos w=4u l=0.6u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xs3p strobe inner vdda vdda sg13_hv_pmos w=3u l=0.5u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u

* Wire loads
xw1 sensed vssa cparasitic c=2f
xw2 inner vssa cparasitic c=2f
xw3 strobe vssa cparasitic c=10f
.ends strobe
