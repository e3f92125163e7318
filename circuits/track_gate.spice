* Tracking gate

* One stage's tracking phase splits into its input tracking and its test-tap
* tracking at VDDA, each with its complement:
*   track = phase & !tapen = NOR(phaseb, tapen), trackb = NAND(phase, tapenb),
*   taptrack = NOR(phaseb, tapenb), taptrackb = NAND(phase, tapen).
* tapen changes only while the phase is low (shared contract). The edge that opens
* the tracking switches, track falling and trackb rising, passes through one device
* driven by the shared phase, so the line follows the shared Phi1D or Phi2D by one
* gate delay. Pass gates from the phase in place of these gates coupled each phase
* edge through their open channels into the static enable lines, which their weak
* up-shifter let float 1.1 V beyond the rails.
.subckt track_gate phase phaseb tapen tapenb track trackb taptrack taptrackb vdda vssa

* Drive track low as phaseb rises
* 3u: the line carries up to 32 um of switch gate, 0.14 pF with its wire in stage 1;
* 6u lifted the line further above VDDA through its gate overlap as phaseb rose
xtrack_np track phaseb vssa vssa sg13_hv_nmos w=3u l=0.6u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u
* Hold track low under test: the line is static then
xtrack_ne track tapen vssa vssa sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
* Raise track as phaseb falls
* The phase device turns off as phaseb rises and gives its channel charge to the line:
* 6u lifted a stage-3 line 0.14 V above VDDA at fast_cold, 3u 0.09 V. The tracking
* starts on this edge, which the 45 ns of tracking leave time for.
xtrack_pe track_series tapen vdda vdda sg13_hv_pmos w=6u l=0.5u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u
xtrack_pp track phaseb track_series vdda sg13_hv_pmos w=3u l=0.5u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u

* Drive trackb high as phase falls
* 6u: the complement carries twice the true line's gate, in PMOS switches
xtrackb_pp trackb phase vdda vdda sg13_hv_pmos w=6u l=0.5u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u
* Hold trackb high under test
xtrackb_pe trackb tapenb vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
* Lower trackb as phase rises
* 1.5u for the phase device, whose channel charge drives the line below ground as it turns off
xtrackb_np trackb phase trackb_series vssa sg13_hv_nmos w=1.5u l=0.6u ng=1 as=0.6p ad=0.6p ps=3.8u pd=3.8u
xtrackb_ne trackb_series tapenb vssa vssa sg13_hv_nmos w=3u l=0.6u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u

* Drive taptrack in test
* 1u: the test-tap switches are of minimum size, 4 um of gate a slice
xtap_np taptrack phaseb vssa vssa sg13_hv_nmos w=1u l=0.6u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xtap_ne taptrack tapenb vssa vssa sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xtap_pe tap_series tapenb vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xtap_pp taptrack phaseb tap_series vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* Drive taptrackb in test
xtapb_pp taptrackb phase vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xtapb_pe taptrackb tapen vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xtapb_np taptrackb phase tapb_series vssa sg13_hv_nmos w=1u l=0.6u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xtapb_ne tapb_series tapen vssa vssa sg13_hv_nmos w=1u l=0.6u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

.ends track_gate
