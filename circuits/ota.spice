* Shared two-pair OTA

* Sizes below are for scale=1 (OTA1, 100 uA tail); scale=0.5 halves every width
* and current and the neutralization capacitors' area, which track the input
* devices' overlap. The CMFB capacitors and switches keep their sizes, since their
* ratio sets the common-mode accuracy at either scale. Densities and gm/ID are read
* from the hv gm/ID tables.
* The OTA holds no estimated wire loads, since OTA1 is drawn; the levels that stay
* schematic (core_back) load outp, outn and cmfb. The cascode nodes get no estimate:
* their own devices give them about 100 fF, against a few fF of wiring.
* The level above must tie cmfb to loadgate. They are two ports only so that the
* stability bench can open the common-mode loop between them.
.subckt ota inp1 inn1 inp2 inn2 en1 en2 outp outn vcm p1 p1b p2 p2b
+ vbn vbcp vbp cmfb loadgate vdda vssa params: scale=1

* tail
* gm/ID 10 at 3.1 uA/um, VDSAT 0.18 V; ten fingers of the bias reference's 3.2u device
xtail tail vbn vssa vssa sg13_hv_nmos w={32u*scale} l=0.6u ng={10*scale}
+ as={32*scale*0.4p} ad={32*scale*0.4p} ps={2*(32*scale+10*scale*0.4)*1u} pd={2*(32*scale+10*scale*0.4)*1u}

* embedded switches
* Rated length, since en swings the full VDDA; deep triode, about 15 mV at 100 uA
xsw1 s1 en1 tail vssa sg13_hv_nmos w={16u*scale} l=0.6u ng={2*scale}
+ as={16*scale*0.4p} ad={16*scale*0.4p} ps={2*(16*scale+2*scale*0.4)*1u} pd={2*(16*scale+2*scale*0.4)*1u}
xsw2 s2 en2 tail vssa sg13_hv_nmos w={16u*scale} l=0.6u ng={2*scale}
+ as={16*scale*0.4p} ad={16*scale*0.4p} ps={2*(16*scale+2*scale*0.4)*1u} pd={2*(16*scale+2*scale*0.4)*1u}

* input pairs
* gm/ID 13 at 1.4 uA/um: gm 0.6 mS against 0.26 mS needed; L 0.6u keeps Cgg near 45 fF for beta 0.4
xi1p xn inp1 s1 vssa sg13_hv_nmos w={32u*scale} l=0.6u ng={4*scale}
+ as={32*scale*0.4p} ad={32*scale*0.4p} ps={2*(32*scale+4*scale*0.4)*1u} pd={2*(32*scale+4*scale*0.4)*1u}
xi1n xp inn1 s1 vssa sg13_hv_nmos w={32u*scale} l=0.6u ng={4*scale}
+ as={32*scale*0.4p} ad={32*scale*0.4p} ps={2*(32*scale+4*scale*0.4)*1u} pd={2*(32*scale+4*scale*0.4)*1u}
xi2p xn inp2 s2 vssa sg13_hv_nmos w={32u*scale} l=0.6u ng={4*scale}
+ as={32*scale*0.4p} ad={32*scale*0.4p} ps={2*(32*scale+4*scale*0.4)*1u} pd={2*(32*scale+4*scale*0.4)*1u}
xi2n xp inn2 s2 vssa sg13_hv_nmos w={32u*scale} l=0.6u ng={4*scale}
+ as={32*scale*0.4p} ad={32*scale*0.4p} ps={2*(32*scale+4*scale*0.4)*1u} pd={2*(32*scale+4*scale*0.4)*1u}

* neutralization capacitors
* Cancel the input devices' gate-drain overlap, which couples each summing node to the
* cascode node that moves with the output (doc/failures/ota-cascode-coupling.md). Each
* gate gets a capacitor to the opposite cascode node, so the two charges cancel.
* 2.56u square is 10.2 fF; area follows scale, so OTA2 and OTA3 get 5.2 fF.
* Top plate on the gate: the bottom plate's parasitic then lands on the low-impedance
* cascode node, beside the junctions of four drains and a source, and not on the
* summing node, where it would lower the feedback factor.
xneutral1p inp1 xp cap_cmim w={2.56u*sqrt(scale)} l={2.56u*sqrt(scale)}
xneutral1n inn1 xn cap_cmim w={2.56u*sqrt(scale)} l={2.56u*sqrt(scale)}
xneutral2p inp2 xp cap_cmim w={2.56u*sqrt(scale)} l={2.56u*sqrt(scale)}
xneutral2n inn2 xn cap_cmim w={2.56u*sqrt(scale)} l={2.56u*sqrt(scale)}

* NMOS cascodes
* gm/ID 12 at 0.94 uA/um; L 1u for gm/gds near 70 at the 0.5 V it gets, which sets the DC gain
xcnn outn vbcn xn vssa sg13_hv_nmos w={48u*scale} l=1u ng={6*scale}
+ as={48*scale*0.4p} ad={48*scale*0.4p} ps={2*(48*scale+6*scale*0.4)*1u} pd={2*(48*scale+6*scale*0.4)*1u}
xcnp outp vbcn xp vssa sg13_hv_nmos w={48u*scale} l=1u ng={6*scale}
+ as={48*scale*0.4p} ad={48*scale*0.4p} ps={2*(48*scale+6*scale*0.4)*1u} pd={2*(48*scale+6*scale*0.4)*1u}

* NMOS cascode bias
* Hang the cascode gate one diode above the tail node. The input pair's VDS is then
* the diode's VGS less the cascode's (0.30 to 0.35 V), whatever the threshold; a bias from
* the shared network moved it from 0.27 to 0.54 V across corners.
* The PMOS gives a tenth of a load's current (4.7 uA), which returns through the tail;
* the diode is long and narrow so that it runs in strong inversion.
xcbp vbcn vbp vdda vdda sg13_hv_pmos w={4.2u*scale} l=0.5u ng=1
+ as={4.2*scale*0.4p} ad={4.2*scale*0.4p} ps={2*(4.2*scale+0.4)*1u} pd={2*(4.2*scale+0.4)*1u}
xcbn vbcn vbcn tail vssa sg13_hv_nmos w=1.4u l={4u/scale} ng=1 as=0.56p ad=0.56p ps=3.6u pd=3.6u

* PMOS cascodes
* gm/ID 11.5 at 0.63 uA/um; L 0.5u keeps the pole at the load drains high for the CM loop
xcpn outn vbcp yn vdda sg13_hv_pmos w={72u*scale} l=0.5u ng={8*scale}
+ as={72*scale*0.4p} ad={72*scale*0.4p} ps={2*(72*scale+8*scale*0.4)*1u} pd={2*(72*scale+8*scale*0.4)*1u}
xcpp outp vbcp yp vdda sg13_hv_pmos w={72u*scale} l=0.5u ng={8*scale}
+ as={72*scale*0.4p} ad={72*scale*0.4p} ps={2*(72*scale+8*scale*0.4)*1u} pd={2*(72*scale+8*scale*0.4)*1u}

* PMOS loads
* gm/ID 9 at 1.08 uA/um, VDSAT 0.18 V against the 0.38 V VDS that the cascode bias leaves
xldn yn loadgate vdda vdda sg13_hv_pmos w={42u*scale} l=0.5u ng={6*scale}
+ as={42*scale*0.4p} ad={42*scale*0.4p} ps={2*(42*scale+6*scale*0.4)*1u} pd={2*(42*scale+6*scale*0.4)*1u}
xldp yp loadgate vdda vdda sg13_hv_pmos w={42u*scale} l=0.5u ng={6*scale}
+ as={42*scale*0.4p} ad={42*scale*0.4p} ps={2*(42*scale+6*scale*0.4)*1u} pd={2*(42*scale+6*scale*0.4)*1u}

* CMFB sense capacitors
* 25 fF each; with the 50 fF of the refresh set that shares in the same phase they
* make 75 fF per side in either phase, against about 200 fF of load gates; the CM
* loop crosses at 42 to 77 MHz
xc1p outp cmfb cap_cmim w=4u l=4u
xc1n outn cmfb cap_cmim w=4u l=4u

* CMFB refresh capacitors
* Two sets, each charged to VCM - VBP in one phase and shared in the other, so that
* both phases see the same load and the loop is refreshed twice a period. Set a
* shares on phase 1, set b on phase 2. At 50 fF against the 25 fF sense capacitors
* each share removes two-thirds of the common-mode error.
xrefreshap aap abp cap_cmim w=5.75u l=5.75u
xrefreshan aan abn cap_cmim w=5.75u l=5.75u
xrefreshbp bap bbp cap_cmim w=5.75u l=5.75u
xrefreshbn ban bbn cap_cmim w=5.75u l=5.75u

* CMFB switches
* Narrow transmission gates of rated lengths. The channel charge that the switches
* leave on the refresh capacitors lands on the sense capacitors and moves the output
* common mode: 15 mV at 1 um and 6 mV at 0.5 um at fast_cold with VDDA 3.6 V.
* The gates on the CMFB and VBP side conduct mostly through their PMOS, since those
* nodes sit about 0.8 V below VDDA; their NMOS halves cancel the gate feedthrough.

* set a: share on phase 1
xsaapn aap p1 outp vssa sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xsaapp aap p1b outp vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xsaann aan p1 outn vssa sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xsaanp aan p1b outn vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xsabpn abp p1 cmfb vssa sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xsabpp abp p1b cmfb vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xsabnn abn p1 cmfb vssa sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xsabnp abn p1b cmfb vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u

* set a: refresh on phase 2
xraapn aap p2 vcm vssa sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xraapp aap p2b vcm vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xraann aan p2 vcm vssa sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xraanp aan p2b vcm vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xrabpn abp p2 vbp vssa sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xrabpp abp p2b vbp vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xrabnn abn p2 vbp vssa sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xrabnp abn p2b vbp vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u

* set b: share on phase 2
xsbapn bap p2 outp vssa sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xsbapp bap p2b outp vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xsbann ban p2 outn vssa sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xsbanp ban p2b outn vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xsbbpn bbp p2 cmfb vssa sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xsbbpp bbp p2b cmfb vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xsbbnn bbn p2 cmfb vssa sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xsbbnp bbn p2b cmfb vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u

* set b: refresh on phase 1
xrbapn bap p1 vcm vssa sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xrbapp bap p1b vcm vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xrbann ban p1 vcm vssa sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xrbanp ban p1b vcm vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xrbbpn bbp p1 vbp vssa sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xrbbpp bbp p1b vbp vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xrbbnn bbn p1 vbp vssa sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xrbbnp bbn p1b vbp vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u

.ends ota
