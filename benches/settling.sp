First-stage settling and output common mode
* Both sign-off configurations run this deck on the extracted front core. signoff/core.toml
* lists only core_front, so it reads the other blocks' schematics through spice.include.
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

* Stage-1 input through 50 ohm
* Stage 1 samples as CLK falls at 100 ns + k * 100 ns. Samples 0 to 9 alternate
* -0.24 and +0.24 V while the CMFB starts up; then come -0.24 V after +0.24 V (falling
* step), -0.24 V again (its settled value), +0.24 V (rising step) and +0.24 V again.
* Each level is set 25 ns into period k, in the middle of the previous hold.
.param vin=0.24
.param low={1.5 - vin/2} high={1.5 + vin/2}
vinp inpsrc 0 pwl(0 {low}
+ 125n {low} 126n {high} 225n {high} 226n {low} 325n {low} 326n {high} 425n {high} 426n {low}
+ 525n {low} 526n {high} 625n {high} 626n {low} 725n {low} 726n {high} 825n {high} 826n {low}
+ 925n {low} 926n {high} 1025n {high} 1026n {low} 1225n {low} 1226n {high})
vinn innsrc 0 pwl(0 {high}
+ 125n {high} 126n {low} 225n {low} 226n {high} 325n {high} 326n {low} 425n {low} 426n {high}
+ 525n {high} 526n {low} 625n {low} 626n {high} 725n {high} 726n {low} 825n {low} 826n {high}
+ 925n {high} 926n {low} 1025n {low} 1026n {high} 1225n {high} 1226n {low})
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
* Stage 1 stays at code 0. Stage 2 takes the sign of the residue that it sampled, so
* before each step of stage 1 the OTA output holds about -/+0.46 V and then moves by
* about 0.94 V. The stage-2 code changes at 125 ns + k * 100 ns, while its DAC is gated
* off, and serves its hold that starts 25 ns later.
vhigh highsrc 0 {vddd}
vlow lowsrc 0 0
vplus2 plus2src 0 pwl(0 0
+ 225n 0 225.2n {vddd} 325n {vddd} 325.2n 0 425n 0 425.2n {vddd} 525n {vddd} 525.2n 0
+ 625n 0 625.2n {vddd} 725n {vddd} 725.2n 0 825n 0 825.2n {vddd} 925n {vddd} 925.2n 0
+ 1025n 0 1025.2n {vddd} 1125n {vddd} 1125.2n 0 1325n 0 1325.2n {vddd})
vminus2 minus2src 0 pwl(0 {vddd}
+ 225n {vddd} 225.2n 0 325n 0 325.2n {vddd} 425n {vddd} 425.2n 0 525n 0 525.2n {vddd}
+ 625n {vddd} 625.2n 0 725n 0 725.2n {vddd} 825n {vddd} 825.2n 0 925n 0 925.2n {vddd}
+ 1025n {vddd} 1025.2n 0 1125n 0 1125.2n {vddd} 1325n {vddd} 1325.2n 0)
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
* output wires to the next pair and the comparators, as the level above draws them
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
* The extraction renumbers the devices, so the tail's headroom is read only on the
* schematic, in the stability bench.
save v(outp) v(outn) v(phi1) v(phi1b) v(phi2) v(phi2b) v(vdda) v(vcm)
echo "settling: supply ramp, ten alternating samples, then the two steps and their settled values"
* Cap steps at 1 ns, the setting on which the figures were recorded
tran 1n 1456n 0 1n
let residue = v(outp) - v(outn)
let va = v(vdda)[length(v(vdda)) - 1]
let top = 0.9 * va
let bottom = 0.1 * va
let missing = 0

* Read each residue just before Phi2 starts to fall
* The CMFB share and stage-2 reset switches kick the output by tens of mV as Phi2 falls.
* The residue is read 0.5 ns ahead of whichever of Phi2 and its complement moves first.
* Holds 10 to 13 end near 1151.5 to 1451.5 ns, about 1.2 ns later at slow_hot.
foreach hold 10 11 12 13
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

* VCM at the end
let vcm_end = -1
meas tran vcm_end find v(vcm) at=1450n > /dev/null
if vcm_end lt 0
  let missing = missing + 1
end

* Output common mode at the end of every hold
* Read it as the residue, 0.5 ns ahead of the first edge of the phase or its complement.
* Phase 1 (stage-2 hold) ends near k * 100 ns + 2 ns, phase 2 (stage-1 hold) near
* k * 100 ns + 52 ns. The offset figure takes the holds from 1 us on. The settling
* figure is the first hold end from which every later one stays within 20 mV; it is
* printed only if the last hold of each phase is within 20 mV.
let outcm = 0.5 * (v(outp) + v(outn)) - v(vcm)
let cm_offset = 0
let cm_settle = -1
let cm_inside_1 = 0
let cm_inside_2 = 0
foreach period 2 3 4 5 6 7 8 9 10 11 12 13 14
  foreach phase 1 2
    let end = -1
    let lead = -1
    let cm = 1e3
    let after = $period * 100n - 70n + $phase * 50n
    meas tran end when v(phi$phase)=top fall=1 td=$&after > /dev/null
    meas tran lead when v(phi{$phase}b)=bottom rise=1 td=$&after > /dev/null
    if ((end lt 0) + (lead lt 0)) gt 0
      let missing = missing + 1
    else
      let read = end - 0.5n
      if lead lt end
        let read = lead - 0.5n
      end
      meas tran cm find outcm at=$&read > /dev/null
      if abs(cm) gt 1
        let missing = missing + 1
      end
      if abs(cm) gt 20m
        let cm_settle = -1
        let cm_inside_{$phase} = 0
      else
        let cm_inside_{$phase} = 1
        if cm_settle lt 0
          let cm_settle = read
        end
      end
      if read ge 1u
        if abs(cm) gt cm_offset
          let cm_offset = abs(cm)
        end
      end
    end
  end
end

* Report
if missing gt 0
  echo "settling: $&missing measures failed, so no figure is printed"
else
  let falling = 100 * abs(residue_10 - residue_11) / 1.0
  let rising = 100 * abs(residue_12 - residue_13) / 1.0
  echo "settling: falling step to $&residue_10 V against $&residue_11 V settled"
  echo "settling: rising step to $&residue_12 V against $&residue_13 V settled"
  echo "settling: VCM $&vcm_end V at the end"
  echo "error_pct_fs = $&falling"
  echo "error_pct_fs = $&rising"
  let cm_offset_mv = 1000 * cm_offset
  echo "cm_offset_mv = $&cm_offset_mv"
  if (cm_inside_1 * cm_inside_2) eq 0
    echo "settling: the output common mode is more than 20 mV from VCM at the last hold of a phase"
  else
    let cm_settle_us = 1e6 * (cm_settle - 2n)
    echo "cm_settle_us = $&cm_settle_us"
  end
end
.endc
