* Phases bench
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Supplies from a ramp
* vdda and vddd feed the phase generator, its up-shifters, the track gates and
* their enable shifters alone, so that their current is the clock power. The decode
* and its DAC up-shifters have their own branches, and vstim feeds the bench's drivers.
vdda vdda 0 pwl(0 0 1n 0 21n {vdd})
vddd vddd 0 pwl(0 0 1n 0 21n {vddd})
vdda_decode vdda_decode 0 pwl(0 0 1n 0 21n {vdd})
vddd_decode vddd_decode 0 pwl(0 0 1n 0 21n {vddd})
vstim stim 0 pwl(0 0 1n 0 21n {vddd})

* Clock through 50 ohm and a kit inverter
* CLK rises at 50 ns + k * 100 ns and falls 50 ns later
vclk clksrc 0 pulse({vddd} 0 50n 0.2n 0.2n 50n 100n)
rclk clksrc clkr 50
xclk clk clkr stim 0 sg13g2_inv_4

* Phase generator and the six global up-shifters
xpg clk p1 p1d p2 p2d p1dn p2dn vddd 0 phase_generator
xsp1 p1 phi1 phi1b vddd vdda 0 up_shifter
xsp1d p1d phi1d phi1db vddd vdda 0 up_shifter
xsp2 p2 phi2 phi2b vddd vdda 0 up_shifter
xsp2d p2d phi2d phi2db vddd vdda 0 up_shifter
xsp1dn p1dn phi1dn phi1dnb vddd vdda 0 up_shifter
xsp2dn p2dn phi2dn phi2dnb vddd vdda 0 up_shifter

* Load every global phase net with its counted gates and wire
* The bench loads of the phase net loads (runs/phase_loads.md): the gates and wire on
* each net in the analog top, less the track gates, which are instanced here. en1b and
* en2b drive nothing.
xl1 phi1 0 cparasitic c=253f
xl2 phi1b 0 cparasitic c=267f
xl3 phi1d 0 cparasitic c=124f
xl4 phi1db 0 cparasitic c=149f
xl5 phi2 0 cparasitic c=246f
xl6 phi2b 0 cparasitic c=196f
xl7 phi2d 0 cparasitic c=124f
xl8 phi2db 0 cparasitic c=150f
xl9 phi1dn 0 cparasitic c=152f
xl11 phi2dn 0 cparasitic c=152f

* Tracking lines of the six stages through their gates, test taps off
* Each stage's test enable comes low through its own static up-shifter. Each line
* carries its stage's counted switch gates and wire (runs/phase_loads.md).
xen1 0 ten1 ten1b vddd vdda 0 up_shifter_static
xen2 0 ten2 ten2b vddd vdda 0 up_shifter_static
xen3 0 ten3 ten3b vddd vdda 0 up_shifter_static
xen4 0 ten4 ten4b vddd vdda 0 up_shifter_static
xen5 0 ten5 ten5b vddd vdda 0 up_shifter_static
xen6 0 ten6 ten6b vddd vdda 0 up_shifter_static
xtg1 phi1d phi1db ten1 ten1b trk1 trk1b tap1 tap1b vdda 0 track_gate
xtg2 phi2d phi2db ten2 ten2b trk2 trk2b tap2 tap2b vdda 0 track_gate
xtg3 phi1d phi1db ten3 ten3b trk3 trk3b tap3 tap3b vdda 0 track_gate
xtg4 phi2d phi2db ten4 ten4b trk4 trk4b tap4 tap4b vdda 0 track_gate
xtg5 phi1d phi1db ten5 ten5b trk5 trk5b tap5 tap5b vdda 0 track_gate
xtg6 phi2d phi2db ten6 ten6b trk6 trk6b tap6 tap6b vdda 0 track_gate
xlt1 trk1 0 cparasitic c=132f
xlt2 trk1b 0 cparasitic c=187f
xlt3 tap1 0 cparasitic c=55f
xlt4 tap1b 0 cparasitic c=59f
xlt5 trk2 0 cparasitic c=86f
xlt6 trk2b 0 cparasitic c=114f
xlt7 tap2 0 cparasitic c=55f
xlt8 tap2b 0 cparasitic c=58f
xlt9 trk3 0 cparasitic c=42f
xlt10 trk3b 0 cparasitic c=54f
xlt11 trk4 0 cparasitic c=42f
xlt12 trk4b 0 cparasitic c=54f
xlt13 trk5 0 cparasitic c=42f
xlt14 trk5b 0 cparasitic c=54f
xlt15 trk6 0 cparasitic c=42f
xlt16 trk6b 0 cparasitic c=54f
xlt17 tap3 0 cparasitic c=26f
xlt18 tap3b 0 cparasitic c=29f
xlt19 tap4 0 cparasitic c=26f
xlt20 tap4b 0 cparasitic c=29f
xlt21 tap5 0 cparasitic c=26f
xlt22 tap5b 0 cparasitic c=29f
xlt23 tap6 0 cparasitic c=26f
xlt24 tap6b 0 cparasitic c=29f

* Comparator codes through kit inverters
* Codes in the hold phases (Phi2) that start near 102, 202, 302, 402 and 502 ns:
* +1, 0, -1, 0 with hi rising 18 ns into hold, and a forced -1 against a +1 code
vhi hisrc 0 pwl(0 {vddd} 60n {vddd} 60.2n 0 160n 0 160.2n {vddd} 420n {vddd} 420.2n 0)
vlo losrc 0 pwl(0 {vddd} 60n {vddd} 60.2n 0 260n 0 260.2n {vddd} 360n {vddd} 360.2n 0)
vfc fcsrc 0 pwl(0 {vddd} 460n {vddd} 460.2n 0)
vfp fpsrc 0 {vddd}
vfm fmsrc 0 pwl(0 {vddd} 460n {vddd} 460.2n 0)
xhi hi hisrc stim 0 sg13g2_inv_1
xlo lo losrc stim 0 sg13g2_inv_1
xfc force fcsrc stim 0 sg13g2_inv_1
xfp fplus fpsrc stim 0 sg13g2_inv_1
xfm fminus fmsrc stim 0 sg13g2_inv_1

* Decode of one stage with its three DAC up-shifters
xdec hi lo p2 force fplus fminus dp dn dz vddd_decode 0 dac_decode
xsdp dp sp spb vddd_decode vdda_decode 0 up_shifter_dac
xsdn dn sn snb vddd_decode vdda_decode 0 up_shifter_dac
xsdz dz sz szb vddd_decode vdda_decode 0 up_shifter_dac

* DAC switch gates and wire of stage 1, the largest (runs/phase_loads.md)
xl13 sp 0 cparasitic c=43f
xl14 spb 0 cparasitic c=57f
xl15 sn 0 cparasitic c=44f
xl16 snb 0 cparasitic c=58f
xl17 sz 0 cparasitic c=22f
xl18 szb 0 cparasitic c=33f

.options method=gear reltol=1e-4
* Cap steps at 20 ps, the setting on which the edges were recorded
.tran 20p 560n 0 20p

.control
set num_threads=1
run

* Read the supplies
let va = v(vdda)[length(v(vdda)) - 1]
let vd = v(vddd)[length(v(vddd)) - 1]
let ha = va / 2
let hd = vd / 2
let lo10 = 0.1 * va
let hi90 = 0.9 * va
let missing = 0

* Mark every time as missing until its measure runs
* Measures write to /dev/null, because every "name = number" line is a figure.
foreach name t_ck_fall t_p1_fall t_p1d_fall t_p2_rise t_p2d_rise t_p1b_rise t_p1db_rise t_p2b_fall t_p2db_fall t_p2_fall t_p2d_fall t_p1_rise t_p1d_rise t_p2b_rise t_p2db_rise t_p1b_fall t_p1db_fall t_n1_rise t_n2_fall t_n2_rise t_n1_fall t_tr1_fall t_tr1b_rise t_tr2_fall t_tr2b_rise
  let $name = -1
end

* Edges around the CLK fall at 400 ns and the CLK rise at 450 ns
meas tran t_ck_fall when v(clk)=hd fall=1 td=390n > /dev/null
meas tran t_p1_fall when v(phi1)=ha fall=1 td=390n > /dev/null
meas tran t_p1d_fall when v(phi1d)=ha fall=1 td=390n > /dev/null
meas tran t_p2_rise when v(phi2)=ha rise=1 td=390n > /dev/null
meas tran t_p2d_rise when v(phi2d)=ha rise=1 td=390n > /dev/null
meas tran t_p1b_rise when v(phi1b)=ha rise=1 td=390n > /dev/null
meas tran t_p1db_rise when v(phi1db)=ha rise=1 td=390n > /dev/null
meas tran t_p2b_fall when v(phi2b)=ha fall=1 td=390n > /dev/null
meas tran t_p2db_fall when v(phi2db)=ha fall=1 td=390n > /dev/null
meas tran t_n1_rise when v(phi1dn)=ha rise=1 td=390n > /dev/null
meas tran t_n2_fall when v(phi2dn)=ha fall=1 td=390n > /dev/null
meas tran t_p2_fall when v(phi2)=ha fall=1 td=440n > /dev/null
meas tran t_p2d_fall when v(phi2d)=ha fall=1 td=440n > /dev/null
meas tran t_p1_rise when v(phi1)=ha rise=1 td=440n > /dev/null
meas tran t_p1d_rise when v(phi1d)=ha rise=1 td=440n > /dev/null
meas tran t_p2b_rise when v(phi2b)=ha rise=1 td=440n > /dev/null
meas tran t_p2db_rise when v(phi2db)=ha rise=1 td=440n > /dev/null
meas tran t_p1b_fall when v(phi1b)=ha fall=1 td=440n > /dev/null
meas tran t_p1db_fall when v(phi1db)=ha fall=1 td=440n > /dev/null
meas tran t_n2_rise when v(phi2dn)=ha rise=1 td=440n > /dev/null
meas tran t_n1_fall when v(phi1dn)=ha fall=1 td=440n > /dev/null
meas tran t_tr1_fall when v(trk1)=ha fall=1 td=390n > /dev/null
meas tran t_tr1b_rise when v(trk1b)=ha rise=1 td=390n > /dev/null
meas tran t_tr2_fall when v(trk2)=ha fall=1 td=440n > /dev/null
meas tran t_tr2b_rise when v(trk2b)=ha rise=1 td=440n > /dev/null
foreach name t_ck_fall t_p1_fall t_p1d_fall t_p2_rise t_p2d_rise t_p1b_rise t_p1db_rise t_p2b_fall t_p2db_fall t_p2_fall t_p2d_fall t_p1_rise t_p1d_rise t_p2b_rise t_p2db_rise t_p1b_fall t_p1db_fall t_n1_rise t_n2_fall t_n2_rise t_n1_fall t_tr1_fall t_tr1b_rise t_tr2_fall t_tr2b_rise
  if $name lt 0
    let missing = missing + 1
  end
end

* Take each gap as the worst of the true and complement nets
* The stages' gated tracking lines count as the delayed phase that they copy.
let g12 = 1e9 * (t_p2_rise - t_p1d_fall)
let g12b = 1e9 * (t_p2b_fall - t_p1db_rise)
let g12t = 1e9 * (t_p2_rise - t_tr1_fall)
let g12tb = 1e9 * (t_p2b_fall - t_tr1b_rise)
let g21 = 1e9 * (t_p1_rise - t_p2d_fall)
let g21b = 1e9 * (t_p1b_fall - t_p2db_rise)
let g21t = 1e9 * (t_p1_rise - t_tr2_fall)
let g21tb = 1e9 * (t_p1b_fall - t_tr2b_rise)
let gap_12 = g12
if g12b lt gap_12
  let gap_12 = g12b
end
if g12t lt gap_12
  let gap_12 = g12t
end
if g12tb lt gap_12
  let gap_12 = g12tb
end
let gap_21 = g21
if g21b lt gap_21
  let gap_21 = g21b
end
if g21t lt gap_21
  let gap_21 = g21t
end
if g21tb lt gap_21
  let gap_21 = g21tb
end

* Take how long the tracking lines open after the top plates
* Each stage's gated line must open its bottom plates after its top-plate phase has fallen.
let track_after_top = 1e9 * (t_tr1_fall - t_p1_fall)
if 1e9 * (t_tr1b_rise - t_p1b_rise) lt track_after_top
  let track_after_top = 1e9 * (t_tr1b_rise - t_p1b_rise)
end
if 1e9 * (t_tr2_fall - t_p2_fall) lt track_after_top
  let track_after_top = 1e9 * (t_tr2_fall - t_p2_fall)
end
if 1e9 * (t_tr2b_rise - t_p2b_rise) lt track_after_top
  let track_after_top = 1e9 * (t_tr2b_rise - t_p2b_rise)
end

* Delayed phases and the overlap of the Dn phases
let phi1d_rise = 1e9 * (t_p1d_rise - t_p1_rise)
let phi1d_fall = 1e9 * (t_p1d_fall - t_p1_fall)
let phi2d_rise = 1e9 * (t_p2d_rise - t_p2_rise)
let phi2d_fall = 1e9 * (t_p2d_fall - t_p2_fall)
let dn_a = 1e9 * (t_n2_fall - t_n1_rise)
let dn_b = 1e9 * (t_n1_fall - t_n2_rise)
let dn_overlap = dn_a
if dn_b lt dn_a
  let dn_overlap = dn_b
end
let clk_to_phi1 = 1e9 * (t_p1_fall - t_ck_fall)

* Find the slowest 10-90% edge of the global nets
let edge_max = 0
foreach net phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db phi1dn phi1dnb phi2dn phi2dnb trk1 trk1b trk2 trk2b
  let er = -1
  let ef = -1
  meas tran er trig v({$net}) val=lo10 rise=1 td=340n targ v({$net}) val=hi90 rise=1 td=340n > /dev/null
  meas tran ef trig v({$net}) val=hi90 fall=1 td=340n targ v({$net}) val=lo10 fall=1 td=340n > /dev/null
  if er lt 0
    let missing = missing + 1
  end
  if ef lt 0
    let missing = missing + 1
  end
  if 1e9 * er gt edge_max
    let edge_max = 1e9 * er
  end
  if 1e9 * ef gt edge_max
    let edge_max = 1e9 * ef
  end
end

* Time the decode from hold or from the comparator
* hold rises with Phi2 near 102, 202 and 302 ns, and hi rises at 420 ns
foreach name th1 tl1 tq1 th2 tl2 tq2 th3 tl3 tq3 tc4 tl4 tq4 tq5
  let $name = -1
end
meas tran th1 when v(p2)=hd rise=1 td=95n > /dev/null
meas tran tl1 when v(dp)=hd rise=1 td=95n > /dev/null
meas tran tq1 when v(sp)=ha rise=1 td=95n > /dev/null
meas tran th2 when v(p2)=hd rise=1 td=195n > /dev/null
meas tran tl2 when v(dz)=hd rise=1 td=195n > /dev/null
meas tran tq2 when v(sz)=ha rise=1 td=195n > /dev/null
meas tran th3 when v(p2)=hd rise=1 td=295n > /dev/null
meas tran tl3 when v(dn)=hd rise=1 td=295n > /dev/null
meas tran tq3 when v(sn)=ha rise=1 td=295n > /dev/null
meas tran tc4 when v(hi)=hd rise=1 td=410n > /dev/null
meas tran tl4 when v(dp)=hd rise=1 td=410n > /dev/null
meas tran tq4 when v(sp)=ha rise=1 td=410n > /dev/null
meas tran tq5 when v(sn)=ha rise=1 td=495n > /dev/null
foreach name th1 tl1 tq1 th2 tl2 tq2 th3 tl3 tq3 tc4 tl4 tq4 tq5
  if $name lt 0
    let missing = missing + 1
  end
end

* Take the worst path to the DAC line and to the decode output alone
let decode = 1e9 * (tq1 - th1)
if 1e9 * (tq2 - th2) gt decode
  let decode = 1e9 * (tq2 - th2)
end
if 1e9 * (tq3 - th3) gt decode
  let decode = 1e9 * (tq3 - th3)
end
if 1e9 * (tq4 - tc4) gt decode
  let decode = 1e9 * (tq4 - tc4)
end
let decode_logic = 1e9 * (tl1 - th1)
if 1e9 * (tl2 - th2) gt decode_logic
  let decode_logic = 1e9 * (tl2 - th2)
end
if 1e9 * (tl3 - th3) gt decode_logic
  let decode_logic = 1e9 * (tl3 - th3)
end
if 1e9 * (tl4 - tc4) gt decode_logic
  let decode_logic = 1e9 * (tl4 - tc4)
end

* Time the DAC switches opening as hold falls
* A switch is open once its true line has fallen and its complement risen.
let decode_off = 0
foreach step 1 2 3
  let tf = -1
  let toff = -1
  let tonb = -1
  if $step eq 1
    meas tran tf when v(p2)=hd fall=1 td=140n > /dev/null
    meas tran toff when v(sp)=ha fall=1 td=140n > /dev/null
    meas tran tonb when v(spb)=ha rise=1 td=140n > /dev/null
  end
  if $step eq 2
    meas tran tf when v(p2)=hd fall=1 td=240n > /dev/null
    meas tran toff when v(sz)=ha fall=1 td=240n > /dev/null
    meas tran tonb when v(szb)=ha rise=1 td=240n > /dev/null
  end
  if $step eq 3
    meas tran tf when v(p2)=hd fall=1 td=340n > /dev/null
    meas tran toff when v(sn)=ha fall=1 td=340n > /dev/null
    meas tran tonb when v(snb)=ha rise=1 td=340n > /dev/null
  end
  if tf lt 0 or toff lt 0 or tonb lt 0
    let missing = missing + 1
  end
  if 1e9 * (toff - tf) gt decode_off
    let decode_off = 1e9 * (toff - tf)
  end
  if 1e9 * (tonb - tf) gt decode_off
    let decode_off = 1e9 * (tonb - tf)
  end
end

* Find the slowest 10-90% edge of the DAC lines
* Each line rises and falls once after 95 ns.
let dac_edge_max = 0
foreach net sp spb sn snb sz szb
  let er = -1
  let ef = -1
  meas tran er trig v({$net}) val=lo10 rise=1 td=95n targ v({$net}) val=hi90 rise=1 td=95n > /dev/null
  meas tran ef trig v({$net}) val=hi90 fall=1 td=95n targ v({$net}) val=lo10 fall=1 td=95n > /dev/null
  if er lt 0
    let missing = missing + 1
  end
  if ef lt 0
    let missing = missing + 1
  end
  if 1e9 * er gt dac_edge_max
    let dac_edge_max = 1e9 * er
  end
  if 1e9 * ef gt dac_edge_max
    let dac_edge_max = 1e9 * ef
  end
end

* Count DAC line crossings that no decode edge explains
* Every decode edge moves its true and complement line once through 10% and
* once through 90%, so a glitch of a tenth of VDDA adds two crossings.
let late = time gt 60e-9
let points = length(time)
let line_crossings = 0
foreach net sp spb sn snb sz szb
  foreach level lo10 hi90
    let above = v({$net}) gt $level
    let steps = abs(above[1, points - 1] - above[0, points - 2]) * late[1, points - 1]
    let line_crossings = line_crossings + mean(steps) * length(steps)
  end
end
let input_crossings = 0
foreach net dp dn dz
  let above = v({$net}) gt hd
  let steps = abs(above[1, points - 1] - above[0, points - 2]) * late[1, points - 1]
  let input_crossings = input_crossings + mean(steps) * length(steps)
end
let dac_glitches = line_crossings - 4 * input_crossings

* Count DAC lines high together after start-up, and a forced code that failed
* A decision that arrives inside hold (410 to 460 ns) is counted apart.
let high_p = v(sp) gt ha
let high_n = v(sn) gt ha
let high_z = v(sz) gt ha
let both = high_p * high_n + high_p * high_z + high_n * high_z
let overlap = integ(both * (time gt 60e-9) * ((time lt 410e-9) + (time gt 460e-9)))
let dac_overlap = 1e9 * overlap[length(overlap) - 1]
let overlap = integ(both * (time gt 410e-9) * (time lt 460e-9))
let late_overlap = 1e9 * overlap[length(overlap) - 1]
let spmax = -1
meas tran spmax max v(sp) from=495n to=555n > /dev/null
if spmax lt 0
  let missing = missing + 1
end
let decode_errors = (spmax gt ha) + (tq5 lt 0)

* Take the largest gate-source voltage of any hv device
* Every hv source here sits on a rail, so a gate's distance from either rail is its VGS.
let vgs_max = 0
foreach inst xsp1 xsp1d xsp2 xsp2d xsp1dn xsp2dn
  foreach node a b o1 o2 c1
    let g = v({$inst}.{$node})
    let up = vecmax(g)
    let down = vecmax(v(vdda) - g)
    if up gt vgs_max
      let vgs_max = up
    end
    if down gt vgs_max
      let vgs_max = down
    end
  end
end
* The DAC up-shifters drive their hv gates from nodes a and b alone.
foreach inst xsdp xsdn xsdz
  foreach node a b
    let g = v({$inst}.{$node})
    let up = vecmax(g)
    let down = vecmax(v(vdda) - g)
    if up gt vgs_max
      let vgs_max = up
    end
    if down gt vgs_max
      let vgs_max = down
    end
  end
end

* Take each hv gate against its drain as well
* A drain need not sit on a rail: a latch node above VDDA faces the other node near ground
* across the gate of a pull-up or keeper, and a pull-down's gate faces its latch node.
set shifters = ( xsp1 xsp1d xsp2 xsp2d xsp1dn xsp2dn )
set trues = ( phi1 phi1d phi2 phi2d phi1dn phi2dn )
set complements = ( phi1b phi1db phi2b phi2db phi1dnb phi2dnb )
let i = 1
while i <= 6
  set s = $shifters[$&i]
  set o = $trues[$&i]
  set ob = $complements[$&i]
  set gates = ( {$s}.ina {$s}.inb {$s}.b {$s}.a {$s}.a {$s}.o1 {$s}.o2 {$s}.a {$s}.c1 )
  set drains = ( {$s}.a {$s}.b {$s}.a {$s}.b {$s}.o1 {$s}.o2 $o {$s}.c1 $ob )
  let j = 1
  while j <= 9
    set g = $gates[$&j]
    set d = $drains[$&j]
    let value = vecmax(abs(v($g) - v($d)))
    if value gt vgs_max
      let vgs_max = value
    end
    let j = j + 1
  end
  let i = i + 1
end
* Take the track gates' and enable shifters' gates against their drains and sources
* Each enable's latch pair faces itself across its pull-ups, and each pass device's
* gate, an enable line, faces the phase and the lines that it passes.
set tens = ( ten1 ten2 ten3 ten4 ten5 ten6 )
set tenbs = ( ten1b ten2b ten3b ten4b ten5b ten6b )
set trks = ( trk1 trk2 trk3 trk4 trk5 trk6 )
set trkbs = ( trk1b trk2b trk3b trk4b trk5b trk6b )
set taps = ( tap1 tap2 tap3 tap4 tap5 tap6 )
set tapbs = ( tap1b tap2b tap3b tap4b tap5b tap6b )
set phases = ( phi1d phi2d phi1d phi2d phi1d phi2d )
set phasebs = ( phi1db phi2db phi1db phi2db phi1db phi2db )
let i = 1
while i <= 6
  set gates = ( $tens[$&i] $tenbs[$&i] )
  set drains = ( $tenbs[$&i] $phases[$&i] $phasebs[$&i] $trks[$&i] $trkbs[$&i] $taps[$&i] $tapbs[$&i] )
  foreach g $gates
    foreach d $drains
      let value = vecmax(abs(v($g) - v($d)))
      if value gt vgs_max
        let vgs_max = value
      end
    end
  end
  let i = i + 1
end
set shifters = ( xsdp xsdn xsdz )
set trues = ( sp sn sz )
set complements = ( spb snb szb )
let i = 1
while i <= 3
  set s = $shifters[$&i]
  set o = $trues[$&i]
  set ob = $complements[$&i]
  set gates = ( {$s}.ina {$s}.inb {$s}.b {$s}.a {$s}.a {$s}.b )
  set drains = ( {$s}.a {$s}.b {$s}.a {$s}.b $o $ob )
  let j = 1
  while j <= 6
    set g = $gates[$&j]
    set d = $drains[$&j]
    let value = vecmax(abs(v($g) - v($d)))
    if value gt vgs_max
      let vgs_max = value
    end
    let j = j + 1
  end
  let i = i + 1
end

* Average the supplies over the last two periods
meas tran ia avg i(vdda) from=350n to=550n > /dev/null
meas tran id avg i(vddd) from=350n to=550n > /dev/null
let ivdda = -1e6 * ia
let ivddd = -1e6 * id
let power = 1e-3 * (ivdda * va + ivddd * vd)

* Report
echo "gap_12_ns = $&gap_12"
echo "gap_21_ns = $&gap_21"
echo "phi1d_rise_ns = $&phi1d_rise"
echo "phi1d_fall_ns = $&phi1d_fall"
echo "phi2d_rise_ns = $&phi2d_rise"
echo "phi2d_fall_ns = $&phi2d_fall"
echo "track_gap_12_ns = $&g12t"
echo "track_gap_21_ns = $&g21t"
echo "track_after_top_ns = $&track_after_top"
echo "dn_overlap_ns = $&dn_overlap"
echo "clk_to_phi1_ns = $&clk_to_phi1"
echo "edge_max_ns = $&edge_max"
echo "decode_ns = $&decode"
echo "decode_logic_ns = $&decode_logic"
echo "decode_off_ns = $&decode_off"
echo "dac_edge_max_ns = $&dac_edge_max"
echo "dac_glitches = $&dac_glitches"
echo "dac_overlap_ns = $&dac_overlap"
echo "late_overlap_ns = $&late_overlap"
echo "decode_errors = $&decode_errors"
echo "vgs_max_v = $&vgs_max"
echo "ivdda_ua = $&ivdda"
echo "ivddd_ua = $&ivddd"
echo "power_mw = $&power"
echo "failed_measures = $&missing"
.endc
.end
