* Napel analog top

.subckt napel inp inn vrefp vrefn vcm ibias clk
+ hi1 hi2 hi3 hi4 hi5 hi6
+ lo1 lo2 lo3 lo4 lo5 lo6 f1 f2 f3
+ force1 force2 force3 force4 force5 force6
+ fplus1 fplus2 fplus3 fplus4 fplus5 fplus6
+ fminus1 fminus2 fminus3 fminus4 fminus5 fminus6
+ tapen1 tapen2 tapen3 tapen4 tapen5 tapen6 tapsign
+ vdda vssa vddd vssd vdda_clock vddd_clock

* bias and references
xbias ibias vbn vbcp vbp vdda vssa bias
xladder vrefp vrefn tap2 tap3 vcm tap5 tap6 vssa ladder
xstart vrefp vrefn tap2 tap3 vcm tap5 tap6 vdda vssa ladder_start

* phases at VDDD
* The phase generator and every shifter of phases and test lines take their
* supply from vdda_clock and vddd_clock, so that their power has its own branch.
xphase clk p1 p1d p2 p2d p1dn p2dn vddd_clock vssd phase_generator

* phases at VDDA
xup1 p1 p1h p1hb vddd_clock vdda_clock vssa up_shifter
xup2 p2 p2h p2hb vddd_clock vdda_clock vssa up_shifter
xup1d p1d p1dh p1dhb vddd_clock vdda_clock vssa up_shifter
xup2d p2d p2dh p2dhb vddd_clock vdda_clock vssa up_shifter
xupen1 p1dn en1 en1b vddd_clock vdda_clock vssa up_shifter
xupen2 p2dn en2 en2b vddd_clock vdda_clock vssa up_shifter

* phase wires across the six stages
xwp1h p1h vssa cparasitic c=60f
xwp1hb p1hb vssa cparasitic c=60f
xwp2h p2h vssa cparasitic c=60f
xwp2hb p2hb vssa cparasitic c=60f
xwp1dh p1dh vssa cparasitic c=60f
xwp1dhb p1dhb vssa cparasitic c=60f
xwp2dh p2dh vssa cparasitic c=60f
xwp2dhb p2dhb vssa cparasitic c=60f
xwen1 en1 vssa cparasitic c=60f
xwen2 en2 vssa cparasitic c=60f

* per-stage tracking lines
* Each stage tracks its input or, under test, the tap lines, on its own gated
* copy of the delayed phase at VDDA: odd stages Phi1D, even stages Phi2D. The
* shared Phi1D and Phi2D remain the other parity's hold. Each stage's test
* enable changes only while idle, so a static up-shifter lifts it.
xen1 tapen1 tapen1h tapen1hb vddd_clock vdda_clock vssa up_shifter_static
xtg1 p1dh p1dhb tapen1h tapen1hb tr1h tr1hb tt1h tt1hb vdda_clock vssa track_gate
xen2 tapen2 tapen2h tapen2hb vddd_clock vdda_clock vssa up_shifter_static
xtg2 p2dh p2dhb tapen2h tapen2hb tr2h tr2hb tt2h tt2hb vdda_clock vssa track_gate
xen3 tapen3 tapen3h tapen3hb vddd_clock vdda_clock vssa up_shifter_static
xtg3 p1dh p1dhb tapen3h tapen3hb tr3h tr3hb tt3h tt3hb vdda_clock vssa track_gate
xen4 tapen4 tapen4h tapen4hb vddd_clock vdda_clock vssa up_shifter_static
xtg4 p2dh p2dhb tapen4h tapen4hb tr4h tr4hb tt4h tt4hb vdda_clock vssa track_gate
xen5 tapen5 tapen5h tapen5hb vddd_clock vdda_clock vssa up_shifter_static
xtg5 p1dh p1dhb tapen5h tapen5hb tr5h tr5hb tt5h tt5hb vdda_clock vssa track_gate
xen6 tapen6 tapen6h tapen6hb vddd_clock vdda_clock vssa up_shifter_static
xtg6 p2dh p2dhb tapen6h tapen6hb tr6h tr6hb tt6h tt6hb vdda_clock vssa track_gate

* tracking wires of one stage
xwtr1h tr1h vssa cparasitic c=20f
xwtr1hb tr1hb vssa cparasitic c=20f
xwtt1h tt1h vssa cparasitic c=20f
xwtt1hb tt1hb vssa cparasitic c=20f
xwtr2h tr2h vssa cparasitic c=20f
xwtr2hb tr2hb vssa cparasitic c=20f
xwtt2h tt2h vssa cparasitic c=20f
xwtt2hb tt2hb vssa cparasitic c=20f
xwtr3h tr3h vssa cparasitic c=20f
xwtr3hb tr3hb vssa cparasitic c=20f
xwtt3h tt3h vssa cparasitic c=20f
xwtt3hb tt3hb vssa cparasitic c=20f
xwtr4h tr4h vssa cparasitic c=20f
xwtr4hb tr4hb vssa cparasitic c=20f
xwtt4h tt4h vssa cparasitic c=20f
xwtt4hb tt4hb vssa cparasitic c=20f
xwtr5h tr5h vssa cparasitic c=20f
xwtr5hb tr5hb vssa cparasitic c=20f
xwtt5h tt5h vssa cparasitic c=20f
xwtt5hb tt5hb vssa cparasitic c=20f
xwtr6h tr6h vssa cparasitic c=20f
xwtr6hb tr6hb vssa cparasitic c=20f
xwtt6h tt6h vssa cparasitic c=20f
xwtt6hb tt6hb vssa cparasitic c=20f

* test tap lines
xupsign tapsign signh signhb vddd_clock vdda_clock vssa up_shifter_static
xtapsel tap5 tap3 signh signhb tapp tapn vdda vssa tap_select
xwtapp tapp vssa cparasitic c=60f
xwtapn tapn vssa cparasitic c=60f

* comparator strobes
* Each sub-ADC latches once the stage that samples its input node has opened its
* top plates, so no kickback reaches an open sample (doc/failures/comparator-latch-edge.md).
xstrobe1 p1h strobe1 vdda vssa strobe
xstrobe2 p2h strobe2 vdda vssa strobe
xstrobe3 p1h strobe3 vdda vssa strobe
xstrobe4 p2h strobe4 vdda vssa strobe
xstrobe5 p1h strobe5 vdda vssa strobe
xstrobe6 p2h strobe6 vdda vssa strobe
xstrobef p1h strobef vdda vssa strobe

* core pairs
xcore1 inp inn o1p o1n vrefp vrefn vcm p1h p1hb p2h p2hb p1dh p1dhb p2dh p2dhb en1 en2
+ tr1h tr1hb tt1h tt1hb tr2h tr2hb tt2h tt2hb tapp tapn
+ dp1h dp1hb dn1h dn1hb dz1h dz1hb dp2h dp2hb dn2h dn2hb dz2h dz2hb vbn vbcp vbp vdda vssa core_front
* output wires of the drawn front pair to the next pair and the comparators
xwo1p o1p vssa cparasitic c=20f
xwo1n o1n vssa cparasitic c=20f
xcore2 o1p o1n o2p o2n vrefp vrefn vcm p1h p1hb p2h p2hb p1dh p1dhb p2dh p2dhb en1 en2
+ tr3h tr3hb tt3h tt3hb tr4h tr4hb tt4h tt4hb tapp tapn
+ dp3h dp3hb dn3h dn3hb dz3h dz3hb dp4h dp4hb dn4h dn4hb dz4h dz4hb vbn vbcp vbp vdda vssa core_back
xcore3 o2p o2n o3p o3n vrefp vrefn vcm p1h p1hb p2h p2hb p1dh p1dhb p2dh p2dhb en1 en2
+ tr5h tr5hb tt5h tt5hb tr6h tr6hb tt6h tt6hb tapp tapn
+ dp5h dp5hb dn5h dn5hb dz5h dz5hb dp6h dp6hb dn6h dn6hb dz6h dz6hb vbn vbcp vbp vdda vssa core_back

* stage 1 sub-ADC at +-Vref/4, latched after Phi1 falls
xch1 inp inn tap5 tap3 strobe1 ch1 chb1 vdda vssa comparator
xcl1 inp inn tap3 tap5 strobe1 cl1 clb1 vdda vssa comparator
xdh1 ch1 hi1 vdda vddd vssa down_shifter
xdl1 cl1 lo1 vdda vddd vssa down_shifter
xdec1 hi1 lo1 p2d force1 fplus1 fminus1 dp1 dn1 dz1 vddd vssd dac_decode
xudp1 dp1 dp1h dp1hb vddd vdda vssa up_shifter_dac
xudn1 dn1 dn1h dn1hb vddd vdda vssa up_shifter_dac
xudz1 dz1 dz1h dz1hb vddd vdda vssa up_shifter_dac

* stage 2 sub-ADC at +-Vref/4, latched after Phi2 falls
xch2 o1p o1n tap5 tap3 strobe2 ch2 chb2 vdda vssa comparator
xcl2 o1p o1n tap3 tap5 strobe2 cl2 clb2 vdda vssa comparator
xdh2 ch2 hi2 vdda vddd vssa down_shifter
xdl2 cl2 lo2 vdda vddd vssa down_shifter
xdec2 hi2 lo2 p1d force2 fplus2 fminus2 dp2 dn2 dz2 vddd vssd dac_decode
xudp2 dp2 dp2h dp2hb vddd vdda vssa up_shifter_dac
xudn2 dn2 dn2h dn2hb vddd vdda vssa up_shifter_dac
xudz2 dz2 dz2h dz2hb vddd vdda vssa up_shifter_dac

* stage 3 sub-ADC at +-Vref/4, latched after Phi1 falls
xch3 o1p o1n tap5 tap3 strobe3 ch3 chb3 vdda vssa comparator
xcl3 o1p o1n tap3 tap5 strobe3 cl3 clb3 vdda vssa comparator
xdh3 ch3 hi3 vdda vddd vssa down_shifter
xdl3 cl3 lo3 vdda vddd vssa down_shifter
xdec3 hi3 lo3 p2d force3 fplus3 fminus3 dp3 dn3 dz3 vddd vssd dac_decode
xudp3 dp3 dp3h dp3hb vddd vdda vssa up_shifter_dac
xudn3 dn3 dn3h dn3hb vddd vdda vssa up_shifter_dac
xudz3 dz3 dz3h dz3hb vddd vdda vssa up_shifter_dac

* stage 4 sub-ADC at +-Vref/4, latched after Phi2 falls
xch4 o2p o2n tap5 tap3 strobe4 ch4 chb4 vdda vssa comparator
xcl4 o2p o2n tap3 tap5 strobe4 cl4 clb4 vdda vssa comparator
xdh4 ch4 hi4 vdda vddd vssa down_shifter
xdl4 cl4 lo4 vdda vddd vssa down_shifter
xdec4 hi4 lo4 p1d force4 fplus4 fminus4 dp4 dn4 dz4 vddd vssd dac_decode
xudp4 dp4 dp4h dp4hb vddd vdda vssa up_shifter_dac
xudn4 dn4 dn4h dn4hb vddd vdda vssa up_shifter_dac
xudz4 dz4 dz4h dz4hb vddd vdda vssa up_shifter_dac

* stage 5 sub-ADC at +-Vref/4, latched after Phi1 falls
xch5 o2p o2n tap5 tap3 strobe5 ch5 chb5 vdda vssa comparator
xcl5 o2p o2n tap3 tap5 strobe5 cl5 clb5 vdda vssa comparator
xdh5 ch5 hi5 vdda vddd vssa down_shifter
xdl5 cl5 lo5 vdda vddd vssa down_shifter
xdec5 hi5 lo5 p2d force5 fplus5 fminus5 dp5 dn5 dz5 vddd vssd dac_decode
xudp5 dp5 dp5h dp5hb vddd vdda vssa up_shifter_dac
xudn5 dn5 dn5h dn5hb vddd vdda vssa up_shifter_dac
xudz5 dz5 dz5h dz5hb vddd vdda vssa up_shifter_dac

* stage 6 sub-ADC at +-Vref/4, latched after Phi2 falls
xch6 o3p o3n tap5 tap3 strobe6 ch6 chb6 vdda vssa comparator
xcl6 o3p o3n tap3 tap5 strobe6 cl6 clb6 vdda vssa comparator
xdh6 ch6 hi6 vdda vddd vssa down_shifter
xdl6 cl6 lo6 vdda vddd vssa down_shifter
xdec6 hi6 lo6 p1d force6 fplus6 fminus6 dp6 dn6 dz6 vddd vssd dac_decode
xudp6 dp6 dp6h dp6hb vddd vdda vssa up_shifter_dac
xudn6 dn6 dn6h dn6hb vddd vdda vssa up_shifter_dac
xudz6 dz6 dz6h dz6hb vddd vdda vssa up_shifter_dac

* 2-bit flash on stage 6's residue, latched after Phi1 falls
xflash o3p o3n tap2 vcm tap6 strobef f1 f2 f3 vdda vddd vssa flash
.ends napel
