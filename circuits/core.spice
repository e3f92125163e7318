* Core pairs

* Two stages sharing one OTA. The odd stage samples on Phi1 and holds on Phi2,
* the even stage the reverse, so the OTA amplifies in both phases. The even
* stage's input is the OTA output itself. core_front is stages 1 and 2 (two
* slices per stage, OTA1); core_back is stages 3 and 4 or 5 and 6 (one slice
* per stage, OTA2 or OTA3 at half width).

.subckt core_front inp inn outp outn vrefp vrefn vcm p1 p1b p2 p2b p1d p1db p2d p2db en1 en2
+ odp odpb odn odnb odz odzb edp edpb edn ednb edz edzb vbn vbcp vbp vdda vssa

* shared OTA, scale 1; the summing nodes cross to the opposite inputs for negative
* feedback, and the CMFB node drives the load gates
xota son sop sen sep en1 en2 outp outn vcm p1 p1b p2 p2b
+ vbn vbcp vbp cmfb cmfb vdda vssa ota scale=1

* odd stage: reset on Phi1, track on Phi1D, hold on Phi2D
* Widen the input-tracking switches of stage 1, which follow the moving input.
* Widen its reset switches too: their resistance sets how far the summing node lags
* the input. PMOS 8u keeps the lag near 0.3 ns at slow_cold, where the NMOS cannot
* turn on. NMOS 2u: 4u stepped the summing nodes' common mode by a further 37 mV at
* fast_cold as the switches open, where the lag is short anyway.
xodd1 inp inn sop son outp outn vrefp vrefn vcm
+ p1 p1b p1d p1db p2d p2db odp odpb odn odnb odz odzb vdda vssa mdac wsn=4 wsp=8 wln=2 wlp=4 wrn=2 wrp=8
xodd2 inp inn sop son outp outn vrefp vrefn vcm
+ p1 p1b p1d p1db p2d p2db odp odpb odn odnb odz odzb vdda vssa mdac wsn=4 wsp=8 wln=2 wlp=4 wrn=2 wrp=8

* even stage: reset on Phi2, track on Phi2D, hold on Phi1D
xeven1 outp outn sep sen outp outn vrefp vrefn vcm
+ p2 p2b p2d p2db p1d p1db edp edpb edn ednb edz edzb vdda vssa mdac wsn=2 wsp=4 wln=2 wlp=4 wrn=1 wrp=2
xeven2 outp outn sep sen outp outn vrefp vrefn vcm
+ p2 p2b p2d p2db p1d p1db edp edpb edn ednb edz edzb vdda vssa mdac wsn=2 wsp=4 wln=2 wlp=4 wrn=1 wrp=2

* output wires to the next pair and the comparators
xwop outp vssa cparasitic c=20f
xwon outn vssa cparasitic c=20f
.ends core_front

.subckt core_back inp inn outp outn vrefp vrefn vcm p1 p1b p2 p2b p1d p1db p2d p2db en1 en2
+ odp odpb odn odnb odz odzb edp edpb edn ednb edz edzb vbn vbcp vbp vdda vssa

* shared OTA, scale 0.5; the summing nodes cross to the opposite inputs for negative
* feedback, and the CMFB node drives the load gates
xota son sop sen sep en1 en2 outp outn vcm p1 p1b p2 p2b
+ vbn vbcp vbp cmfb cmfb vdda vssa ota scale=0.5

* odd stage: reset on Phi1, track on Phi1D, hold on Phi2D
xodd1 inp inn sop son outp outn vrefp vrefn vcm
+ p1 p1b p1d p1db p2d p2db odp odpb odn odnb odz odzb vdda vssa mdac wsn=2 wsp=4 wln=2 wlp=4 wrn=1 wrp=2

* even stage: reset on Phi2, track on Phi2D, hold on Phi1D
xeven1 outp outn sep sen outp outn vrefp vrefn vcm
+ p2 p2b p2d p2db p1d p1db edp edpb edn ednb edz edzb vdda vssa mdac wsn=2 wsp=4 wln=2 wlp=4 wrn=1 wrp=2

* output wires to the next pair and the comparators
xwop outp vssa cparasitic c=20f
xwon outn vssa cparasitic c=20f
.ends core_back
