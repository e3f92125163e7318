* VDDA to VDDD down-shifter

.subckt down_shifter in out vdda vddd vssa

* Input inverter on VDDA
* Makes a full-swing complement, so both edges switch near mid-rail of the input
* Small devices keep the load on the comparator output light
xm1 inb in vssa vssa sg13_hv_nmos w=0.6u l=0.6u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xm2 inb in vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* Level change to VDDD
* Pull the inner node down with the input and up from VDDD with the complement. An NMOS pull-up
* with its gate at VDDA passes the full VDDD and never more, so the lv gate below stays within
* VDDD. A PMOS from VDDD would turn on only once the input fell below 0.4 V, which cost 0.5 ns
* at slow_hot. N 1u outdrives the 0.6u pull-up while the complement is still high
xm3 middle in vssa vssa sg13_hv_nmos w=1u l=0.6u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xm4 vddd inb middle vssa sg13_hv_nmos w=0.6u l=0.6u ng=1 as=0.24p ad=0.24p ps=2u pd=2u

* Output inverter
* Restores the polarity with the drive of sg13g2_inv_1 (45 to 75 ps a stage in the lv delay table)
xm5 out middle vssa vssa sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xm6 out middle vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u

* Wire load of the route to the logic
xw1 out vssa cparasitic c=5f
.ends down_shifter
