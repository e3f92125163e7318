First-stage gain from two DC inputs
.include $ROOT/circuits/core.spice

* KLU at reltol 1.5e-3 gives the figure within 0.0003% of the default solver at
* reltol 1e-4 at slow_hot, in a third to a quarter of the time. The sign-off runs this
* deck 400 times, so its length sets much of the sign-off's run time.
* KLU found no operating point for some mismatch decks, with a singular matrix at a
* ladder resistor's inner node or at a CMFB capacitor; a 1e15 ohm shunt on every node
* lets it find one. trtol 1 in place of 7, as on the phase path (gain_path.sp).
.options method=gear reltol=1.5e-3 klu rshunt=1e15 trtol=1

* Supplies on from the start
* The start-up row shows the supply ramp. Here the operating point starts every
* block settled, so the first measured hold can follow a single sample.
vdda vdda 0 dc {vdd}
ibias vdda ibias dc 10u
* Give IBIAS 1 pF, as a current reference's output and its route would.
cibias ibias 0 1p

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
* error within the first period.
.ic v(outp)=1.52 v(outn)=1.52 v(xcore.cmfb)={vdd - 0.78}
.ic v(xcore.sep)=1.46 v(xcore.sen)=1.46

* Stage-1 input through 50 ohm
* +100 mV for the samples taken near 51.5 and 151.5 ns, -100 mV for the one near 251.5 ns.
* The first sample only sets stage 2's residue ahead of the first measured hold, so
* both measured holds start from the same stage-2 residue, and the share of the
* sharing stage's residue that leaks into a hold cancels in the gain.
.param vin=0.1
vinp inpsrc 0 pwl(0 {1.5 + vin/2} 175n {1.5 + vin/2} 176n {1.5 - vin/2})
vinn innsrc 0 pwl(0 {1.5 - vin/2} 175n {1.5 - vin/2} 176n {1.5 + vin/2})
rinp inpsrc inp 50
rinn innsrc inn 50

* Phases, tracking lines and DAC lines of stages 1 and 2, replayed
* The phase-path bench (gain_path.sp) runs CLK through the phase generator, its six
* up-shifters, the track gates and both stages' decoders and DAC up-shifters at code 0,
* with their counted loads, nominal, at each sign-off corner. `make edges` records the
* nets that they drive into the core and writes them as sources of time; the run's
* VDDA and temperature pick its corner's record, so a corner outside the sign-off's
* that shares one's VDDA and temperature gets that one's edges: run gain_path there.
* The phase path's own mismatch is left out. PWL sources of the same record tripled
* the steps, since every point of theirs is a breakpoint; the replayed edges carry a
* breakpoint just before each edge alone. Without those, the step control stepped
* 0.5 ns into an edge and gave up in 9 of 400 decks (runs/sampled.md, section "Gain
* bench with replayed edges").
.include $ROOT/build/gain_edges.inc
xedges phi1 phi1b phi2 phi2b phi1d phi1db phi2d phi2db en1 en2
+ otrack otrackb otap otapb etrack etrackb etap etapb
+ odp odpb odn odnb odz odzb edp edpb edn ednb edz edzb known gain_edges

* Bias and the core pair
* The test-tap lines sit on the ladder taps.
xbias ibias vbn vbcp vbp vdda 0 bias
xcore inp inn outp outn vrefp vrefn vcm phi1 phi1b phi2 phi2b phi1d phi1db phi2d phi2db en1 en2
+ otrack otrackb otap otapb etrack etrackb etap etapb tap5 tap3
+ odp odpb odn odnb odz odzb edp edpb edn ednb edz edzb vbn vbcp vbp vdda 0 core_front

* output wires to the next pair and the comparators, as the level above draws them
xwop outp 0 cparasitic c=20f
xwon outn 0 cparasitic c=20f

* Sub-ADC comparators of stages 2 and 3 on the OTA output, clocked by their strobes
* They load the OTA output, and so shape its move as the phases switch, which stage 2
* stores: without them the figure at slow_hot was 0.03% smaller. Stage 3's slice is
* left out: it holds while stage 2 samples, so only its switches' junctions face the
* output then, and it moved the figure by 0.004%.
xstrobe2 phi2 strobe2 vdda 0 strobe
xstrobe3 phi1 strobe3 vdda 0 strobe
xch2 outp outn tap5 tap3 strobe2 ch2 chb2 vdda 0 comparator
xcl2 outp outn tap3 tap5 strobe2 cl2 clb2 vdda 0 comparator
xch3 outp outn tap5 tap3 strobe3 ch3 chb3 vdda 0 comparator
xcl3 outp outn tap3 tap5 strobe3 cl3 clb3 vdda 0 comparator

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) v(phi1) v(phi2) v(phi2b) v(etrack) v(vdda) v(vcm) v(known)
save v(xcore.sep) v(xcore.sen) v(xcore.esp1) v(xcore.efp1) v(xcore.esp2) v(xcore.efp2)
save v(xcore.esn1) v(xcore.efn1) v(xcore.esn2) v(xcore.efn2)
echo "gain: phase edges replayed from the phase-path bench at this corner"
echo "gain: settled start, one sample for stage 2, then +100 mV and -100 mV"
* Cap steps at 0.5 ns: at slow_hot, nominal, 0.25 ns moved the figure by 0.001% and
* 1 ns by 0.004%. With 0.25 ns and the default trtol the OTA output rang from step to
* step until the step control gave up, in 2 of the 400 decks.
tran 0.5n 306n 0 0.5n
let input = v(inp) - v(inn)
* Stage 2 stores stage 1's residue across its capacitors, bottom plates against top plates
let bottomp = (v(xcore.esp1) + v(xcore.efp1) + v(xcore.esp2) + v(xcore.efp2)) / 4
let bottomn = (v(xcore.esn1) + v(xcore.efn1) + v(xcore.esn2) + v(xcore.efn2)) / 4
let stored = (bottomp - v(xcore.sep)) - (bottomn - v(xcore.sen))
let va = v(vdda)[length(v(vdda)) - 1]
let top = 0.9 * va
let middle = 0.5 * va

* Mark every measure as missing until it runs
* Measures write to /dev/null, because every "name = number" line is a figure.
foreach name sample_a sample_b off_a off_b offb_a offb_b track_a track_b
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

* Read each residue where stage 2 has stored it
* Stage 2's top plates are open once Phi2 has fallen through VDDA/2 and its complement
* risen through it. The stored residue is read at the later of the two instants: once
* the top plates float, every later move of the bottom plates shifts the voltage across
* the capacitors by the top plates' share of parasitic capacitance. The bottom plates
* track the OTA output until stage 2's tracking line falls.
meas tran off_a when v(phi2)=middle fall=1 td=190n > /dev/null
meas tran off_b when v(phi2)=middle fall=1 td=290n > /dev/null
meas tran offb_a when v(phi2b)=middle rise=1 td=190n > /dev/null
meas tran offb_b when v(phi2b)=middle rise=1 td=290n > /dev/null
meas tran track_a when v(etrack)=top fall=1 td=190n > /dev/null
meas tran track_b when v(etrack)=top fall=1 td=290n > /dev/null
let read_a = off_a
if offb_a gt off_a
  let read_a = offb_a
end
let read_b = off_b
if offb_b gt off_b
  let read_b = offb_b
end
meas tran residue_a find stored at=$&read_a > /dev/null
meas tran residue_b find stored at=$&read_b > /dev/null
meas tran vcm_b find v(vcm) at=$&read_b > /dev/null

* Count the measures that failed
let missing = 0
* Count a corner that the recorded edges do not cover
if v(known)[0] lt 0.5
  echo "gain: no recorded phase edges for this corner's VDDA and temperature; run gain_path"
  let missing = missing + 1
end
foreach name sample_a sample_b off_a off_b offb_a offb_b track_a track_b vcm_b
  if $name lt 0
    let missing = missing + 1
  end
end
foreach name residue_a residue_b input_a input_b
  if abs($name) gt 10
    let missing = missing + 1
  end
end
* Count a read that comes after the bottom plates have started to open
if read_a gt track_a
  let missing = missing + 1
end
if read_b gt track_b
  let missing = missing + 1
end

* Report
* Print the error as a magnitude, since the limit is a maximum alone, which a negative
* error would always meet. The signed gain goes out as stage_gain.
if missing gt 0
  echo "gain: $&missing measures failed, so no figure is printed"
else
  let lead_a = 1e9 * (off_a - offb_a)
  let step_in = input_a - input_b
  let gain = (residue_a - residue_b) / step_in
  let error = (gain / 2 - 1) * 100
  let size = abs(error)
  echo "gain: inputs $&input_a V and $&input_b V, stored residues $&residue_a V and $&residue_b V, VCM $&vcm_b V"
  echo "gain: Phi2's complement crosses VDDA/2 $&lead_a ns before Phi2"
  echo "gain: error $&error % with its sign"
  echo "stage_gain = $&gain"
  echo "gain_error_pct = $&size"
end
.endc
