* Static up-shifter, VDDD to VDDA

* For lines that change only while the converter is idle: each stage's test
* enable and the tap sign. The latch nodes drive their few gates directly, with
* no output stage and no keepers. out is high while in is high.
.subckt up_shifter_static in out outb vddd vdda vssa

* Complement the input at VDDD
* Sizes of the kit inverter
xin inb in vssa vssa sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xip inb in vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u

* Latch pull-downs
* L 0.6u, the rated length for VDDA across drain and source. 4u at VDDD's gate
* drive outdrive the 0.5/1 um pull-ups about 2:1, as 8u do the up-shifter's 0.5/0.5 um.
* The low output also holds the track gates' enable gates against the phase edges.
xna outb in vssa vssa sg13_hv_nmos w=4u l=0.6u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xnb out inb vssa vssa sg13_hv_nmos w=4u l=0.6u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u

* Cross-coupled pull-ups
* 0.5/1 um: the lines switch only while idle, so a released node may take ns to
* rise into its gates. The high output holds the track gates' enable gates against
* the phase edges: 0.5/2 um let them rise 0.11 V above VDDA at fast_cold.
xpa outb out vdda vdda sg13_hv_pmos w=0.5u l=1u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xpb out outb vdda vdda sg13_hv_pmos w=0.5u l=1u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u

.ends up_shifter_static
