* DAC decode

* The plus request wins over the minus request, so at most one output is high
* even for the invalid comparator code (hi high, lo low) or with both force
* lines high. Transmission gates select the comparator or the forced code, and
* one pull-up network, open only during hold, feeds the three outputs:
* dp = hold & plus, dn = hold & !plus & minus, dz = hold & !plus & !minus.
* 29 transistors; the kit cells took 50.
.subckt dac_decode hi lo hold force fplus fminus dp dn dz vddd vssd

* Complement force and fminus
* Static test lines: sizes of the kit inverter
xforce_n not_force force vssd vssd sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xforce_p not_force force vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xfminus_n not_fminus fminus vssd vssd sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xfminus_p not_fminus fminus vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u

* Select the plus request
* plus = force ? fplus : hi. It drives 8 um of gate; 1u/1.5u keep hi to dp
* within the kit cells' delay at slow_hot.
xselect_hi_n hi not_force plus vssd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xselect_hi_p hi force plus vddd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xselect_fplus_n fplus force plus vssd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xselect_fplus_p fplus not_force plus vddd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* Select the minus request, inverted
* not_minus = force ? !fminus : lo
xselect_lo_n lo not_force not_minus vssd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xselect_lo_p lo force not_minus vddd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xselect_fminus_n not_fminus force not_minus vssd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xselect_fminus_p not_fminus not_force not_minus vddd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* Complement the requests and hold
* Each drives 5.5 um of gate, a fan-out of about two
xplus_n not_plus plus vssd vssd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xplus_p not_plus plus vddd vddd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xminus_n minus not_minus vssd vssd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminus_p minus not_minus vddd vddd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* 3 um of gate on the phase line, less than the 4.8 um of the kit cells before
xhold_n not_hold hold vssd vssd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_p not_hold hold vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Supply the outputs during hold
* Only one output is high at a time, so the three share one header.
* Each output drives 38 fF of up-shifter input. Header, plus and minus devices
* of 6u, 4u and 4u in series act as one PMOS of 1.5u, 1.3 times the lv delay
* table's inverter.
xheader supply not_hold vddd vddd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xminus_zero_supply minus_zero_supply plus supply vddd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Drive dp
xdp_p dp not_plus supply vddd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdp_n dp not_plus vssd vssd sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xdp_hold dp not_hold vssd vssd sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* Drive dn and dz
xdn_p dn not_minus minus_zero_supply vddd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdn_n dn not_minus vssd vssd sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xdz_p dz minus minus_zero_supply vddd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdz_n dz minus vssd vssd sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* Bridge dn and dz outside hold or on a plus request
* One of xdn_n and xdz_n is always on, so the bridge pulls both outputs low
* with two devices in place of four. Their falling edges take 0.1 ns longer.
xbridge_hold dn not_hold dz vssd sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xbridge_plus dn plus dz vssd sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

.ends dac_decode
