* DAC decode

* The plus request wins over the minus request, so at most one output is high
* even for the invalid comparator code (hi high, lo low) or with both force
* lines high. Needs the kit's standard cells, which the bench includes.
.subckt dac_decode hi lo hold force fplus fminus dp dn dz vddd vssd

* Select the comparator code or the forced code
xfm fminusb fminus vddd vssd sg13g2_inv_1
xmp plus hi fplus force vddd vssd sg13g2_mux2_1
xmm minusb lo fminusb force vddd vssd sg13g2_mux2_1

* Complement the plus request and hold
xpb plusb plus vddd vssd sg13g2_inv_1
xhb holdb hold vddd vssd sg13g2_inv_1

* Decode during hold
xdp dp hold plus vddd vssd sg13g2_and2_1
xdn dn holdb plus minusb vddd vssd sg13g2_nor3_1
xdz dz hold plusb minusb vddd vssd sg13g2_and3_1

.ends dac_decode
