* Up-shifter, VDDD to VDDA

* Node a is low while in is high, node b high. Both outputs come from node a, the
* true output through three inverters and the complement through two, so that the
* complement crosses mid-rail with the true output on both edges: the halves of
* every transmission gate open together. Edges that turn a phase on follow the fast
* pull-down of node a, and edges that turn it off its slower pull-up.
.subckt up_shifter in out outb vddd vdda vssa

* Complement the input at VDDD
* Each pull-down's gate falls slowly, so the pull-down that turns off still holds its
* node low while the other node falls, and its channel charge drains to ground. With
* plain inverters the low node went 0.2 V below ground at fast_cold. The 0.3/0.7 um
* pull-down keeps xnb on while node a falls. The 0.8u pull-up turns xnb on slowly enough
* that its gate overlap lifts node b less than 0.1 V above VDDA at fast_cold.
xin inb in vssa vssa sg13_lv_nmos w=0.3u l=0.7u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xip inb in vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* Drive the pull-down of node a
* Two inverters, so that xna turns off only after inb has risen and node b has fallen.
* The 0.3/0.6 um pull-down holds ina up while node b falls, and the 0.5u pull-up keeps
* the overlap kick into node a under 0.1 V, as for node b.
xan1 inbuf in vssa vssa sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xap1 inbuf in vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xan2 ina inbuf vssa vssa sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xap2 ina inbuf vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Latch pull-downs
* 23 uA/um at 1.08 V gate drive (ss, 85 C); 8u outdrives the pull-up about 2:1
* even at sf, -40 C, VDDA 3.6 V and VDDD 1.08 V. L 0.6u, the kit's rated length
* for VDDA between drain and source; 8u/0.6u keep the ratio of the former 6u/0.45u.
xna a ina vssa vssa sg13_hv_nmos w=8u l=0.6u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u
xnb b inb vssa vssa sg13_hv_nmos w=8u l=0.6u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u

* Cross-coupled pull-ups
* 86 uA/um at ss, 85 C: 0.5u lets the released node rise in 0.5 ns
xpa a b vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xpb b a vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u

* Cross-coupled keepers
* Hold the low node while the other one falls. Its fall couples through the
* pull-up's gate-drain capacitance and drove the low node 0.4 V below ground
* without them, which adds to the pull-ups' gate-source voltage. 0.8u, not 0.5u:
* while the high node is kicked above VDDA by its pull-down's gate, the low node
* sits across the pull-up's gate from it, and 0.5u left 3.71 V between them at
* fast_cold. 1.2u cost 0.07 ns of the gaps at tt.
xka a b vssa vssa sg13_hv_nmos w=0.8u l=0.6u ng=1 as=0.32p ad=0.32p ps=2.4u pd=2.4u
xkb b a vssa vssa sg13_hv_nmos w=0.8u l=0.6u ng=1 as=0.32p ad=0.32p ps=2.4u pd=2.4u

* True output chain
* Taper of 2.5 and 3.6 into the counted phase loads of 0.15 to 0.3 pF
* (runs/phase_loads.md), the fan-out that the former 18/45 um stage had into 1 pF.
* Junction areas are those of single fingers, above what a folded layout gives.
xo1n o1 a vssa vssa sg13_hv_nmos w=0.8u l=0.6u ng=1 as=0.32p ad=0.32p ps=2.4u pd=2.4u
xo1p o1 a vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xo2n o2 o1 vssa vssa sg13_hv_nmos w=2u l=0.6u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xo2p o2 o1 vdda vdda sg13_hv_pmos w=5u l=0.5u ng=1 as=2p ad=2p ps=10.8u pd=10.8u
xo3n out o2 vssa vssa sg13_hv_nmos w=7.2u l=0.6u ng=1 as=2.88p ad=2.88p ps=15.2u pd=15.2u
xo3p out o2 vdda vdda sg13_hv_pmos w=18u l=0.5u ng=1 as=7.2p ad=7.2p ps=36.8u pd=36.8u

* Complement output chain
* The first inverter is a 1.2/3 um stage into the output stage's 25 um of gate, slow
* enough to stand for the true chain's first two stages: the complement crosses
* VDDA/2 within 0.05 ns of the true output at the four corners, into 246 and 196 fF.
* Taken from node b, the complement rose 0.97 ns before the true output fell at
* slow_hot, and stage 2's top plates stored the OTA output's move as the PMOS halves
* of the CMFB switches opened (doc/failures/up_shifter-complement-lead.md).
xc1n c1 a vssa vssa sg13_hv_nmos w=1.2u l=0.6u ng=1 as=0.48p ad=0.48p ps=3.2u pd=3.2u
xc1p c1 a vdda vdda sg13_hv_pmos w=3u l=0.5u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u
xc2n outb c1 vssa vssa sg13_hv_nmos w=7.2u l=0.6u ng=1 as=2.88p ad=2.88p ps=15.2u pd=15.2u
xc2p outb c1 vdda vdda sg13_hv_pmos w=18u l=0.5u ng=1 as=7.2p ad=7.2p ps=36.8u pd=36.8u

* Neutralize the pull-downs' gate overlap
* Each pull-down's rising gate lifts its high node through the gate-drain overlap
* before the channel forms. The 8u pull-downs at the rated length lifted the nodes
* 0.13 V above VDDA at fast_cold. A MIM capacitor of 1.4 um square from the input edge
* that falls at the same moment cancels it.
xda inbuf a cap_cmim w=1.4u l=1.4u
xdb in b cap_cmim w=1.4u l=1.4u
.ends up_shifter
