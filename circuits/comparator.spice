* StrongARM comparator

.subckt comparator inp inn refp refn clk outp outn vdda vssa params: wpair=7u lpair=0.6u

* Clocked tail
* L 0.6u is rated for the full clock swing. W 6u brings the latch nodes down 0.4 ns sooner
* at slow_hot than W 2u
xm0 tail clk vssa vssa sg13_hv_nmos w=6u l=0.6u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u

* Signal and reference pairs
* W*L 4.2 um^2 gives 3.4 mV of Vth sigma. L 0.6u gives fT 10 GHz at VGS 1.2 V (gm/ID 3.5),
* where L 1u gives 3.4 GHz, and keeps the dL share of beta mismatch at 0.5%
* Both pairs are alike, but the tail is shared, so a signal common mode 20 mV below the
* references' moves the threshold by about 7.5% of refp - refn. The flash's +-Vref/2
* comparators take lpair 1.2u: the higher overdrive cuts that to 6%, and the larger area
* cuts the mismatch of their strongly unbalanced pairs (runs/sampled.md)
xm1 drainp inp tail vssa sg13_hv_nmos w={wpair} l={lpair} ng=1 as={0.4u * wpair} ad={0.4u * wpair}
+ ps={0.8u + 2 * wpair} pd={0.8u + 2 * wpair}
xm2 drainn inn tail vssa sg13_hv_nmos w={wpair} l={lpair} ng=1 as={0.4u * wpair} ad={0.4u * wpair}
+ ps={0.8u + 2 * wpair} pd={0.8u + 2 * wpair}
xm3 drainp refn tail vssa sg13_hv_nmos w={wpair} l={lpair} ng=1 as={0.4u * wpair} ad={0.4u * wpair}
+ ps={0.8u + 2 * wpair} pd={0.8u + 2 * wpair}
xm4 drainn refp tail vssa sg13_hv_nmos w={wpair} l={lpair} ng=1 as={0.4u * wpair} ad={0.4u * wpair}
+ ps={0.8u + 2 * wpair} pd={0.8u + 2 * wpair}

* Regenerative latch
* Rated lengths, since every latch gate swings the full VDDA
* The 1u PMOS pair keeps the latch nodes light, and the NMOS pair carries the regeneration
xm5 setn resetn drainp vssa sg13_hv_nmos w=2u l=0.6u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xm6 resetn setn drainn vssa sg13_hv_nmos w=2u l=0.6u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xm7 setn resetn vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xm8 resetn setn vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* Reset switches
* Sized to restore the latch nodes within 1 ns at slow_hot, so no decision carries into the next
xm9 setn clk vdda vdda sg13_hv_pmos w=1.5u l=0.5u ng=1 as=0.6p ad=0.6p ps=3.8u pd=3.8u
xm10 resetn clk vdda vdda sg13_hv_pmos w=1.5u l=0.5u ng=1 as=0.6p ad=0.6p ps=3.8u pd=3.8u
xm11 drainp clk vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xm12 drainn clk vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* Latch node equalizer
* At reset the losing node and both drains rise 3.6 V in 0.15 ns at fast_cold, and their swing
* couples through the cross-coupled pair into the winning node, which went 0.26 V above VDDA.
* Tying the two nodes together while the clock is low shares that charge. 0.5u, since its gate
* overlap adds to the clock's kick into both nodes as the strobe rises
xm27 setn clk resetn vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u

* Latch node buffers
* Equal inverter loads keep the last decision out of the next one. Driving the SR latch from
* the latch nodes directly gave 6 mV of hysteresis through the Miller charge of its gates
* P 2u against N 0.6u puts the trip high, so the buffer switches early on a falling latch node
xm13 set setn vssa vssa sg13_hv_nmos w=0.6u l=0.6u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xm14 set setn vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xm15 reset resetn vssa vssa sg13_hv_nmos w=0.6u l=0.6u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xm16 reset resetn vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u

* Output SR latch
* Two NOR gates hold the decision while the StrongARM resets. The hv inverter delay table gives
* 230 to 270 ps a stage at slow_hot, so the latch keeps to two stages
xm17 outp reset vssa vssa sg13_hv_nmos w=1u l=0.6u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xm18 outp outn vssa vssa sg13_hv_nmos w=1u l=0.6u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xm19 stackp reset vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xm20 outp outn stackp vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xm21 outn set vssa vssa sg13_hv_nmos w=1u l=0.6u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xm22 outn outp vssa vssa sg13_hv_nmos w=1u l=0.6u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xm23 stackn set vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xm24 outn outp stackn vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* Rising-edge pull-ups
* Lift the rising output one stage after its buffer, ahead of the series PMOS of the NOR.
* They reach VDDA - Vth, past the down-shifter threshold, and save time at slow_hot.
* 0.7u, not 1.5u: when the output already holds the decision, the buffer's full swing couples
* through the gate overlap into it, and 1.5u lifted it 0.1 V above VDDA at fast_cold. As the
* output follows, its channel lifts the buffer node: 1u took it 0.12 V above VDDA at ss, -40 C
* and VDDA 3.6 V. 0.7u costs 0.03 ns of decision time at slow_hot.
xm25 vdda set outp vssa sg13_hv_nmos w=0.7u l=0.6u ng=1 as=0.28p ad=0.28p ps=2.2u pd=2.2u
xm26 vdda reset outn vssa sg13_hv_nmos w=0.7u l=0.6u ng=1 as=0.28p ad=0.28p ps=2.2u pd=2.2u

* Wire loads
xw1 outp vssa cparasitic c=2f
xw2 outn vssa cparasitic c=2f
.ends comparator
