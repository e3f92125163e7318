* Static up-shifter, VDDD to VDDA

* For lines that change only while the converter is idle: each stage's test
* enable and the tap sign. The latch nodes drive their few gates directly, with
* no output stage and no keepers, and long pull-ups keep its current and area
* small. out is b, which is high while in is high; outb is a.
.subckt up_shifter_static in out outb vddd vdda vssa

* Complement the input at VDDD
* Sizes of the kit inverter
xin inb in vssa vssa sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xip inb in vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u

* Latch pull-downs
* L 0.6u, the rated length for VDDA across drain and source. 2u at VDDD's gate
* drive outdrive the 0.5/2 um pull-ups about 3:1, as 8u do the up-shifter's 0.5/0.5 um.
xna outb in vssa vssa sg13_hv_nmos w=2u l=0.6u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xnb out inb vssa vssa sg13_hv_nmos w=2u l=0.6u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u

* Cross-coupled pull-ups
* 0.5/2 um: the lines switch only while idle, so a released node may take tens
* of ns to rise into its gates
xpa outb out vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xpb out outb vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u

.ends up_shifter_static
