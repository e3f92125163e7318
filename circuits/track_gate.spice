* Tracking gate

* One stage's tracking phase splits into its input tracking and its test-tap
* tracking at VDDA: track = phase & !tapen, taptrack = phase & tapen, each with
* its complement. tapen changes only while the phase is low (shared contract),
* so each output is a transmission gate from the shared delayed phase, open or
* shut by the static tapen, and held off by its own device when shut. The line
* then follows the shared Phi1D or Phi2D through one pass gate and no logic stage.
* The edge that opens the tracking switches, track falling and trackb rising,
* passes through the large device of each gate, NMOS for track and PMOS for trackb.
.subckt track_gate phase phaseb tapen tapenb track trackb taptrack taptrackb vdda vssa

* Pass the phase to track in normal operation
* 6u/3u: the line carries up to 32 um of switch gate, 0.25 pF with its wire in
* stage 1, and the gate adds about 0.1 ns to the shared phase's fall at slow_hot
xtrack_n phase tapenb track vssa sg13_hv_nmos w=6u l=0.6u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u
xtrack_p phase tapen track vdda sg13_hv_pmos w=3u l=0.5u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u
* Hold track low under test: minimum size, as the line is static then
xtrack_off track tapen vssa vssa sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u

* Pass the phase's complement to trackb in normal operation
* 12u/3u: the complement carries twice the gate of the true line in PMOS switches
xtrackb_p phaseb tapen trackb vdda sg13_hv_pmos w=12u l=0.5u ng=1 as=4.8p ad=4.8p ps=24.8u pd=24.8u
xtrackb_n phaseb tapenb trackb vssa sg13_hv_nmos w=3u l=0.6u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u
* Hold trackb high under test
xtrackb_off trackb tapenb vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* Pass the phase to taptrack in test
* 1u/2u: the test-tap switches are of minimum size, 4 um of gate a slice
xtap_n phase tapen taptrack vssa sg13_hv_nmos w=1u l=0.6u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xtap_p phase tapenb taptrack vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xtap_off taptrack tapenb vssa vssa sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u

* Pass the phase's complement to taptrackb in test
xtapb_p phaseb tapenb taptrackb vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xtapb_n phaseb tapen taptrackb vssa sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xtapb_off taptrackb tapen vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

.ends track_gate
