Start-up of bias, references and common mode
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/circuits/core.spice

* Trapezoidal integration with 1 ns steps at most; gear stopped in the ramp at slow_cold
* with 'timestep too small' at the bias network.
.options method=trap reltol=1e-3 klu

* Supplies from a 200 ns ramp
* The references are present from the start, so VCM begins clamped by the switch
* junctions a diode above VDDA, as on the chip.
* vstim feeds only the bench's own drivers, so vddd carries the blocks' current alone
vdda vdda 0 pwl(0 0 200n {vdd})
vddd vddd 0 pwl(0 0 200n {vddd})
vstim stim 0 pwl(0 0 200n {vddd})
ibias vdda ibias dc 10u

* References through 50 ohm
vrefp referencep 0 1.75
vrefn referencen 0 1.25
rrefp referencep vrefp 50
rrefn referencen vrefn 50

* Ladder and its power-up path
xladder vrefp vrefn tap2 tap3 vcm tap5 tap6 0 ladder
xstart vrefp vrefn tap2 tap3 vcm tap5 tap6 vdda 0 ladder_start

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

* Both stages forced to code 0 through kit buffers
vhigh highsrc 0 {vddd}
vlow lowsrc 0 0
xbf1 force1 highsrc stim 0 sg13g2_buf_1
xbp1 fplus1 lowsrc stim 0 sg13g2_buf_1
xbm1 fminus1 lowsrc stim 0 sg13g2_buf_1
xbf2 force2 highsrc stim 0 sg13g2_buf_1
xbp2 fplus2 lowsrc stim 0 sg13g2_buf_1
xbm2 fminus2 lowsrc stim 0 sg13g2_buf_1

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
* Its tracking on the shared Phi1D stands for its own gated line; its test taps are off.
xstage3 outp outn sum3p sum3n vcm vcm vrefp vrefn vcm
+ phi1 phi1b phi1d phi1db phi2d phi2db 0 vdda 0 vdda phi2d phi2db vdda 0 tapp tapn 0 vdda mdac

* Sub-ADC comparators of stages 2 and 3 on the OTA output and taps
xch2 outp outn tap5 tap3 phi2b ch2 chb2 vdda 0 comparator
xcl2 outp outn tap3 tap5 phi2b cl2 clb2 vdda 0 comparator
xch3 outp outn tap5 tap3 phi1b ch3 chb3 vdda 0 comparator
xcl3 outp outn tap3 tap5 phi1b cl3 clb3 vdda 0 comparator

.control
set num_threads=1
save v(vrefp) v(vrefn) v(tap2) v(tap3) v(vcm) v(tap5) v(tap6) v(vbn) v(vbcp) v(vbp)
+ v(xstart.start) v(outp) v(outn)
echo "startup: 200 ns supply ramp, then 3 us of clocked operation"
tran 1n 3200n 0 1n

* Errors against the ladder's own ratios
let span = v(vrefp) - v(vrefn)
let error2 = v(tap2) - v(vrefn) - 0.25 * span
let error3 = v(tap3) - v(vrefn) - 0.375 * span
let error4 = v(vcm) - v(vrefn) - 0.5 * span
let error5 = v(tap5) - v(vrefn) - 0.625 * span
let error6 = v(tap6) - v(vrefn) - 0.75 * span
let common = 0.5 * (v(outp) + v(outn))

* Read every period 5 ns before CLK falls
* Each node settles against its own reading at the end of the run, which holds the
* ladder's small static error under the core's switched load.
let missing = 0
let reading = 0 * vector(8)
let final = 0 * vector(8)
let k = 31
let last_reference = 0
let last_bias = 0
while k ge 2
  let moment = k * 100n + 95n
  let index = 0
  foreach node v(tap2) v(tap3) v(vcm) v(tap5) v(tap6) v(vbn) v(vbcp) v(vbp)
    let value = -1
    meas tran value find $node at=$&moment > /dev/null
    if value lt 0
      let missing = missing + 1
    end
    let reading[index] = value
    let index = index + 1
  end
  let ideal = -1
  meas tran ideal find v(vrefn) at=$&moment > /dev/null
  let top = -1
  meas tran top find v(vrefp) at=$&moment > /dev/null
  let common_now = -1
  meas tran common_now find common at=$&moment > /dev/null
  if (ideal lt 0) + (top lt 0) + (common_now lt 0)
    let missing = missing + 1
  end

  * Subtract the ladder's ratios, so that a move of the references is not counted
  let reading[0] = reading[0] - 0.25 * (top - ideal) - ideal
  let reading[1] = reading[1] - 0.375 * (top - ideal) - ideal
  let reading[2] = reading[2] - 0.5 * (top - ideal) - ideal
  let reading[3] = reading[3] - 0.625 * (top - ideal) - ideal
  let reading[4] = reading[4] - 0.75 * (top - ideal) - ideal
  if k eq 31
    let final = reading
  end
  let deviation = abs(reading - final)
  let taps = vecmax(deviation[0,4])
  let bias = vecmax(deviation[5,7])
  if (taps gt 1m) & (last_reference eq 0)
    let last_reference = moment
  end
  if (bias gt 1m) & (last_bias eq 0)
    let last_bias = moment
  end
  if k eq 11
    let vcm_at = reading[2] - final[2]
    let tap_at = taps
  end
  let vcm_now = reading[2]
  echo "startup: $&moment s, VCM $&vcm_now V from ideal, worst tap $&taps V and worst bias $&bias V from the end, output common mode $&common_now V"
  let k = k - 1
end

* Report
* A settling time runs from the end of the ramp to the first reading after the last
* one outside 1 mV.
let fall = -1
meas tran fall when v(xstart.start)=0.5 fall=1 > /dev/null
if fall lt 0
  let missing = missing + 1
end
if missing gt 0
  echo "startup: $&missing measures failed, so no figure is printed"
else
  let reference_settle_us = (last_reference + 100n - 200n) * 1e6
  if last_reference eq 0
    let reference_settle_us = (295n - 200n) * 1e6
  end
  let bias_settle_us = (last_bias + 100n - 200n) * 1e6
  if last_bias eq 0
    let bias_settle_us = (295n - 200n) * 1e6
  end
  let vcm_error_mv = abs(vcm_at) * 1e3
  let tap_error_mv = tap_at * 1e3
  let vcm_offset_mv = final[2] * 1e3
  let path_off_us = (fall - 200n) * 1e6
  echo "startup: power-up path off $&path_off_us us after the ramp"
  echo "reference_settle_us = $&reference_settle_us"
  echo "bias_settle_us = $&bias_settle_us"
  echo "vcm_error_mv = $&vcm_error_mv"
  echo "tap_error_mv = $&tap_error_mv"
  echo "vcm_offset_mv = $&vcm_offset_mv"
end
.endc
.end
