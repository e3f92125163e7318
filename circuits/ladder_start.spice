* Reference ladder power-up path

* For 0.37 to 0.70 us after a 200 ns supply ramp, a ladder of one eighth the main
* ladder's resistance drives the five decoupled taps through transmission gates. This
* pulls VCM out of the switch junctions' clamp, which holds it a diode above VDDA early
* in the ramp, far faster than the main ladder's 0.39 us slowest mode. Its current is
* broken at the middle by two equal switches, so that VCM sits at the exact midpoint,
* and the antisymmetric error that the switches leave on the outer taps decays through
* the main ladder's faster modes. In normal operation the path draws no current and
* only the main ladder loads the references.
.subckt ladder_start vrefp vrefn tap2 tap3 vcm tap5 tap6 vdda vssa

* Power-on timer
* About 1.2 us from rppd and MIM, whose spread and temperature coefficient are far below
* rhigh's; start falls 0.37 to 0.70 us after the end of a 200 ns ramp. Once ready has
* reached VDDA, the timer draws no current.
xtimer vdda ready vssa rppd w=0.5u l=460u
xready ready vssa cap_cmim w=58u l=58u

* Start pulse
* Long first inverter, as its input moves slowly and would otherwise draw crowbar current
xi1n early ready vssa vssa sg13_hv_nmos w=0.5u l=2u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xi1p early ready vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xi2n startb early vssa vssa sg13_hv_nmos w=2u l=0.6u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xi2p startb early vdda vdda sg13_hv_pmos w=5u l=0.5u ng=1 as=2p ad=2p ps=10.8u pd=10.8u
xi3n start startb vssa vssa sg13_hv_nmos w=2u l=0.6u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xi3p start startb vdda vdda sg13_hv_pmos w=5u l=0.5u ng=1 as=2p ad=2p ps=10.8u pd=10.8u
* Delay the middle switches by two stages, so the tap switches open first and the middle
* switches' charge stays on the floating fast ladder instead of reaching the taps
xi4n holdb start vssa vssa sg13_hv_nmos w=2u l=0.6u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xi4p holdb start vdda vdda sg13_hv_pmos w=5u l=0.5u ng=1 as=2p ad=2p ps=10.8u pd=10.8u
xi5n hold holdb vssa vssa sg13_hv_nmos w=2u l=0.6u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xi5p hold holdb vdda vdda sg13_hv_pmos w=5u l=0.5u ng=1 as=2p ad=2p ps=10.8u pd=10.8u

* Fast ladder
* 3 squares of rppd a segment, 0.79 kohm typical, one eighth of the main ladder's, so the
* path's slowest mode is about 50 ns. It draws about 80 uA from the references while on.
xf1 vrefn fast1 vssa rppd w=4u l=12u
xf2 fast1 fast2 vssa rppd w=4u l=12u
xf3 fast2 fast3 vssa rppd w=4u l=12u
xf4 fast3 lower vssa rppd w=4u l=12u
xf5 upper fast5 vssa rppd w=4u l=12u
xf6 fast5 fast6 vssa rppd w=4u l=12u
xf7 fast6 fast7 vssa rppd w=4u l=12u
xf8 fast7 vrefp vssa rppd w=4u l=12u

* Middle switches
* 80u and 160u keep the antisymmetric error on the outer taps near 5 mV at slow_cold.
xlowern lower hold fast4 vssa sg13_hv_nmos w=80u l=0.6u ng=8 as=32p ad=32p ps=166.4u pd=166.4u
xlowerp lower holdb fast4 vdda sg13_hv_pmos w=160u l=0.5u ng=16 as=64p ad=64p ps=332.8u pd=332.8u
xuppern upper hold fast4 vssa sg13_hv_nmos w=80u l=0.6u ng=8 as=32p ad=32p ps=166.4u pd=166.4u
xupperp upper holdb fast4 vdda sg13_hv_pmos w=160u l=0.5u ng=16 as=64p ad=64p ps=332.8u pd=332.8u

* Tap switches
* The PMOS carries most of the current at taps near 1.5 V; its width sets about 40 ns with
* the tap's 10 pF
xs2n tap2 start fast2 vssa sg13_hv_nmos w=10u l=0.6u ng=1 as=4p ad=4p ps=20.8u pd=20.8u
xs2p tap2 startb fast2 vdda sg13_hv_pmos w=20u l=0.5u ng=1 as=8p ad=8p ps=40.8u pd=40.8u
xs3n tap3 start fast3 vssa sg13_hv_nmos w=10u l=0.6u ng=1 as=4p ad=4p ps=20.8u pd=20.8u
xs3p tap3 startb fast3 vdda sg13_hv_pmos w=20u l=0.5u ng=1 as=8p ad=8p ps=40.8u pd=40.8u
xs4n vcm start fast4 vssa sg13_hv_nmos w=10u l=0.6u ng=1 as=4p ad=4p ps=20.8u pd=20.8u
xs4p vcm startb fast4 vdda sg13_hv_pmos w=20u l=0.5u ng=1 as=8p ad=8p ps=40.8u pd=40.8u
xs5n tap5 start fast5 vssa sg13_hv_nmos w=10u l=0.6u ng=1 as=4p ad=4p ps=20.8u pd=20.8u
xs5p tap5 startb fast5 vdda sg13_hv_pmos w=20u l=0.5u ng=1 as=8p ad=8p ps=40.8u pd=40.8u
xs6n tap6 start fast6 vssa sg13_hv_nmos w=10u l=0.6u ng=1 as=4p ad=4p ps=20.8u pd=20.8u
xs6p tap6 startb fast6 vdda sg13_hv_pmos w=20u l=0.5u ng=1 as=8p ad=8p ps=40.8u pd=40.8u
.ends ladder_start
