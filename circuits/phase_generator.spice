* Phase generator

* Each NAND opens its phase only after the other side's delayed phase has
* fallen and a further non-overlap delay has passed. The delays are pairs of
* long-channel inverters, whose corner spread follows the kit inverter's.
.subckt phase_generator clk p1 p1d p2 p2d p1dn p2dn vddd vssd

* Invert the clock
xckn clkb clk vssd vssd sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xckp clkb clk vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u

* Gate phase 1 with clk and the phase-2 feedback
xs1na s1 clk s1m vssd sg13_lv_nmos w=1.48u l=0.13u ng=1 as=0.5032p ad=0.5032p ps=3.64u pd=3.64u
xs1nb s1m f2 vssd vssd sg13_lv_nmos w=1.48u l=0.13u ng=1 as=0.5032p ad=0.5032p ps=3.64u pd=3.64u
xs1pa s1 clk vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xs1pb s1 f2 vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u

* Drive phase 1
xp1n p1 s1 vssd vssd sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xp1p p1 s1 vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u

* Delay phase 1 by 1 ns
* L 1.1u pair with the drivers: 1.0 ns at tt. Like the lv delay table's
* inverter it takes 0.68 times as long at ff, -40 C and 1.5 times at ss, 85 C;
* at ss, -40 C it takes 1.15 times (the table's inverter 1.54).
xd1an d1a p1 vssd vssd sg13_lv_nmos w=0.3u l=1.1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd1ap d1a p1 vddd vddd sg13_lv_pmos w=0.6u l=1.1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xd1bn d1b d1a vssd vssd sg13_lv_nmos w=0.3u l=1.1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd1bp d1b d1a vddd vddd sg13_lv_pmos w=0.6u l=1.1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Sharpen and drive the delayed phase and its complement
xe1n e1 d1b vssd vssd sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xe1p e1 d1b vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xq1n p1d e1 vssd vssd sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xq1p p1d e1 vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xr1n p1dn p1d vssd vssd sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xr1p p1dn p1d vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u

* Hold phase 2 off for the non-overlap delay
* L 1.7u pair: it leaves 1.0 ns at VDDA at tt, and 0.64 ns at fast_cold, once the
* up-shifters' faster rising edges have taken their share and each stage's tracking
* line, a gate behind its delayed phase, has opened (runs/overstress.md, section
* "Aligned up-shifter outputs"). L 1.3u left 0.28 ns at fast_cold.
xn1an n1a p1dn vssd vssd sg13_lv_nmos w=0.3u l=1.7u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn1ap n1a p1dn vddd vddd sg13_lv_pmos w=0.6u l=1.7u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn1bn f1 n1a vssd vssd sg13_lv_nmos w=0.3u l=1.7u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn1bp f1 n1a vddd vddd sg13_lv_pmos w=0.6u l=1.7u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Gate phase 2 with clkb and the phase-1 feedback
xs2na s2 clkb s2m vssd sg13_lv_nmos w=1.48u l=0.13u ng=1 as=0.5032p ad=0.5032p ps=3.64u pd=3.64u
xs2nb s2m f1 vssd vssd sg13_lv_nmos w=1.48u l=0.13u ng=1 as=0.5032p ad=0.5032p ps=3.64u pd=3.64u
xs2pa s2 clkb vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xs2pb s2 f1 vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u

* Drive phase 2
xp2n p2 s2 vssd vssd sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xp2p p2 s2 vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u

* Delay phase 2 by 1 ns
xd2an d2a p2 vssd vssd sg13_lv_nmos w=0.3u l=1.1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd2ap d2a p2 vddd vddd sg13_lv_pmos w=0.6u l=1.1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xd2bn d2b d2a vssd vssd sg13_lv_nmos w=0.3u l=1.1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd2bp d2b d2a vddd vddd sg13_lv_pmos w=0.6u l=1.1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Sharpen and drive the delayed phase and its complement
xe2n e2 d2b vssd vssd sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xe2p e2 d2b vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xq2n p2d e2 vssd vssd sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xq2p p2d e2 vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xr2n p2dn p2d vssd vssd sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xr2p p2dn p2d vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u

* Hold phase 1 off for the non-overlap delay
xn2an n2a p2dn vssd vssd sg13_lv_nmos w=0.3u l=1.7u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn2ap n2a p2dn vddd vddd sg13_lv_pmos w=0.6u l=1.7u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn2bn f2 n2a vssd vssd sg13_lv_nmos w=0.3u l=1.7u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn2bp f2 n2a vddd vddd sg13_lv_pmos w=0.6u l=1.7u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Wire loads to the up-shifters
xw1 p1 vssd cparasitic c=5f
xw2 p1d vssd cparasitic c=5f
xw3 p2 vssd cparasitic c=5f
xw4 p2d vssd cparasitic c=5f
xw5 p1dn vssd cparasitic c=5f
xw6 p2dn vssd cparasitic c=5f

.ends phase_generator
