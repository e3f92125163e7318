First-stage gain from two DC inputs
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/circuits/core.spice

* KLU at reltol 1e-3 gives the figure within 0.003% of the default solver at 1e-4, in
* less than half the time; reltol 1.5e-3 moves it by at most a further 0.002% and saves
* another seventh. The sign-off runs this deck 400 times, so its length sets much of
* the sign-off's run time.
* KLU found no operating point for 2 of the 400 mismatch decks (tt sample 29): it
* reported a singular matrix at once and every node went to NaN. A 1e15 ohm shunt on
* every node lets it find one, and moved that deck's figure by 0.0002% against the
* default solver (runs/sampled.md).
.options method=gear reltol=1.5e-3 klu rshunt=1e15

* Phase driver at VDDA
* The phase generator and its up-shifters would take about 20 CPU-s a run here, so each
* VDDA phase comes from an hv inverter at the rated lengths, sized like the up-shifter's
* last stage, into the counted load of its net that the bench leaves out.
.subckt phase_driver in out vdda vssa params: load=60f
xn out in vssa vssa sg13_hv_nmos w=7.2u l=0.6u ng=1 as=2.88p ad=2.88p ps=15.2u pd=15.2u
xp out in vdda vdda sg13_hv_pmos w=18u l=0.5u ng=1 as=7.2p ad=7.2p ps=36.8u pd=36.8u
xw out vssa cparasitic c={load}
.ends phase_driver

* DAC line driver at VDDA, sized like the DAC up-shifter's output stage
.subckt dac_driver in out vdda vssa
xn out in vssa vssa sg13_hv_nmos w=4u l=0.6u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xp out in vdda vdda sg13_hv_pmos w=11u l=0.5u ng=1 as=4.4p ad=4.4p ps=22.8u pd=22.8u
.ends dac_driver

* Supplies on from the start
* The start-up row shows the supply ramp. Here the operating point starts every
* block settled, so the first measured hold can follow a single sample.
* vstim feeds only the bench's own drivers, so vddd carries the blocks' current alone
vdda vdda 0 dc {vdd}
vddd vddd 0 dc {vddd}
vstim stim 0 dc {vddd}
ibias vdda ibias dc 10u

* References through 50 ohm, common mode from the ladder
vrefp referencep 0 1.75
vrefn referencen 0 1.25
rrefp referencep vrefp 50
rrefn referencen vrefn 50
xladder vrefp vrefn tap2 tap3 vcm tap5 tap6 0 ladder

* Settled start of the nodes that no switch defines at time zero
* The operating point holds the OTA outputs at their common mode and the CMFB node
* at VBP, which sits 0.77 to 0.90 V below VDDA across the corners, and stage 2's
* summing nodes where its hold leaves them. The CMFB refresh removes the rest of the
* error within the first period. Started from a supply ramp, the output common mode
* needed three periods to settle.
.ic v(outp)=1.52 v(outn)=1.52 v(xcore.cmfb)={vdd - 0.78}
.ic v(xcore.sep)=1.46 v(xcore.sen)=1.46

* Stage-1 input through 50 ohm
* +100 mV for the samples taken at 51.5 and 151.5 ns, -100 mV for the one at 251.5 ns.
* The first sample only sets stage 2's residue ahead of the first measured hold, so
* both measured holds start from the same stage-2 residue, and the share of the
* sharing stage's residue that leaks into a hold cancels in the gain.
.param vin=0.1
vinp inpsrc 0 pwl(0 {1.5 + vin/2} 175n {1.5 + vin/2} 176n {1.5 - vin/2})
vinn innsrc 0 pwl(0 {1.5 - vin/2} 175n {1.5 - vin/2} 176n {1.5 + vin/2})
rinp inpsrc inp 50
rinn innsrc inn 50

* Phases at VDDA
* Timing of the phase generator at tt for a CLK that rises at 100 ns * k:
* Phi1 3.5 to 51.5 ns, Phi1D 4.4 to 52.6 ns, Phi2 53.6 to 101.5 ns, Phi2D 54.5 to 102.6 ns,
* each pair enable low from 0.3 ns after its delayed phase rises until 0.3 ns after it falls.
* Each source gives the complement of its net, which a driver inverts.
* Phi1 and Phi1D are on from time zero, so that stage 1's reset and tracking switches
* and the CMFB switches of phase 1 define their nodes at the operating point.
vsp1 sp1 0 pulse(0 {vdd} 51.5n 0.3n 0.3n 51.7n 100n)
vsp1b sp1b 0 pulse({vdd} 0 51.5n 0.3n 0.3n 51.7n 100n)
vsp1d sp1d 0 pulse(0 {vdd} 52.6n 0.3n 0.3n 51.5n 100n)
vsp1db sp1db 0 pulse({vdd} 0 52.6n 0.3n 0.3n 51.5n 100n)
vsp2 sp2 0 pulse({vdd} 0 53.6n 0.3n 0.3n 47.6n 100n)
vsp2b sp2b 0 pulse(0 {vdd} 53.6n 0.3n 0.3n 47.6n 100n)
vsp2d sp2d 0 pulse({vdd} 0 54.5n 0.3n 0.3n 47.8n 100n)
vsp2db sp2db 0 pulse(0 {vdd} 54.5n 0.3n 0.3n 47.8n 100n)
vsen1 sen1 0 pulse(0 {vdd} 4.7n 0.3n 0.3n 47.9n 100n)
vsen2 sen2 0 pulse(0 {vdd} 54.8n 0.3n 0.3n 47.8n 100n)

* Phase loads
* Each net carries the counted load beyond the front pair (runs/phase_loads.md): the gates
* of the other pairs, the strobes and the track gates of stages 3 to 6, and the schematic
* wire. Stages 1 and 2 track on the shared delayed phases here, so Phi1D and Phi2D and
* their complements also carry their own stage's track gate and its line's 20 fF of wire.
xdp1 sp1 phi1 vdda 0 phase_driver load=144f
xdp1b sp1b phi1b vdda 0 phase_driver load=94f
xdp1d sp1d phi1d vdda 0 phase_driver load=168f
xdp1db sp1db phi1db vdda 0 phase_driver load=174f
xdp2 sp2 phi2 vdda 0 phase_driver load=132f
xdp2b sp2b phi2b vdda 0 phase_driver load=94f
xdp2d sp2d phi2d vdda 0 phase_driver load=168f
xdp2db sp2db phi2db vdda 0 phase_driver load=174f
xden1 sen1 en1 vdda 0 phase_driver load=105f
xden2 sen2 en2 vdda 0 phase_driver load=105f

* Stage-1 hold at VDDD through a kit inverter, 0.4 ns ahead of Phi2D as at the up-shifter
vshold shold 0 pulse({vddd} 0 54.1n 0.2n 0.2n 47.9n 100n)
xhold hold1 shold stim 0 sg13g2_inv_1

* Stage-1 code 0 through kit buffers, the decoder and its up-shifters
* The comparator inputs of the decoder sit at ground, since the force input masks them.
vhigh highsrc 0 {vddd}
vlow lowsrc 0 0
xbf1 force1 highsrc stim 0 sg13g2_buf_1
xbp1 fplus1 lowsrc stim 0 sg13g2_buf_1
xbm1 fminus1 lowsrc stim 0 sg13g2_buf_1
xdec1 0 0 hold1 force1 fplus1 fminus1 dp1 dn1 dz1 vddd 0 dac_decode
xudp1 dp1 odp odpb vddd vdda 0 up_shifter_dac
xudn1 dn1 odn odnb vddd vdda 0 up_shifter_dac
xudz1 dz1 odz odzb vddd vdda 0 up_shifter_dac

* Stage-2 code 0 from drivers
* Only stage 1's code enters the figure. Stage 2 shorts its Cs in its hold, 1.2 ns
* after Phi1D like the decoder, and its +1 and -1 switches stay off. The short is on
* from time zero, so that it defines stage 2's Cs at the operating point.
vsz2 sz2 0 pulse(0 {vdd} 53.8n 0.3n 0.3n 51.5n 100n)
vsz2b sz2b 0 pulse({vdd} 0 53.8n 0.3n 0.3n 51.5n 100n)
* Stage 2's DAC lines carry only its own switches, which the core holds
xdz2 sz2 edz vdda 0 dac_driver
xdz2b sz2b edzb vdda 0 dac_driver

* Bias and the core pair
* Stage 3 and the comparators on the OTA output are left out. Stage 3 samples on Phi1
* only, and the comparators add a few tens of fF, which slows a hold but does not move
* its settled residue. The settling and crosstalk benches carry both.
xbias ibias vbn vbcp vbp vdda 0 bias
* Both stages track on the shared delayed phases, and their test-tap switches stay off
* with the tap lines on the ladder taps.
xcore inp inn outp outn vrefp vrefn vcm phi1 phi1b phi2 phi2b phi1d phi1db phi2d phi2db en1 en2
+ phi1d phi1db 0 vdda phi2d phi2db 0 vdda tap5 tap3
+ odp odpb odn odnb odz odzb 0 vdda 0 vdda edz edzb vbn vbcp vbp vdda 0 core_front

* output wires to the next pair and the comparators, which the level above draws
xwop outp 0 cparasitic c=20f
xwon outn 0 cparasitic c=20f

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) v(phi1) v(phi2) v(phi2b) v(vdda) v(vcm)
echo "gain: settled start, one sample for stage 2, then +100 mV and -100 mV"
* Cap steps at 2 ns; 5 ns moved the figure by 0.03%
tran 2n 303n 0 2n
let residue = v(outp) - v(outn)
let input = v(inp) - v(inn)
let va = v(vdda)[length(v(vdda)) - 1]
let top = 0.9 * va
let bottom = 0.1 * va
let middle = 0.5 * va

* Mark every measure as missing until it runs
* Measures write to /dev/null, because every "name = number" line is a figure.
foreach name sample_a sample_b end_a end_b lead_a lead_b
  let $name = -1
end
let residue_a = 1e3
let residue_b = 1e3
let input_a = 1e3
let input_b = 1e3
let vcm_b = -1

* Find the sampling instants, where Phi1 falls
meas tran sample_a when v(phi1)=middle fall=1 td=140n > /dev/null
meas tran sample_b when v(phi1)=middle fall=1 td=240n > /dev/null
meas tran input_a find input at=$&sample_a > /dev/null
meas tran input_b find input at=$&sample_b > /dev/null

* Read each residue just before Phi2 starts to fall
* The CMFB share and stage-2 reset switches kick the output as Phi2 falls, and on the
* chip the up-shifter's complement leads by about 0.4 ns. The residue is read 0.5 ns
* ahead of whichever of Phi2 and its complement moves first.
meas tran end_a when v(phi2)=top fall=1 td=190n > /dev/null
meas tran end_b when v(phi2)=top fall=1 td=290n > /dev/null
meas tran lead_a when v(phi2b)=bottom rise=1 td=190n > /dev/null
meas tran lead_b when v(phi2b)=bottom rise=1 td=290n > /dev/null
let read_a = end_a - 0.5n
if lead_a lt end_a
  let read_a = lead_a - 0.5n
end
let read_b = end_b - 0.5n
if lead_b lt end_b
  let read_b = lead_b - 0.5n
end
meas tran residue_a find residue at=$&read_a > /dev/null
meas tran residue_b find residue at=$&read_b > /dev/null
meas tran vcm_b find v(vcm) at=$&read_b > /dev/null

* Count the measures that failed
let missing = 0
foreach name sample_a sample_b end_a end_b lead_a lead_b vcm_b
  if $name lt 0
    let missing = missing + 1
  end
end
foreach name residue_a residue_b input_a input_b
  if abs($name) gt 10
    let missing = missing + 1
  end
end

* Report
* Print the error as a magnitude, since the limit is a maximum alone, which a negative
* error would always meet. The signed gain goes out as stage_gain.
if missing gt 0
  echo "gain: $&missing measures failed, so no figure is printed"
else
  let step_in = input_a - input_b
  let gain = (residue_a - residue_b) / step_in
  let error = (gain / 2 - 1) * 100
  let size = abs(error)
  echo "gain: inputs $&input_a V and $&input_b V, residues $&residue_a V and $&residue_b V, VCM $&vcm_b V"
  echo "gain: error $&error % with its sign"
  echo "stage_gain = $&gain"
  echo "gain_error_pct = $&size"
end
.endc
