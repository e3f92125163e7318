Crosstalk from the stage sharing the OTA
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/circuits/core.spice

* KLU at reltol 1e-3 gives the figure within 0.001% FS of the default solver at 1e-4,
* in less than half the time.
.options method=gear reltol=1e-3 klu

* Supplies from a ramp
* vstim feeds only the bench's own drivers, so vddd carries the blocks' current alone
vdda vdda 0 pwl(0 0 2n {vdd})
vddd vddd 0 pwl(0 0 2n {vddd})
vstim stim 0 pwl(0 0 2n {vddd})
ibias vdda ibias dc 10u

* References through 50 ohm, common mode from the ladder
* Start the decoupled taps at their settled values. While VDDA is below VCM the switch
* junctions clamp VCM a diode above it, and the taps then take microseconds to recover,
* so the ramp is kept to 2 ns.
vrefp referencep 0 1.75
vrefn referencen 0 1.25
rrefp referencep vrefp 50
rrefn referencen vrefn 50
xladder vrefp vrefn tap2 tap3 vcm tap5 tap6 0 ladder
.ic v(tap2)=1.375 v(tap3)=1.4375 v(vcm)=1.5 v(tap5)=1.5625 v(tap6)=1.625

* Stage-1 input at common mode through 50 ohm
vinp inpsrc 0 1.5
vinn innsrc 0 1.5
rinp inpsrc inp 50
rinn innsrc inn 50

* Clock through 50 ohm and a kit inverter
* CLK rises at 50 ns + k * 100 ns and falls 50 ns later
vclk clksrc 0 pulse({vddd} 0 50n 0.2n 0.2n 50n 100n)
rclk clksrc clkr 50
xclk clk clkr stim 0 sg13g2_inv_1

* Phase generator and the six global up-shifters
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
* The stage-3 slice and the strobes instanced below are in them too, about 20 fF a net.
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
* Each stage's test enable comes low through its own static up-shifter. Each gated
* line drives only its own stage's switches and 20 fF of wire, as in napel.
xen1 0 ten1 ten1b vddd vdda 0 up_shifter_static
xen2 0 ten2 ten2b vddd vdda 0 up_shifter_static
xtg1 phi1d phi1db ten1 ten1b otrack otrackb otap otapb vdda 0 track_gate
xtg2 phi2d phi2db ten2 ten2b etrack etrackb etap etapb vdda 0 track_gate
xlt1 otrack 0 cparasitic c=20f
xlt2 otrackb 0 cparasitic c=20f
xlt3 otap 0 cparasitic c=20f
xlt4 otapb 0 cparasitic c=20f
xlt5 etrack 0 cparasitic c=20f
xlt6 etrackb 0 cparasitic c=20f
xlt7 etap 0 cparasitic c=20f
xlt8 etapb 0 cparasitic c=20f

* Test tap lines from the selector, sign low
xssign 0 sign signb vddd vdda 0 up_shifter_static
xtapsel tap5 tap3 sign signb tapp tapn vdda 0 tap_select
xltp tapp 0 cparasitic c=60f
xltn tapn 0 cparasitic c=60f

* Forced codes through kit buffers
* Stage 1 stays at code 0 with its input at zero. Stage 2 samples stage 1's residue, near
* zero, so its residue is -0.5 V at code +1 and +0.5 V at code -1, and each hold of stage 1
* starts from it. Stage 2 holds at +1 while the CMFB starts up (samples 0 to 9), then at -1
* for sample 10 and at +1 again for sample 11. Its code changes at 125 ns + k * 100 ns,
* while its DAC is gated off, and serves its hold that starts 25 ns later.
vhigh highsrc 0 {vddd}
vlow lowsrc 0 0
vplus2 plus2src 0 pwl(0 {vddd} 1125n {vddd} 1125.2n 0 1225n 0 1225.2n {vddd})
vminus2 minus2src 0 pwl(0 0 1125n 0 1125.2n {vddd} 1225n {vddd} 1225.2n 0)
xbf1 force1 highsrc stim 0 sg13g2_buf_1
xbp1 fplus1 lowsrc stim 0 sg13g2_buf_1
xbm1 fminus1 lowsrc stim 0 sg13g2_buf_1
xbf2 force2 highsrc stim 0 sg13g2_buf_1
xbp2 fplus2 plus2src stim 0 sg13g2_buf_1
xbm2 fminus2 minus2src stim 0 sg13g2_buf_1

* DAC decode and up-shifters of both stages
* The comparator inputs of the decoders sit at ground, since the force inputs mask them.
xdec1 0 0 p2d force1 fplus1 fminus1 dp1 dn1 dz1 vddd 0 dac_decode
xudp1 dp1 odp odpb vddd vdda 0 up_shifter_dac
xudn1 dn1 odn odnb vddd vdda 0 up_shifter_dac
xudz1 dz1 odz odzb vddd vdda 0 up_shifter_dac
xdec2 0 0 p1d force2 fplus2 fminus2 dp2 dn2 dz2 vddd 0 dac_decode
xudp2 dp2 edp edpb vddd vdda 0 up_shifter_dac
xudn2 dn2 edn ednb vddd vdda 0 up_shifter_dac
xudz2 dz2 edz edzb vddd vdda 0 up_shifter_dac

* Bias and the core pair
xbias ibias vbn vbcp vbp vdda 0 bias
xcore inp inn outp outn vrefp vrefn vcm phi1 phi1b phi2 phi2b phi1d phi1db phi2d phi2db en1 en2
+ otrack otrackb otap otapb etrack etrackb etap etapb tapp tapn
+ odp odpb odn odnb odz odzb edp edpb edn ednb edz edzb vbn vbcp vbp vdda 0 core_front

* output wires to the next pair and the comparators, which the level above draws
xwop outp 0 cparasitic c=20f
xwon outn 0 cparasitic c=20f

* Stage 3 of the next pair as the load
* One slice tracks the OTA output on Phi1D. In its hold it sits at code 0 with its
* output at VCM, close to where OTA2 keeps it.
* Its tracking on the shared Phi1D stands for its own gated line; its test taps are off.
xstage3 outp outn sum3p sum3n vcm vcm vrefp vrefn vcm
+ phi1 phi1b phi1d phi1db phi2d phi2db 0 vdda 0 vdda phi2d phi2db vdda 0 tapp tapn 0 vdda mdac

* Sub-ADC comparators of stages 2 and 3 on the OTA output, clocked by their strobes
xstrobe2 phi2 strobe2 vdda 0 strobe
xstrobe3 phi1 strobe3 vdda 0 strobe
xch2 outp outn tap5 tap3 strobe2 ch2 chb2 vdda 0 comparator
xcl2 outp outn tap3 tap5 strobe2 cl2 clb2 vdda 0 comparator
xch3 outp outn tap5 tap3 strobe3 ch3 chb3 vdda 0 comparator
xcl3 outp outn tap3 tap5 strobe3 cl3 clb3 vdda 0 comparator

.control
set num_threads=1
save v(outp) v(outn) v(phi2) v(phi2b) v(vdda) v(vcm)
echo "crosstalk: supply ramp, ten samples with stage 2 at +1, then -1 and +1"
* Cap steps at 1 ns, the setting on which the figures were recorded
tran 1n 1356n 0 1n
let residue = v(outp) - v(outn)
let va = v(vdda)[length(v(vdda)) - 1]
let top = 0.9 * va
let bottom = 0.1 * va
let missing = 0

* Read each residue just before Phi2 starts to fall
* The CMFB share and stage-2 reset switches kick the output by tens of mV as Phi2 falls.
* The residue is read 0.5 ns ahead of whichever of Phi2 and its complement moves first.
* Holds 10 to 12 end near 1151.5 to 1351.5 ns, about 1.2 ns later at slow_hot, and they
* start from stage-2 residues of -0.5, +0.5 and -0.5 V.
foreach hold 10 11 12
  let end = -1
  let lead = -1
  let value = 1e3
  let after = $hold * 100n + 140n
  meas tran end when v(phi2)=top fall=1 td=$&after > /dev/null
  meas tran lead when v(phi2b)=bottom rise=1 td=$&after > /dev/null
  if ((end lt 0) + (lead lt 0)) gt 0
    let missing = missing + 1
  else
    let read = end - 0.5n
    if lead lt end
      let read = lead - 0.5n
    end
    meas tran value find residue at=$&read > /dev/null
  end
  if abs(value) gt 10
    let missing = missing + 1
  end
  let residue_{$hold} = value
end
let vcm_end = -1
meas tran vcm_end find v(vcm) at=1350n > /dev/null
if vcm_end lt 0
  let missing = missing + 1
end

* Report
* Compare the middle hold with the mean of its neighbours, which removes any slow drift.
if missing gt 0
  echo "crosstalk: $&missing measures failed, so no figure is printed"
else
  let neighbours = (residue_10 + residue_12) / 2
  let crosstalk = 100 * abs(residue_11 - neighbours) / 1.0
  echo "crosstalk: stage-1 residue $&residue_10 V, $&residue_11 V and $&residue_12 V after stage 2 at -0.5, +0.5 and -0.5 V"
  echo "crosstalk: VCM $&vcm_end V at the end"
  echo "crosstalk_pct_fs = $&crosstalk"
end
.endc
