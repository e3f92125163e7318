Comparator thresholds by bisection

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* reltol 2e-3 takes a third of the CPU time of 1e-4 and moved no threshold in the runs compared.
* Trapezoidal integration takes a quarter less time than gear; over 12 mismatch samples at
* three corners it moved 3 of 60 thresholds by the 1 mV bisection step (runs/cpu_times.md).
* trtol 1, which an XSPICE bridge on the outputs used to force: at trtol 3 or 7 trapezoidal
* integration puts a numerical overshoot of 0.1 V on the latch nodes, which vgs_max_v
* reports, and gear at trtol 7 gives decision_ns 3% short of gear at reltol 1e-4.
.options method=trap reltol=2e-3 trtol=1

* Supplies from a ramp
* The clock driver has its own VDDA source, so the comparator supply charge is measured alone
vddd vddd 0 pwl(0 0 1n {vddd})
vdda vdda 0 pwl(0 0 1n {vdd})
vclock vclock 0 pwl(0 0 1n {vdd})
vground ground 0 0

* References through 50 ohm
vrefp referencep 0 1.75
vrefn referencen 0 1.25
rrefp referencep vrefp 50
rrefn referencen vrefn 50
xladder vrefp vrefn tap2 tap3 vcm tap5 tap6 0 ladder

* Clock through the comparator strobes
* No kit standard cell takes VDDA, so two hv inverters at the rated lengths, sized like the
* up-shifter's last two stages, stand in for the phase's up-shifter. The sub-ADC pair and the
* flash each get their own strobe block, as in the converter, so the comparators see the
* strobe's edges. The phase falls at 4 ns and every 4 ns after and stays low for 2 ns; each
* strobe rises a few hundred ps after it falls
vphase phasesource 0 pulse({vdd} 0 3.8n 200p 200p 1.8n 4n)
xbuffer1 phaseb phasesource 0 0 sg13_hv_nmos w=2u l=0.6u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xbuffer2 phaseb phasesource vclock vclock sg13_hv_pmos w=5u l=0.5u ng=1 as=2p ad=2p ps=10.8u pd=10.8u
xdrive1 phase phaseb 0 0 sg13_hv_nmos w=7.2u l=0.6u ng=1 as=2.88p ad=2.88p ps=15.2u pd=15.2u
xdrive2 phase phaseb vclock vclock sg13_hv_pmos w=18u l=0.5u ng=1 as=7.2p ad=7.2p ps=36.8u pd=36.8u
* Phi1's counted load less its junctions (runs/phase_loads.md), 253 fF, less the gates of
* the bench's two strobes, 12.7 fF each
xwphase phase 0 cparasitic c=228f
xstrobe phase clk vclock 0 strobe
xstrobeflash phase flashclk vclock 0 strobe

* Sub-ADC pair at +Vref/4 and -Vref/4
vinp0 sourcep0 0 pwl(0 1.5625 1 1.5625)
vinn0 sourcen0 0 pwl(0 1.4375 1 1.4375)
rinp0 sourcep0 inp0 50
rinn0 sourcen0 inn0 50
xcomparator0 inp0 inn0 tap5 tap3 clk latch0 latchn0 vdda 0 comparator
xshifter0 latch0 out0 vdda vddd 0 down_shifter

vinp1 sourcep1 0 pwl(0 1.4375 1 1.4375)
vinn1 sourcen1 0 pwl(0 1.5625 1 1.5625)
rinp1 sourcep1 inp1 50
rinn1 sourcen1 inn1 50
xcomparator1 inp1 inn1 tap3 tap5 clk latch1 latchn1 vdda 0 comparator
xshifter1 latch1 out1 vdda vddd 0 down_shifter

* Flash comparators at -Vref/2, 0 and +Vref/2
* Wired to the taps and sized as in the flash, each on its own source
vinp2 sourcep2 0 pwl(0 1.375 1 1.375)
vinn2 sourcen2 0 pwl(0 1.625 1 1.625)
rinp2 sourcep2 inp2 50
rinn2 sourcen2 inn2 50
xcomparator2 inp2 inn2 tap2 tap6 flashclk latch2 latchn2 vdda 0 comparator lpair=1.2u
xshifter2 latch2 out2 vdda vddd 0 down_shifter

vinp3 sourcep3 0 pwl(0 1.5 1 1.5)
vinn3 sourcen3 0 pwl(0 1.5 1 1.5)
rinp3 sourcep3 inp3 50
rinn3 sourcen3 inn3 50
xcomparator3 inp3 inn3 vcm vcm flashclk latch3 latchn3 vdda 0 comparator
xshifter3 latch3 out3 vdda vddd 0 down_shifter

vinp4 sourcep4 0 pwl(0 1.625 1 1.625)
vinn4 sourcen4 0 pwl(0 1.375 1 1.375)
rinp4 sourcep4 inp4 50
rinn4 sourcen4 inn4 50
xcomparator4 inp4 inn4 tap6 tap2 flashclk latch4 latchn4 vdda 0 comparator lpair=1.2u
xshifter4 latch4 out4 vdda vddd 0 down_shifter

* Logic loads
* A kit gate input on every down-shifter output. The converter's bridges into the
* logic load no node, so the bench carries none.
xload0 loadout0 out0 vddd 0 sg13g2_inv_1
xload1 loadout1 out1 vddd 0 sg13g2_inv_1
xload2 loadout2 out2 vddd 0 sg13g2_inv_1
xload3 loadout3 out3 vddd 0 sg13g2_inv_1
xload4 loadout4 out4 vddd 0 sg13g2_inv_1

.control
set num_threads=1

* Search window of each threshold
* Comparators 0 to 4: sub-ADC +Vref/4 and -Vref/4, flash -Vref/2, 0 and +Vref/2
let ideal = vector(5)
let ideal[0] = 0.125
let ideal[1] = -0.125
let ideal[2] = -0.25
let ideal[3] = 0
let ideal[4] = 0.25

* Common modes of the signal pair
* The OTA outputs that the sub-ADCs and the flash read stay within 20 mV of VCM, so each
* threshold is found at VCM and at both ends of that range
let common = vector(3)
let common[0] = 1.5
let common[1] = 1.48
let common[2] = 1.52
echo "comparator bench: signal common modes 1.5, 1.48 and 1.52 V"

* Bisect every threshold at each common mode
* One transient: each strobe is read 3.2 ns after its phase falls, while the SR latch holds it,
* and the next input is set during the reset that follows. Strobes 1 to 7 bisect in 64 mV on
* either side of the ideal threshold at VCM, 8 and 9 time the decision, and 10 to 17 bisect at
* VCM - 20 mV and VCM + 20 mV.
* 64 mV holds every error that the 60 mV limit can pass. The threshold grows as the signal
* common mode falls: at VCM - 20 mV it was 1.064 to 1.089 times the one at VCM in 12 mismatch
* decks at three corners, and 1.08 times it within 2.4 mV; for the flash's +-Vref/2
* comparators at L 1.2u, 1.055 to 1.065 times in 22 decks at fast_cold, so their windows
* take 1.06. Four strobes in 8 mV on either side of that estimate, rounded to the first
* search's 1 mV grid, keep the 1 mV step at VCM - 20 mV.
* Four strobes in 8 mV on either side of the mirror image of that threshold about the one at
* VCM, within 2.5 mV in the same decks, do the same at VCM + 20 mV. A threshold that ends
* within 1 mV of its window's edge may lie outside it, and voids the run.
* period and read must match the phase source vphase.
let strobes = 0
let misread = 0
let clipped = 0
let thresholds = vector(15)
let first = vector(5)
* Threshold growth at VCM - 20 mV, in mV per V of threshold at VCM
let growth = vector(5)
let growth[0] = 80
let growth[1] = 80
let growth[2] = 60
let growth[3] = 80
let growth[4] = 60
let edge = 4e-9
let period = 4e-9
let read = 3.2e-9
let check = edge + read
stop when time > $&check
* Cap steps at 100 ps, the setting on which the thresholds were recorded
tran 100p 71.2n 0 100p
foreach round 0 1 2
  let cm = common[$round]
  let centre = ideal
  let half = 0.064
  let rounds = 7
  if $round = 1
    let centre = threshold + 0.001 * floor(threshold * growth + 0.5)
    let half = 0.008
    let rounds = 4
  end
  if $round = 2
    foreach k 0 1 2 3 4
      let centre[$k] = 2 * threshold[$k] - thresholds[5 + $k]
    end
    let half = 0.008
    let rounds = 4
  end
  let low = centre - half
  let high = centre + half
  let steps = 0
  while steps < rounds
    let middle = (low + high) / 2
    * Set the next input; the deck's sources already hold the first
    if strobes gt 0
      foreach k 0 1 2 3 4
        let plus = cm + middle[$k] / 2
        let minus = cm - middle[$k] / 2
        alter @vinp{$k}[pwl] = [ 0 $&plus 1 $&plus ]
        alter @vinn{$k}[pwl] = [ 0 $&minus 1 $&minus ]
      end
      let check = check + period
      stop when time > $&check
      resume
    end
    delete all
    let last = length(time) - 1
    let clocklow = v(vdda)[last] / 2 - v(clk)[last]
    let flashlow = v(vdda)[last] / 2 - v(flashclk)[last]
    foreach k 0 1 2 3 4
      let decided = v(out$k)[last] - v(vddd)[last] / 2
      if decided gt 0
        let high[$k] = middle[$k]
      else
        let low[$k] = middle[$k]
      end
    end
    let steps = steps + 1
    let strobes = strobes + 1
    if clocklow lt 0 or flashlow lt 0
      let misread = misread + 1
      echo "comparator bench: strobe $&strobes was read while a clock was high"
    end
    echo "comparator bench: bisection strobe $&strobes of 17 read"
  end
  foreach k 0 1 2 3 4
    let found = (low[$k] + high[$k]) / 2
    let thresholds[5 * $round + $k] = found
    if abs(found - centre[$k]) gt half - 0.001
      let clipped = clipped + 1
    end
  end
  if $round = 0
    let threshold = (low + high) / 2

    * Decision strobes
    * Strobes 8 and 9 sit 3.9 mV on either side of the threshold, each away from the decision
    * that the output holds, so both edges of every comparator are timed
    foreach k 0 1 2 3 4
      let first[$k] = 1
      let held = v(out$k)[last] - v(vddd)[last] / 2
      if held gt 0
        let first[$k] = -1
      end
    end
    foreach n 0 1
      foreach k 0 1 2 3 4
        let overdrive = 0.0039 * first[$k] * (1 - 2 * $n)
        let plus = 1.5 + (threshold[$k] + overdrive) / 2
        let minus = 1.5 - (threshold[$k] + overdrive) / 2
        alter @vinp{$k}[pwl] = [ 0 $&plus 1 $&plus ]
        alter @vinn{$k}[pwl] = [ 0 $&minus 1 $&minus ]
      end
      let check = check + period
      stop when time > $&check
      resume
      delete all
      let strobes = strobes + 1
    end
  end
end

* Report each threshold error
* Each comparator's error is the worst over the three common modes. A strobe read while the
* clock was high may hold no decision, so its run prints no threshold. Print the error as a
* magnitude, since the limit is a maximum alone, which a negative error would always meet.
foreach k 0 1 2 3 4
  let error = 0
  foreach round 0 1 2
    let found = 1000 * thresholds[5 * $round + $k]
    let shown = floor(found * 10 + 0.5) / 10
    let cm = common[$round]
    echo "comparator $k: threshold $&shown mV at a common mode of $&cm V"
    let deviation = found - 1000 * ideal[$k]
    if abs(deviation) gt abs(error)
      let error = deviation
    end
  end
  if misread = 0 and clipped = 0
    let size = abs(error)
    echo "comparator $k: error $&error mV with its sign"
    echo "threshold_error_mv = $&size"
  end
end
if misread gt 0
  echo "comparator bench: $&misread strobes were misread, so no threshold error is printed"
end
if clipped gt 0
  echo "comparator bench: $&clipped thresholds reached the edge of their window, so no threshold error is printed"
end
foreach round 0 1 2
  let cm = common[$round]
  echo "common_mode_v = $&cm"
end

* Decision time at 1 LSB of overdrive
* The clock crossing is the first after the strobe; the output crossing is the last before the
* read, so a glitch of the SR latch cannot shorten the figure. Both are interpolated linearly
let index = vector(length(time))
let last = length(time) - 1
let halfa = v(vdda)[last] / 2
let halfd = v(vddd)[last] / 2
let timed = edge + 7 * period - 0.3e-9
let decision = 0
let edges = 0
foreach k 0 1 2 3 4
  set clock = clk
  if $k gt 1
    set clock = flashclk
  end
  foreach n 0 1
    let start = timed + $n * period
    let rise = (first[$k] * (1 - 2 * $n)) gt 0
    let wrong = (time gt start) * (time lt (start + read)) * ((v(out$k) lt halfd) eq rise)
    let clockup = (time gt start) * (v($clock) gt halfa)
    let i = vecmin(index + 1e9 * (1 - clockup))
    let j = vecmax(index * wrong) + 1
    let delay = -1
    if vecmax(wrong) gt 0
      let settled = (v(out$k)[j] - halfd) * (2 * rise - 1)
      if settled gt 0
        let slope = (v($clock)[i] - v($clock)[i - 1]) / (time[i] - time[i - 1])
        let tclock = time[i] - (v($clock)[i] - halfa) / slope
        let slope = (v(out$k)[j] - v(out$k)[j - 1]) / (time[j] - time[j - 1])
        let toutput = time[j] - (v(out$k)[j] - halfd) / slope
        let delay = (toutput - tclock) * 1e9
        let edges = edges + 1
        if delay gt decision
          let decision = delay
        end
      end
    end
    echo "comparator $k: decision $&delay ns for strobe $n of 2"
  end
end
if edges = 10
  let decision_ns = decision
  echo "decision_ns = $&decision_ns"
else
  echo "comparator bench: only $&edges of 10 decision edges were found, so no decision time is printed"
end

* Tap movement while strobing
let before = (time gt 2.5e-9) * (time lt 3.7e-9)
let during = (time gt edge) * (time lt check)
foreach tap tap2 tap3 vcm tap5 tap6
  let settled = mean(v($tap) * before) / mean(before)
  let down = 1000 * (settled - vecmin(v($tap) + 10 * (1 - during)))
  let up = 1000 * (vecmax(v($tap) - 10 * (1 - during)) - settled)
  echo "comparator bench: $tap moves $&down mV down and $&up mV up while strobing"
end

* Ladder current through the 50 ohm reference sources
let ladder = (v(referencep)[last] - v(vrefp)[last]) / 50 * 1e6
echo "comparator bench: the ladder draws $&ladder uA from VREFP"

* Supply charge of the comparators
* Eight strobes from the second on, scaled to one strobe every 100 ns
let strobing = (time gt (edge + period - 0.3e-9)) * (time lt (edge + 9 * period - 0.3e-9))
let charge = integ(i(vdda) * strobing)
let power = -charge[last] / 8 * 1e7 * v(vdda)[last] * 1e6 / 5
echo "comparator bench: $&power uW for each comparator at 10 MHz, clock driver excluded"

* Gate and terminals of every hv device in the comparators and down-shifters
* Either diffusion counts as the source, so a reverse-biased switch is included
set gates = ( )
set terminals = ( )
set positive = ( inp0 inp1 inp2 inp3 inp4 )
set negative = ( inn0 inn1 inn2 inn3 inn4 )
set referencep = ( tap5 tap3 tap2 vcm tap6 )
set referencen = ( tap3 tap5 tap6 vcm tap2 )
set clocks = ( clk clk flashclk flashclk flashclk )
let i = 1
while i <= 5
  let k = i - 1
  set c = xcomparator$&k
  set ip = $positive[$&i]
  set in = $negative[$&i]
  set rp = $referencep[$&i]
  set rn = $referencen[$&i]
  set op = latch$&k
  set on = latchn$&k
  set sh = xshifter$&k
  set ck = $clocks[$&i]
  set gates = ( $gates $ck $ck $ip $ip $in $in $rn $rn $rp $rp )
  set terminals = ( $terminals {$c}.tail ground {$c}.drainp {$c}.tail {$c}.drainn {$c}.tail {$c}.drainp {$c}.tail {$c}.drainn {$c}.tail )
  set gates = ( $gates {$c}.resetn {$c}.resetn {$c}.setn {$c}.setn {$c}.resetn {$c}.resetn {$c}.setn {$c}.setn )
  set terminals = ( $terminals {$c}.setn {$c}.drainp {$c}.resetn {$c}.drainn {$c}.setn vdda {$c}.resetn vdda )
  set gates = ( $gates $ck $ck $ck $ck $ck $ck $ck $ck )
  set terminals = ( $terminals {$c}.setn vdda {$c}.resetn vdda {$c}.drainp vdda {$c}.drainn vdda )
  set gates = ( $gates {$c}.setn {$c}.setn {$c}.setn {$c}.setn {$c}.resetn {$c}.resetn {$c}.resetn {$c}.resetn )
  set terminals = ( $terminals {$c}.set ground {$c}.set vdda {$c}.reset ground {$c}.reset vdda )
  set gates = ( $gates {$c}.reset {$c}.reset $on $on {$c}.reset {$c}.reset $on $on )
  set terminals = ( $terminals $op ground $op ground {$c}.stackp vdda $op {$c}.stackp )
  set gates = ( $gates {$c}.set {$c}.set $op $op {$c}.set {$c}.set $op $op )
  set terminals = ( $terminals $on ground $on ground {$c}.stackn vdda $on {$c}.stackn )
  set gates = ( $gates {$c}.set {$c}.set {$c}.reset {$c}.reset )
  set terminals = ( $terminals vdda $op vdda $on )
  set gates = ( $gates $op $op $op $op $op $op {$sh}.inb {$sh}.inb )
  set terminals = ( $terminals {$sh}.inb ground {$sh}.inb vdda {$sh}.middle ground vddd {$sh}.middle )
  let i = i + 1
end

* Gate and terminals of every hv device in the two strobes
set blocks = ( xstrobe xstrobeflash )
set blockclocks = ( clk flashclk )
let i = 1
while i <= 2
  set s = $blocks[$&i]
  set out = $blockclocks[$&i]
  set gates = ( $gates phase phase phase {$s}.sensed {$s}.sensed {$s}.sensed {$s}.inner {$s}.inner {$s}.inner )
  set terminals = ( $terminals {$s}.sensed ground vclock {$s}.inner ground vclock $out ground vclock )
  let i = i + 1
end

* Largest gate-source voltage
let stress = 0
let pairs = 0
foreach g $gates
  let pairs = pairs + 1
end
let i = 1
while i <= pairs
  set g = $gates[$&i]
  set t = $terminals[$&i]
  let value = vecmax(abs(v($g) - v($t)))
  if value gt stress
    let stress = value
    set worst = "$g to $t"
  end
  let i = i + 1
end
let vgs_max_v = stress
echo "comparator bench: $&pairs gate-terminal pairs checked, the largest from $worst"
echo "vgs_max_v = $&vgs_max_v"

* Highest lv gate voltage above VDDD
let above = -10
foreach k 0 1 2 3 4
  let value = vecmax(v(xshifter{$k}.middle) - v(vddd))
  if value gt above
    let above = value
  end
end
let abovemv = above * 1000
echo "comparator bench: the lv gates of the down-shifters rise at most $&abovemv mV above VDDD"
.endc

.end
