* DAC line up-shifter, VDDD to VDDA

* Node a is low while in is high, node b high, and each drives its output
* through one inverter. Rising outputs follow the fast pull-down of the latch
* and falling outputs its slower pull-up. For DAC switch gates of up to 0.3 pF,
* with fourteen devices against the up-shifter's twenty-four.
.subckt up_shifter_dac in out outb vddd vdda vssa

* Complement the input at VDDD
* Each pull-down's gate falls slowly, so the pull-down that turns off still holds its
* node low while the other node falls, and its channel charge drains to ground. With
* plain inverters the low node went 0.2 V below ground at fast_cold. The 0.3/1.2 um
* pull-down keeps xnb on while node a falls: with 0.3/0.7 um and the 16u pull-downs,
* node b went 0.13 V below ground at ss, -40 C, VDDA 3.6 V and VDDD 1.08 V. The 2u
* pull-up drives twice the up-shifter's gate; with 1u here and 0.6u in ina's inverter,
* the decode took 0.25 ns longer at slow_hot.
xin inb in vssa vssa sg13_lv_nmos w=0.3u l=1.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xip inb in vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Drive the pull-down of node a
* Two inverters, so that xna turns off only after inb has risen and node b has fallen.
* The 0.3/0.9 um pull-down holds ina up while node b falls; 0.3/0.5 um let node a go
* 0.1 V below ground at ss, -40 C, VDDA 3.6 V and VDDD 1.08 V. The 1.2u pull-up, twice the
* up-shifter's, lifts node a less than 0.08 V above VDDA at fast_cold.
xan1 inbuf in vssa vssa sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xap1 inbuf in vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xan2 ina inbuf vssa vssa sg13_lv_nmos w=0.3u l=0.9u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xap2 ina inbuf vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.2u pd=3.2u

* Latch pull-downs
* 23 uA/um at 1.08 V gate drive (ss, 85 C): 16u outdrive the pull-up about 2.7:1
* and still flip the latch at sf, -40 C, VDDA 3.6 V and VDDD 1.08 V. L 0.6u, the
* kit's rated length for VDDA between drain and source; 16u/0.6u keep the ratio of
* the former 12u/0.45u.
* Driven from the input directly, xna injected its channel charge into node a,
* 0.21 V below ground at fast_cold; 16u/0.45u gave 0.24 V.
xna a ina vssa vssa sg13_hv_nmos w=16u l=0.6u ng=1 as=6.4p ad=6.4p ps=32.8u pd=32.8u
xnb b inb vssa vssa sg13_hv_nmos w=16u l=0.6u ng=1 as=6.4p ad=6.4p ps=32.8u pd=32.8u

* Cross-coupled pull-ups
* 86 uA/um at ss, 85 C. 1.2u keep the 2.7:1 ratio; the outputs then fall
* 2.2 to 2.3 ns after the input at slow_hot, about 0.2 ns later than the up-shifter's.
xpa a b vdda vdda sg13_hv_pmos w=1.2u l=0.5u ng=1 as=0.48p ad=0.48p ps=3.2u pd=3.2u
xpb b a vdda vdda sg13_hv_pmos w=1.2u l=0.5u ng=1 as=0.48p ad=0.48p ps=3.2u pd=3.2u

* True output
* Four and five times the hv delay table's inverter: 1.1 ns edges into 0.3 pF
* at slow_hot, 0.7 ns at tt
xon out a vssa vssa sg13_hv_nmos w=4u l=0.6u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xop out a vdda vdda sg13_hv_pmos w=11u l=0.5u ng=1 as=4.4p ad=4.4p ps=22.8u pd=22.8u

* Complement output
xcn outb b vssa vssa sg13_hv_nmos w=4u l=0.6u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xcp outb b vdda vdda sg13_hv_pmos w=11u l=0.5u ng=1 as=4.4p ad=4.4p ps=22.8u pd=22.8u

* Neutralize the pull-downs' gate overlap
* Each pull-down's rising gate lifts its high node through the gate-drain overlap
* before the channel forms. The 16u pull-downs at the rated length lifted the nodes
* 0.13 V above VDDA at fast_cold. A MIM capacitor of 2 um square from the input edge
* that falls at the same moment cancels it.
xda inbuf a cap_cmim w=2u l=2u
xdb in b cap_cmim w=2u l=2u
.ends up_shifter_dac
