Sampling instant and comparator strobes
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/circuits/core.spice

* KLU at reltol 1e-3, as in the settling and crosstalk benches
.options method=gear reltol=1e-3 klu

* Supplies from a ramp
* vstim feeds only the bench's own drivers, so vddd carries the blocks' current alone
vdda vdda 0 pwl(0 0 2n {vdd})
vddd vddd 0 pwl(0 0 2n {vddd})
vstim stim 0 pwl(0 0 2n {vddd})
ibias vdda ibias dc 10u

* References through 50 ohm, common mode from the ladder
* Start the decoupled taps at their settled values, as in the settling bench.
vrefp referencep 0 1.75
vrefn referencen 0 1.25
rrefp referencep vrefp 50
rrefn referencen vrefn 50
xladder vrefp vrefn tap2 tap3 vcm tap5 tap6 0 ladder
.ic v(tap2)=1.375 v(tap3)=1.4375 v(vcm)=1.5 v(tap5)=1.5625 v(tap6)=1.625

* Stage-1 input, the converter's 1 MHz -1 dBFS sine through 50 ohm
* The phase puts a rising zero crossing at 1201.4 ns, at sample 11 of stage 1, where the
* slope is steepest. Samples 9 to 13 then give stage-1 residues near -0.34, -0.02, 0,
* +0.02 and +0.34 V, which stage 2 samples as Phi2 falls.
.param amplitude={0.5 * pow(10, -1 / 20)}
.param zero=1201.4n
.param degrees={-360 * (1e6 * zero - floor(1e6 * zero))}
vinp inpsrc 0 sin(1.5 {amplitude / 2} 1meg 0 0 {degrees})
vinn innsrc 0 sin(1.5 {-amplitude / 2} 1meg 0 0 {degrees})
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

* Strobes of stages 1, 2 and 3, as in the converter
xstrobe1 phi1 strobe1 vdda 0 strobe
xstrobe2 phi2 strobe2 vdda 0 strobe
xstrobe3 phi1 strobe3 vdda 0 strobe

* Stage-1 sub-ADC on the input, its decode gated by Phi2D
vlow lowsrc 0 0
xbf force lowsrc stim 0 sg13g2_buf_1
xch1 inp inn tap5 tap3 strobe1 ch1 chb1 vdda 0 comparator
xcl1 inp inn tap3 tap5 strobe1 cl1 clb1 vdda 0 comparator
xdh1 ch1 hi1 vdda vddd 0 down_shifter
xdl1 cl1 lo1 vdda vddd 0 down_shifter
xdec1 hi1 lo1 p2d force force force dp1 dn1 dz1 vddd 0 dac_decode
xudp1 dp1 odp odpb vddd vdda 0 up_shifter_dac
xudn1 dn1 odn odnb vddd vdda 0 up_shifter_dac
xudz1 dz1 odz odzb vddd vdda 0 up_shifter_dac

* Stage-2 sub-ADC on the OTA output, its decode gated by Phi1D
xch2 outp outn tap5 tap3 strobe2 ch2 chb2 vdda 0 comparator
xcl2 outp outn tap3 tap5 strobe2 cl2 clb2 vdda 0 comparator
xdh2 ch2 hi2 vdda vddd 0 down_shifter
xdl2 cl2 lo2 vdda vddd 0 down_shifter
xdec2 hi2 lo2 p1d force force force dp2 dn2 dz2 vddd 0 dac_decode
xudp2 dp2 edp edpb vddd vdda 0 up_shifter_dac
xudn2 dn2 edn ednb vddd vdda 0 up_shifter_dac
xudz2 dz2 edz edzb vddd vdda 0 up_shifter_dac

* Ungated copy of the stage-2 decode for the decision time
* Its hold input sits at VDDD, so its DAC lines follow the comparators alone.
xdect hi2 lo2 vddd force force force dpt dnt dzt vddd 0 dac_decode
xudpt dpt tp tpb vddd vdda 0 up_shifter_dac
xudnt dnt tn tnb vddd vdda 0 up_shifter_dac
xudzt dzt tz tzb vddd vdda 0 up_shifter_dac
* Stage 2's counted DAC switch gates and wire (runs/phase_loads.md, bench load)
xld1 tp 0 cparasitic c=43f
xld2 tpb 0 cparasitic c=56f
xld3 tn 0 cparasitic c=44f
xld4 tnb 0 cparasitic c=56f
xld5 tz 0 cparasitic c=22f
xld6 tzb 0 cparasitic c=32f

* Bias and the core pair
xbias ibias vbn vbcp vbp vdda 0 bias
xcore inp inn outp outn vrefp vrefn vcm phi1 phi1b phi2 phi2b phi1d phi1db phi2d phi2db en1 en2
+ otrack otrackb otap otapb etrack etrackb etap etapb tapp tapn
+ odp odpb odn odnb odz odzb edp edpb edn ednb edz edzb vbn vbcp vbp vdda 0 core_front

* output wires to the next pair and the comparators, which the level above draws
xwop outp 0 cparasitic c=20f
xwon outn 0 cparasitic c=20f

* Stage 3 of the next pair as the load, with its comparators
* One slice tracks the OTA output on Phi1D. In its hold it sits at code 0 with its
* output at VCM, close to where OTA2 keeps it.
* Its tracking on the shared Phi1D stands for its own gated line; its test taps are off.
xstage3 outp outn sum3p sum3n vcm vcm vrefp vrefn vcm
+ phi1 phi1b phi1d phi1db phi2d phi2db 0 vdda 0 vdda phi2d phi2db vdda 0 tapp tapn 0 vdda mdac
xch3 outp outn tap5 tap3 strobe3 ch3 chb3 vdda 0 comparator
xcl3 outp outn tap3 tap5 strobe3 cl3 clb3 vdda 0 comparator

.control
set num_threads=1
save v(outp) v(outn) v(phi1) v(phi1b) v(phi1d) v(phi1db) v(phi2) v(phi2b) v(phi2d) v(phi2db)
+ v(strobe1) v(strobe2) v(xcore.sop) v(xcore.son) v(xcore.sep) v(xcore.sen)
+ v(tp) v(tn) v(tz) v(vdda) v(vddd)
echo "sampling: supply ramp and nine samples for the CMFB, then samples 9 to 13 of a 1 MHz sine"
tran 1n 1460n
let residue = v(outp) - v(outn)
let top1 = v(xcore.sop) - v(xcore.son)
let common1 = (v(xcore.sop) + v(xcore.son)) / 2
let top2 = v(xcore.sep) - v(xcore.sen)
let stored2 = residue - top2
let va = v(vdda)[length(v(vdda)) - 1]
let ha = va / 2
let lo10 = 0.1 * va
let hi90 = 0.9 * va
let amplitude = 0.5 * 10 ^ (-1 / 20)
let omega = 2 * pi * 1e6
let zero = 1201.4e-9
let missing = 0

* Stage-1 aperture at samples 10 to 12
* The summing node follows the input's slope through the reset switch, so its
* differential voltage over the slope is the tracking lag. Once the top plates open,
* the same ratio gives how long before that moment the stored charge was the input's.
* It is read where Phi1 has fallen to 10% of VDDA, before the bottom plates open.
* Each sample's figure also moves with the input level, by a few tenths of a nanosecond
* either way at a quarter of full scale, so the mean of the three is printed.
let aperture_max = 0
let offset_sum = 0
let step_max = 0
let window_min = 1
foreach k 10 11 12
  let fall = -1
  let open = -1
  let bottom = -1
  let after = $k * 100n + 95n
  meas tran fall when v(phi1)=ha fall=1 td=$&after > /dev/null
  meas tran open when v(phi1)=lo10 fall=1 td=$&after > /dev/null
  meas tran bottom when v(phi1db)=lo10 rise=1 td=$&after > /dev/null
  if ((fall lt 0) + (open lt 0) + (bottom lt 0)) gt 0
    let missing = missing + 1
  else
    let track = fall - 2n
    let lagging = 0
    let floating = 0
    meas tran lagging find top1 at=$&track > /dev/null
    meas tran floating find top1 at=$&open > /dev/null
    let slope_track = amplitude * omega * cos(omega * (track - zero))
    let slope_open = amplitude * omega * cos(omega * (open - zero))
    let aperture = 1e9 * lagging / slope_track
    let offset = 1e9 * (fall - open + floating / slope_open)
    let before = 0
    let after_open = 0
    let settle = open + 0.5n
    meas tran before find common1 at=$&track > /dev/null
    meas tran after_open find common1 at=$&settle > /dev/null
    let step = 1e3 * (after_open - before)
    let window = 1e9 * (bottom - open)
    echo "sampling: sample $k, tracking lag $&aperture ns, charge frozen $&offset ns before Phi1 falls through VDDA/2"
    if aperture gt aperture_max
      let aperture_max = aperture
    end
    let offset_sum = offset_sum + offset
    if abs(step) gt abs(step_max)
      let step_max = step
    end
    if window lt window_min
      let window_min = window
    end
  end
end

* Stage-2 sample against the settled residue, samples 9 to 13
* The settled value is read 0.5 ns ahead of whichever of Phi2 and its complement moves
* first. The stored value is the OTA output less stage 2's summing node, where Phi2 has
* fallen to 10% of VDDA and the top plates float.
let shortfall_max = 0
foreach k 9 10 11 12 13
  let end = -1
  let lead = -1
  let open = -1
  let after = $k * 100n + 140n
  meas tran end when v(phi2)=hi90 fall=1 td=$&after > /dev/null
  meas tran lead when v(phi2b)=lo10 rise=1 td=$&after > /dev/null
  meas tran open when v(phi2)=lo10 fall=1 td=$&after > /dev/null
  if ((end lt 0) + (lead lt 0) + (open lt 0)) gt 0
    let missing = missing + 1
  else
    let read = end - 0.5n
    if lead lt end
      let read = lead - 0.5n
    end
    let settled = 1e3
    let stored = 1e3
    meas tran settled find residue at=$&read > /dev/null
    meas tran stored find stored2 at=$&open > /dev/null
    if (abs(settled) + abs(stored)) gt 10
      let missing = missing + 1
    else
      let shortfall = 1e3 * (stored - settled)
      echo "sampling: sample $k, residue $&settled V settled, $&stored V stored by stage 2"
      if abs(shortfall) gt abs(shortfall_max)
        let shortfall_max = shortfall
      end
    end
  end
end

* Strobe window of stage 2
* The strobe must rise after Phi2 has fallen through 10% of VDDA, when both devices of
* the top-plate switch are off, and before the odd stage's hold ends as Phi2D falls.
let late_min = 1
let early_min = 1
foreach k 9 10 11 12 13
  let open = -1
  let strobe = -1
  let release = -1
  let after = $k * 100n + 140n
  meas tran open when v(phi2)=lo10 fall=1 td=$&after > /dev/null
  meas tran strobe when v(strobe2)=ha rise=1 td=$&after > /dev/null
  meas tran release when v(phi2d)=ha fall=1 td=$&after > /dev/null
  if ((open lt 0) + (strobe lt 0) + (release lt 0)) gt 0
    let missing = missing + 1
  else
    if 1e9 * (strobe - open) lt late_min
      let late_min = 1e9 * (strobe - open)
    end
    if 1e9 * (release - strobe) lt early_min
      let early_min = 1e9 * (release - strobe)
    end
  end
end

* Decision time of stage 2, strobe to the ungated DAC line
* Stage 2's code goes from -1 to 0 at sample 10 and from 0 to +1 at sample 13.
let zero_line = -1
let plus_line = -1
let strobe10 = -1
let strobe13 = -1
meas tran strobe10 when v(strobe2)=ha rise=1 td=1140n > /dev/null
meas tran zero_line when v(tz)=ha rise=1 td=1140n > /dev/null
meas tran strobe13 when v(strobe2)=ha rise=1 td=1440n > /dev/null
meas tran plus_line when v(tp)=ha rise=1 td=1440n > /dev/null
if ((zero_line lt 0) + (plus_line lt 0) + (strobe10 lt 0) + (strobe13 lt 0)) gt 0
  let missing = missing + 1
  let decision = 0
else
  let decision = 1e9 * (zero_line - strobe10)
  if 1e9 * (plus_line - strobe13) gt decision
    let decision = 1e9 * (plus_line - strobe13)
  end
end

* Report
if missing gt 0
  echo "sampling: $&missing measures failed, so no figure is printed"
else
  echo "sampling: bottom plates open $&window_min ns or more after the top plates"
  echo "sampling: stage-2 strobe $&late_min ns or more after its top plates open, $&early_min ns or more before Phi2D falls"
  echo "aperture_delay_ns = $&aperture_max"
  let offset_mean = offset_sum / 3
  echo "sampling: stage-1 summing node common mode steps $&step_max mV as its switches open"
  echo "sample_lead_ns = $&offset_mean"
  echo "stage2_shortfall_mv = $&shortfall_max"
  echo "strobe_after_open_ns = $&late_min"
  echo "strobe_before_release_ns = $&early_min"
  echo "decision_ns = $&decision"
end
.endc
