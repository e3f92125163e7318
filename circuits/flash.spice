* Two-bit flash

.subckt flash inp inn tap2 vcm tap6 clk f1 f2 f3 vdda vddd vssa

* Threshold -Vref/2
* Each pair sits 250 mV off balance here, so L 1.2u keeps the threshold within its limit
xcomparator1 inp inn tap2 tap6 clk out1 out1n vdda vssa comparator lpair=1.2u
xshifter1 out1 f1 vdda vddd vssa down_shifter

* Threshold 0
xcomparator2 inp inn vcm vcm clk out2 out2n vdda vssa comparator
xshifter2 out2 f2 vdda vddd vssa down_shifter

* Threshold +Vref/2
xcomparator3 inp inn tap6 tap2 clk out3 out3n vdda vssa comparator lpair=1.2u
xshifter3 out3 f3 vdda vddd vssa down_shifter
.ends flash
