First-stage gain on the phase path
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/circuits/core.spice

* This deck runs the phase generator, its up-shifters, the track gates and the DAC
* decoders themselves. It records the nets that they drive into the core, and
* scripts/gain_edges.py turns that record at each sign-off corner into the edges that
* the sign-off's gain bench (gain.sp) replays. Run this deck for the gain at any
* other corner.

* KLU at reltol 1.5e-3 gives the figure within 0.0003% of the default solver at
* reltol 1e-4 at slow_hot, in a third to a quarter of the time.
* KLU found no operating point for some mismatch decks, with a singular matrix at a
* ladder resistor's inner node or at a CMFB capacitor; a 1e15 ohm shunt on every node
* and the phases' starting levels below let it find one. trtol 1 in place of 7: with
* the default, 2 to 7 of the 400 decks stopped with "timestep too small" somewhere in
* the record, and the figure moved by 0.009% at tt; with trtol 3, one deck stopped at
* IBIAS (runs/sampled.md, section "Gain bench in the sign-off").
.options method=gear reltol=1.5e-3 klu rshunt=1e15 trtol=1

* Supplies on from the start
* The start-up row shows the supply ramp. Here the operating point starts every
* block settled, so the first measured hold can follow a single sample.
* vstim feeds only the bench's own drivers, so vddd carries the blocks' current alone
vdda vdda 0 dc {vdd}
vddd vddd 0 dc {vddd}
vstim stim 0 dc {vddd}
ibias vdda ibias dc 10u
* Give IBIAS 1 pF, as a current reference's output and its route would. Without
* it one of the 400 decks stopped 0.7 ns in with "timestep too small" at that node,
* which only the bias network's gates load; with it that deck's figure matched the
* deck without the shunts within 0.0001% (runs/sampled.md, section "Gain bench in
* the sign-off").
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
* error within the first period. Started from a supply ramp, the output common mode
* needed three periods to settle.
.ic v(outp)=1.52 v(outn)=1.52 v(xcore.cmfb)={vdd - 0.78}
.ic v(xcore.sep)=1.46 v(xcore.sen)=1.46
* Hold the phases and tracking lines at their phase-1 levels for the operating point,
* where the up-shifters' outputs settle: without that KLU found no operating point in
* up to 33 of the 400 decks, with the switches' gates between the rails.
.ic v(phi1)={vdd} v(phi1b)=0 v(phi1d)={vdd} v(phi1db)=0 v(phi2)=0 v(phi2b)={vdd}
.ic v(phi2d)=0 v(phi2db)={vdd} v(en1)=0 v(en2)={vdd}
.ic v(otrack)={vdd} v(otrackb)=0 v(etrack)=0 v(etrackb)={vdd}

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

* Clock through 50 ohm and a kit inverter
* CLK falls at 50 ns + k * 100 ns and rises 50 ns later. It is high from time zero,
* so that the operating point starts in phase 1, with Phi1, Phi1D and stage 2's code-0
* short on: stage 1's reset and tracking switches, the CMFB switches of phase 1 and
* stage 2's hold then define every capacitor node.
vclk clksrc 0 pulse(0 {vddd} 50n 0.2n 0.2n 49.8n 100n)
rclk clksrc clkr 50
xclk clk clkr stim 0 sg13g2_inv_1

* Phase generator and the six global up-shifters
* The phases come from the blocks themselves, so every edge, and the lead of one net
* of a pair over the other, is the one the converter has at the run's corner.
xpg clk p1 p1d p2 p2d p1dn p2dn vddd 0 phase_generator
xsp1 p1 phi1 phi1b vddd vdda 0 up_shifter
xsp1d p1d phi1d phi1db vddd vdda 0 up_shifter
xsp2 p2 phi2 phi2b vddd vdda 0 up_shifter
xsp2d p2d phi2d phi2db vddd vdda 0 up_shifter
xsp1dn p1dn en1 en1b vddd vdda 0 up_shifter
xsp2dn p2dn en2 en2b vddd vdda 0 up_shifter

* Load every global phase net with the rest of its counted fan-out
* The loads beyond the front pair (runs/phase_loads.md): the gates of the other pairs,
* the strobes and the track gates of stages 3 to 6, and the schematic wire.
* en1b and en2b drive nothing.
xl1 phi1 0 cparasitic c=144f
xl2 phi1b 0 cparasitic c=94f
xl3 phi1d 0 cparasitic c=126f
xl4 phi1db 0 cparasitic c=134f
xl5 phi2 0 cparasitic c=132f
xl6 phi2b 0 cparasitic c=94f
xl7 phi2d 0 cparasitic c=126f
xl8 phi2db 0 cparasitic c=134f
xl9 en1 0 cparasitic c=105f
xl10 en2 0 cparasitic c=105f

* Tracking lines of stages 1 and 2 through their gates, test taps off
* The test enables change only while the converter is idle, so sources hold them.
* Each gated line drives only its own stage's switches and 20 fF of wire, as in napel.
vten ten 0 0
vtenb tenb 0 {vdd}
xtg1 phi1d phi1db ten tenb otrack otrackb otap otapb vdda 0 track_gate
xtg2 phi2d phi2db ten tenb etrack etrackb etap etapb vdda 0 track_gate
xlt1 otrack 0 cparasitic c=20f
xlt2 otrackb 0 cparasitic c=20f
xlt3 otap 0 cparasitic c=20f
xlt4 otapb 0 cparasitic c=20f
xlt5 etrack 0 cparasitic c=20f
xlt6 etrackb 0 cparasitic c=20f
xlt7 etap 0 cparasitic c=20f
xlt8 etapb 0 cparasitic c=20f

* Code 0 in both stages through kit buffers, the decoders and their up-shifters
* Only stage 1's code enters the figure; stage 2 shorts its Cs in its hold. The
* comparator inputs of the decoders sit at ground, since the force inputs mask them.
vhigh highsrc 0 {vddd}
vlow lowsrc 0 0
xbf force highsrc stim 0 sg13g2_buf_1
xbp fplus lowsrc stim 0 sg13g2_buf_1
xbm fminus lowsrc stim 0 sg13g2_buf_1
xdec1 0 0 p2d force fplus fminus dp1 dn1 dz1 vddd 0 dac_decode
xudp1 dp1 odp odpb vddd vdda 0 up_shifter_dac
xudn1 dn1 odn odnb vddd vdda 0 up_shifter_dac
xudz1 dz1 odz odzb vddd vdda 0 up_shifter_dac
xdec2 0 0 p1d force fplus fminus dp2 dn2 dz2 vddd 0 dac_decode
xudp2 dp2 edp edpb vddd vdda 0 up_shifter_dac
xudn2 dn2 edn ednb vddd vdda 0 up_shifter_dac
xudz2 dz2 edz edzb vddd vdda 0 up_shifter_dac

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
* output then, and it moved the figure by 0.004%. With it, the operating point failed
* in 2 of the 400 decks of the first sign-off of this bench (slow_cold samples 89, 91).
xstrobe2 phi2 strobe2 vdda 0 strobe
xstrobe3 phi1 strobe3 vdda 0 strobe
xch2 outp outn tap5 tap3 strobe2 ch2 chb2 vdda 0 comparator
xcl2 outp outn tap3 tap5 strobe2 cl2 clb2 vdda 0 comparator
xch3 outp outn tap5 tap3 strobe3 ch3 chb3 vdda 0 comparator
xcl3 outp outn tap3 tap5 strobe3 cl3 clb3 vdda 0 comparator

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) v(phi1) v(phi1b) v(phi2) v(phi2b) v(phi1d) v(phi1db)
save v(phi2d) v(phi2db) v(en1) v(en2) v(otrack) v(otrackb) v(otap) v(otapb) v(etrack) v(etrackb)
save v(etap) v(etapb) v(odp) v(odpb) v(odn) v(odnb) v(odz) v(odzb) v(edp) v(edpb) v(edn) v(ednb)
save v(edz) v(edzb) v(vdda) v(vcm)
save v(xcore.sep) v(xcore.sen) v(xcore.esp1) v(xcore.efp1) v(xcore.esp2) v(xcore.efp2)
save v(xcore.esn1) v(xcore.efn1) v(xcore.esn2) v(xcore.efn2)
echo "gain: settled start, one sample for stage 2, then +100 mV and -100 mV"
* Cap steps at 0.5 ns: at slow_hot, nominal, 0.25 ns moved the figure by 0.001% and
* 1 ns by 0.004%. With 0.25 ns and the default trtol the OTA output rang from step to
* step until the step control gave up, in 2 of the 400 decks.
tran 0.5n 306n 0 0.5n
* Record the nets that the phase path drives into the core, for scripts/gain_edges.py
set wr_singlescale
set wr_vecnames
wrdata phases.txt v(phi1) v(phi1b) v(phi2) v(phi2b) v(phi1d) v(phi1db) v(phi2d) v(phi2db)
+ v(en1) v(en2) v(otrack) v(otrackb) v(otap) v(otapb) v(etrack) v(etrackb) v(etap) v(etapb)
+ v(odp) v(odpb) v(odn) v(odnb) v(odz) v(odzb) v(edp) v(edpb) v(edn) v(ednb) v(edz) v(edzb)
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
