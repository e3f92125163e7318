Stability of the three shared OTAs

.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/ota.spice

* The transient only sets the held operating points, which the control section
* checks against it, so trapezoidal integration at reltol 1e-3 serves: against gear
* at 1e-4 it halved the run and moved no margin by more than 0.001 deg (runs/stability.md).
.options method=trap reltol=1e-3

* switch for the networks: a transmission gate of rated lengths
.subckt bench_switch a b on off vdda vssa params: wn=2 wp=4
xn a on b vssa sg13_hv_nmos w={wn*1u} l=0.6u ng=1 as={wn*0.4p} ad={wn*0.4p} ps={2*(wn+0.4)*1u} pd={2*(wn+0.4)*1u}
xp a off b vdda sg13_hv_pmos w={wp*1u} l=0.5u ng=1 as={wp*0.4p} ad={wp*0.4p} ps={2*(wp+0.4)*1u} pd={2*(wp+0.4)*1u}
.ends bench_switch

* phase driver: an hv inverter with real edges
.subckt bench_driver in out vdda vssa
xn out in vssa vssa sg13_hv_nmos w=4u l=0.6u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xp out in vdda vdda sg13_hv_pmos w=8u l=0.5u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u
xw out vssa cparasitic c=20f
.ends bench_driver

* network slice: one MDAC slice with its DAC held at code 0
* Cs and Cf on each side, top-plate reset, bottom-plate tracking, flip-around
* hold, and the code-0 short of the two sides' Cs in hold. Switch widths as in
* circuits/core.spice. 1 Gohm paths hold the shorted Cs nodes at VCM at DC.
.subckt bench_slice inp inn sump sumn outp outn vcm top topb track trackb hold holdb vdda vssa
+ params: wsn=2 wsp=4 wln=2 wlp=4 wrn=1 wrp=2
xcsp sump csp cap_cmim w=6u l=6u
xcfp sump cfp cap_cmim w=6u l=6u
xcsn sumn csn cap_cmim w=6u l=6u
xcfn sumn cfn cap_cmim w=6u l=6u
xrp sump vcm top topb vdda vssa bench_switch wn={wrn} wp={wrp}
xrn sumn vcm top topb vdda vssa bench_switch wn={wrn} wp={wrp}
xtsp inp csp track trackb vdda vssa bench_switch wn={wsn} wp={wsp}
xtfp inp cfp track trackb vdda vssa bench_switch wn={wsn} wp={wsp}
xtsn inn csn track trackb vdda vssa bench_switch wn={wsn} wp={wsp}
xtfn inn cfn track trackb vdda vssa bench_switch wn={wsn} wp={wsp}
xhp cfp outp hold holdb vdda vssa bench_switch wn={wln} wp={wlp}
xhn cfn outn hold holdb vdda vssa bench_switch wn={wln} wp={wlp}
xz csp csn hold holdb vdda vssa bench_switch wn={wln} wp={wlp}
xwsp sump vssa cparasitic c=4f
xwsn sumn vssa cparasitic c=4f
rvzp csp vcm 1e9
rvzn csn vcm 1e9
.ends bench_slice

* one OTA with its injection points, output load and DC paths
* The summing nodes reach the OTA through the injection points; the P-side summing
* node drives the inverting input. Phi1Dn is p1db and Phi2Dn is p2db.
* Each loop gain comes from one voltage and one current injection at the same point
* (Middlebrook's double injection), which is exact without opening the loop. The
* N-side sources are turned round, so equal AC values inject a differential signal.
.subckt bench_loop sum1p sum1n sum2p sum2n outp outn vcm p1 p1b p2 p2b p1db p2db
+ vbn vbcp vbp sumset1 sumset2 cmset ocmset vdda vssa params: scale=1 cload=20f
xota gate1n gate1p gate2n gate2p p1db p2db outp outn vcm p1 p1b p2 p2b
+ vbn vbcp vbp cmfb loadgate vdda vssa ota scale={scale}

* differential injection at the inputs of each pair
vinj1p gate1p sum1p dc 0 ac 0
vinj1n sum1n gate1n dc 0 ac 0
iinj1p 0 gate1p dc 0 ac 0
iinj1n gate1n 0 dc 0 ac 0
vinj2p gate2p sum2p dc 0 ac 0
vinj2n sum2n gate2n dc 0 ac 0
iinj2p 0 gate2p dc 0 ac 0
iinj2n gate2n 0 dc 0 ac 0

* common-mode injection between the CMFB node and the load gates
vinjcm loadgate cmfb dc 0 ac 0
iinjcm 0 loadgate dc 0 ac 0

* the OTA's own wiring, which core_back adds at its level
xwotap outp vssa cparasitic c=5f
xwotan outn vssa cparasitic c=5f
xwotacm cmfb vssa cparasitic c=3f

* comparators on the output, and the output wire
xcmpp outp vssa cparasitic c={cload}
xcmpn outn vssa cparasitic c={cload}
xwirep outp vssa cparasitic c=20f
xwiren outn vssa cparasitic c=20f

* bench-only 1 Gohm paths for nodes that float when the switches are held
* One across each Cf and one from each summing node to a source that the control
* section sets, so that the summing nodes sit at their transient common mode. The
* paths close the DC loops and are open above 2 kHz, four decades below the loop
* crossovers. 1 Tohm paths were tried first: they leave these nodes to gmin (1 pS)
* and junction leakage.
rdc1p outp sum1p 1e9
rdc1n outn sum1n 1e9
rdc2p outp sum2p 1e9
rdc2n outn sum2n 1e9
rvs1p sum1p sumset1 1e9
rvs1n sum1n sumset1 1e9
rvs2p sum2p sumset2 1e9
rvs2n sum2n sumset2 1e9

* CMFB node: its settled transient value through 1 Gohm
* The source holds the CMFB node at its transient offset from the output common
* mode, which is what the switched capacitors keep at DC.
bservo servo 0 v = v(cmset) + 0.5*(v(outp)+v(outn)) - v(ocmset)
rservo servo cmfb 1e9
.ends bench_loop

* supplies and references
vdda vdda 0 dc {vdd} pwl(0 0 0.5u {vdd})
vssa vssa 0 0
ibias vdda ibias dc 10u
vcmsource vcmin 0 1.5
rcm vcmin vcm 50
vinp inpin 0 1.5
rinp inpin inp 50
vinn innin 0 1.5
rinn innin inn 50

* phases: 10 MHz, Phi1 1-48 ns, Phi1D 2-49 ns, Phi2 50-98 ns, Phi2D 51-99 ns
* The dc values hold phase 2 (odd stages in hold, pair 1 on) for the operating
* point; the control section flips them to phase 1 for pair 2. Each source feeds
* an inverter.
vp1 p1in 0 dc {vdd} pulse({vdd} 0 1n 0.2n 0.2n 46.8n 100n)
vp1b p1bin 0 dc 0 pulse(0 {vdd} 1n 0.2n 0.2n 46.8n 100n)
vp1d p1din 0 dc {vdd} pulse({vdd} 0 2n 0.2n 0.2n 46.8n 100n)
vp1db p1dbin 0 dc 0 pulse(0 {vdd} 2n 0.2n 0.2n 46.8n 100n)
vp2 p2in 0 dc 0 pulse({vdd} 0 50n 0.2n 0.2n 47.8n 100n)
vp2b p2bin 0 dc {vdd} pulse(0 {vdd} 50n 0.2n 0.2n 47.8n 100n)
vp2d p2din 0 dc 0 pulse({vdd} 0 51n 0.2n 0.2n 47.8n 100n)
vp2db p2dbin 0 dc {vdd} pulse(0 {vdd} 51n 0.2n 0.2n 47.8n 100n)
xdp1 p1in p1 vdda vssa bench_driver
xdp1b p1bin p1b vdda vssa bench_driver
xdp1d p1din p1d vdda vssa bench_driver
xdp1db p1dbin p1db vdda vssa bench_driver
xdp2 p2in p2 vdda vssa bench_driver
xdp2b p2bin p2b vdda vssa bench_driver
xdp2d p2din p2d vdda vssa bench_driver
xdp2db p2dbin p2db vdda vssa bench_driver

* bias, shared by the three OTAs as in the converter
xbias ibias vbn vbcp vbp vdda vssa bias

* operating-point sources of each OTA, set by the control section
vsetodd1 setodd1 0 dc 1.5
vseteven1 seteven1 0 dc 1.5
vsetcm1 setcm1 0 dc 0
vsetocm1 setocm1 0 dc 1.5
vsetodd2 setodd2 0 dc 1.5
vseteven2 seteven2 0 dc 1.5
vsetcm2 setcm2 0 dc 0
vsetocm2 setocm2 0 dc 1.5
vsetodd3 setodd3 0 dc 1.5
vseteven3 seteven3 0 dc 1.5
vsetcm3 setcm3 0 dc 0
vsetocm3 setocm3 0 dc 1.5

* OTA1: stages 1 and 2, two slices each
* Its output also feeds stage 3's sampling and the four comparators of stages 2 and 3.
xloop1 s1p s1n s2p s2n o1p o1n vcm p1 p1b p2 p2b p1db p2db vbn vbcp vbp
+ setodd1 seteven1 setcm1 setocm1 vdda vssa bench_loop scale=1 cload=20f
xodd1a inp inn s1p s1n o1p o1n vcm p1 p1b p1d p1db p2d p2db vdda vssa
+ bench_slice wsn=4 wsp=8 wln=2 wlp=4 wrn=2 wrp=8
xodd1b inp inn s1p s1n o1p o1n vcm p1 p1b p1d p1db p2d p2db vdda vssa
+ bench_slice wsn=4 wsp=8 wln=2 wlp=4 wrn=2 wrp=8
xeven1a o1p o1n s2p s2n o1p o1n vcm p2 p2b p2d p2db p1d p1db vdda vssa bench_slice
xeven1b o1p o1n s2p s2n o1p o1n vcm p2 p2b p2d p2db p1d p1db vdda vssa bench_slice

* OTA2: stages 3 and 4, one slice each, at half width
* Its output also feeds stage 5's sampling and the four comparators of stages 4 and 5.
xloop2 s3p s3n s4p s4n o2p o2n vcm p1 p1b p2 p2b p1db p2db vbn vbcp vbp
+ setodd2 seteven2 setcm2 setocm2 vdda vssa bench_loop scale=0.5 cload=20f
xodd2 o1p o1n s3p s3n o2p o2n vcm p1 p1b p1d p1db p2d p2db vdda vssa bench_slice
xeven2 o2p o2n s4p s4n o2p o2n vcm p2 p2b p2d p2db p1d p1db vdda vssa bench_slice

* OTA3: stages 5 and 6, one slice each, at half width
* Its output also feeds the five comparators of stage 6 and the flash; no stage samples it.
xloop3 s5p s5n s6p s6n o3p o3n vcm p1 p1b p2 p2b p1db p2db vbn vbcp vbp
+ setodd3 seteven3 setcm3 setocm3 vdda vssa bench_loop scale=0.5 cload=25f
xodd3 o2p o2n s5p s5n o3p o3n vcm p1 p1b p1d p1db p2d p2db vdda vssa bench_slice
xeven3 o3p o3n s6p s6n o3p o3n vcm p2 p2b p2d p2db p1d p1db vdda vssa bench_slice

.control
set num_threads=1
save v(vdda) v(o1p) v(o1n) v(o2p) v(o2n) v(o3p) v(o3n)
+ v(xloop1.cmfb) v(xloop2.cmfb) v(xloop3.cmfb)
+ v(xloop1.gate1p) v(xloop1.gate1n) v(xloop1.gate2p) v(xloop1.gate2n) v(xloop1.loadgate)
+ v(xloop2.gate1p) v(xloop2.gate1n) v(xloop2.gate2p) v(xloop2.gate2n) v(xloop2.loadgate)
+ v(xloop3.gate1p) v(xloop3.gate1n) v(xloop3.gate2p) v(xloop3.gate2n) v(xloop3.loadgate)
+ v(s1p) v(s2p) v(s3p) v(s4p) v(s5p) v(s6p)
+ i(v.xloop1.vinj1p) i(v.xloop1.vinj2p) i(v.xloop1.vinjcm)
+ i(v.xloop2.vinj1p) i(v.xloop2.vinj2p) i(v.xloop2.vinjcm)
+ i(v.xloop3.vinj1p) i(v.xloop3.vinj2p) i(v.xloop3.vinjcm)
+ @n.xloop1.xota.xi1p.nsg13_hv_nmos[ids] @n.xloop1.xota.xi1n.nsg13_hv_nmos[ids]
+ @n.xloop1.xota.xi2p.nsg13_hv_nmos[ids] @n.xloop1.xota.xi2n.nsg13_hv_nmos[ids]
+ @n.xloop2.xota.xi1p.nsg13_hv_nmos[ids] @n.xloop2.xota.xi1n.nsg13_hv_nmos[ids]
+ @n.xloop2.xota.xi2p.nsg13_hv_nmos[ids] @n.xloop2.xota.xi2n.nsg13_hv_nmos[ids]
+ @n.xloop3.xota.xi1p.nsg13_hv_nmos[ids] @n.xloop3.xota.xi1n.nsg13_hv_nmos[ids]
+ @n.xloop3.xota.xi2p.nsg13_hv_nmos[ids] @n.xloop3.xota.xi2n.nsg13_hv_nmos[ids]
+ @n.xloop1.xota.xtail.nsg13_hv_nmos[vds] @n.xloop1.xota.xtail.nsg13_hv_nmos[vdss]
+ @n.xloop2.xota.xtail.nsg13_hv_nmos[vds] @n.xloop2.xota.xtail.nsg13_hv_nmos[vdss]
+ @n.xloop3.xota.xtail.nsg13_hv_nmos[vds] @n.xloop3.xota.xtail.nsg13_hv_nmos[vdss]

* settle every CMFB from a supply ramp
* Measures write to /dev/null, so that only the figures at the end read as name = value.
echo "stability: transient from the supply ramp, three OTAs"
tran 0.2n 2u 0 1n
let vddv = v(vdda)[length(v(vdda))-1]
set vdd_value = "$&vddv"
set ok = 1

* held values of each OTA, kept in lists past the change of plot
* Phase 2 ends at 1.997 us (pair 1 on), phase 1 at 1.947 us (pair 2 on).
set cm_phase2 = ( )
set ocm_phase2 = ( )
set sum_phase2 = ( )
set cm_phase1 = ( )
set ocm_phase1 = ( )
set sum_phase1 = ( )
set pair1_current = ( )
set pair2_current = ( )
foreach k 1 2 3
  let outcm = 0.5*(v(o{$k}p)+v(o{$k}n))
  let sum1cm = 0.5*(v(xloop{$k}.gate1p)+v(xloop{$k}.gate1n))
  let sum2cm = 0.5*(v(xloop{$k}.gate2p)+v(xloop{$k}.gate2n))
  let cm_hold1 = 0
  let ocm_hold1 = 0
  let sum_hold1 = 0
  let i1p_tran = 0
  let i1n_tran = 0
  let cm_hold2 = 0
  let ocm_hold2 = 0
  let sum_hold2 = 0
  let i2p_tran = 0
  let i2n_tran = 0
  let cm_earlier = 1000
  meas tran cm_hold1 avg v(xloop{$k}.cmfb) from=1.955u to=1.997u > /dev/null
  meas tran ocm_hold1 avg outcm from=1.955u to=1.997u > /dev/null
  meas tran sum_hold1 avg sum1cm from=1.955u to=1.997u > /dev/null
  meas tran i1p_tran find @n.xloop{$k}.xota.xi1p.nsg13_hv_nmos[ids] at=1.996u > /dev/null
  meas tran i1n_tran find @n.xloop{$k}.xota.xi1n.nsg13_hv_nmos[ids] at=1.996u > /dev/null
  meas tran cm_hold2 avg v(xloop{$k}.cmfb) from=1.905u to=1.947u > /dev/null
  meas tran ocm_hold2 avg outcm from=1.905u to=1.947u > /dev/null
  meas tran sum_hold2 avg sum2cm from=1.905u to=1.947u > /dev/null
  meas tran i2p_tran find @n.xloop{$k}.xota.xi2p.nsg13_hv_nmos[ids] at=1.946u > /dev/null
  meas tran i2n_tran find @n.xloop{$k}.xota.xi2n.nsg13_hv_nmos[ids] at=1.946u > /dev/null
  meas tran cm_earlier avg v(xloop{$k}.cmfb) from=1.455u to=1.497u > /dev/null
  let cm_drift_mv = 1000*abs(cm_hold1 - cm_earlier)
  echo "stability: OTA$k CMFB node $&cm_hold1 V in phase 2 and $&cm_hold2 V in phase 1, drift $&cm_drift_mv mV in 500 ns"
  echo "stability: OTA$k output common mode $&ocm_hold1 V in phase 2 and $&ocm_hold2 V in phase 1"
  echo "stability: OTA$k summing node common mode $&sum_hold1 V (pair 1 on) and $&sum_hold2 V (pair 2 on)"
  if i1p_tran < 1u
    echo "stability: OTA$k pair 1 carries no current in the transient"
    set ok = 0
  end
  if i2p_tran < 1u
    echo "stability: OTA$k pair 2 carries no current in the transient"
    set ok = 0
  end
  if cm_drift_mv > 2
    echo "stability: OTA$k CMFB node has not settled"
    set ok = 0
  end
  let sumset1 = 2*sum_hold1 - ocm_hold1
  let sumset2 = 2*sum_hold2 - ocm_hold2
  let imean1 = 0.5*(i1p_tran + i1n_tran)
  let imean2 = 0.5*(i2p_tran + i2n_tran)
  set cm_phase2 = ( $cm_phase2 $&cm_hold1 )
  set ocm_phase2 = ( $ocm_phase2 $&ocm_hold1 )
  set sum_phase2 = ( $sum_phase2 $&sumset1 )
  set cm_phase1 = ( $cm_phase1 $&cm_hold2 )
  set ocm_phase1 = ( $ocm_phase1 $&ocm_hold2 )
  set sum_phase1 = ( $sum_phase1 $&sumset2 )
  set pair1_current = ( $pair1_current $&imean1 )
  set pair2_current = ( $pair2_current $&imean2 )
end

* hold the switches in phase 2 and take the operating point
foreach k 1 2 3
  alter vsetcm{$k} dc = $cm_phase2[$k]
  alter vsetocm{$k} dc = $ocm_phase2[$k]
  alter vsetodd{$k} dc = $sum_phase2[$k]
end
op
set headroom = ( )
foreach k 1 2 3
  let error = 100*max(abs(@n.xloop{$k}.xota.xi1p.nsg13_hv_nmos[ids]/$pair1_current[$k] - 1), abs(@n.xloop{$k}.xota.xi1n.nsg13_hv_nmos[ids]/$pair1_current[$k] - 1))
  let ocm_op = 0.5*(v(o{$k}p)+v(o{$k}n))
  let cm_error = 1000*abs(ocm_op - $ocm_phase2[$k])
  let room = 1000*(@n.xloop{$k}.xota.xtail.nsg13_hv_nmos[vds] - @n.xloop{$k}.xota.xtail.nsg13_hv_nmos[vdss])
  let ids_op = @n.xloop{$k}.xota.xi1p.nsg13_hv_nmos[ids]
  echo "stability: OTA$k pair 1 current $&ids_op A at the operating point, $pair1_current[$k] A in the transient ($&error % apart), output CM $&ocm_op V"
  if error > 2
    echo "stability: OTA$k phase 2 pair currents are off the transient"
    set ok = 0
  end
  if cm_error > 20
    echo "stability: OTA$k phase 2 output common mode is off the transient"
    set ok = 0
  end
  set headroom = ( $headroom $&room )
end

* pair 1 and the common-mode loop of each OTA in phase 2
set names = ( s1 s3 s5 )
set pm_pair1 = ( )
set fc_pair1 = ( )
set gain_pair1 = ( )
set gbw_pair1 = ( )
set pm_cm2 = ( )
set fc_cm2 = ( )
foreach k 1 2 3
  set node = $names[$k]
  * voltage injection
  alter @v.xloop{$k}.vinj1p[acmag] = 1
  alter @v.xloop{$k}.vinj1n[acmag] = 1
  ac dec 20 100 10g
  set vrun = $curplot
  let vx = v(xloop{$k}.gate1p)
  let vy = v({$node}p)
  let gain = (v(o{$k}n)-v(o{$k}p))/(v(xloop{$k}.gate1n)-v(xloop{$k}.gate1p))
  alter @v.xloop{$k}.vinj1p[acmag] = 0
  alter @v.xloop{$k}.vinj1n[acmag] = 0
  * current injection
  alter @i.xloop{$k}.iinj1p[acmag] = 1
  alter @i.xloop{$k}.iinj1n[acmag] = 1
  ac dec 20 100 10g
  let iy = i(v.xloop{$k}.vinj1p)
  let tv = -{$vrun}.vy/{$vrun}.vx
  let ti = iy/(1-iy)
  let loop = (tv*ti-1)/(tv+ti+2)
  let loopdb = db(loop)
  let loopph = 180/pi*cph(loop)
  let gaindb = db({$vrun}.gain)
  let fc = 0
  let phc = -1000
  let a0 = 0
  let gbw = 0
  meas ac fc when loopdb=0 fall=last > /dev/null
  meas ac phc find loopph when loopdb=0 fall=last > /dev/null
  meas ac a0 find gaindb at=1k > /dev/null
  meas ac gbw when gaindb=0 fall=last > /dev/null
  let pm = 180 + phc
  let fc = fc/1e6
  let gbw = gbw/1e6
  set pm_pair1 = ( $pm_pair1 $&pm )
  set fc_pair1 = ( $fc_pair1 $&fc )
  set gain_pair1 = ( $gain_pair1 $&a0 )
  set gbw_pair1 = ( $gbw_pair1 $&gbw )
  alter @i.xloop{$k}.iinj1p[acmag] = 0
  alter @i.xloop{$k}.iinj1n[acmag] = 0
  * common-mode loop, voltage then current injection
  alter @v.xloop{$k}.vinjcm[acmag] = 1
  ac dec 20 100 10g
  set vrun = $curplot
  let vx = v(xloop{$k}.loadgate)
  let vy = v(xloop{$k}.cmfb)
  alter @v.xloop{$k}.vinjcm[acmag] = 0
  alter @i.xloop{$k}.iinjcm[acmag] = 1
  ac dec 20 100 10g
  let iy = i(v.xloop{$k}.vinjcm)
  let tv = -{$vrun}.vy/{$vrun}.vx
  let ti = iy/(1-iy)
  let loop = (tv*ti-1)/(tv+ti+2)
  let loopdb = db(loop)
  let loopph = 180/pi*cph(loop)
  let fc = 0
  let phc = -1000
  meas ac fc when loopdb=0 fall=last > /dev/null
  meas ac phc find loopph when loopdb=0 fall=last > /dev/null
  let pm = 180 + phc
  let fc = fc/1e6
  set pm_cm2 = ( $pm_cm2 $&pm )
  set fc_cm2 = ( $fc_cm2 $&fc )
  alter @i.xloop{$k}.iinjcm[acmag] = 0
end

* hold the switches in phase 1 and take the operating point
alter vp1 dc = 0
alter vp1b dc = $vdd_value
alter vp1d dc = 0
alter vp1db dc = $vdd_value
alter vp2 dc = $vdd_value
alter vp2b dc = 0
alter vp2d dc = $vdd_value
alter vp2db dc = 0
foreach k 1 2 3
  alter vsetcm{$k} dc = $cm_phase1[$k]
  alter vsetocm{$k} dc = $ocm_phase1[$k]
  alter vseteven{$k} dc = $sum_phase1[$k]
end
op
foreach k 1 2 3
  let error = 100*max(abs(@n.xloop{$k}.xota.xi2p.nsg13_hv_nmos[ids]/$pair2_current[$k] - 1), abs(@n.xloop{$k}.xota.xi2n.nsg13_hv_nmos[ids]/$pair2_current[$k] - 1))
  let ocm_op = 0.5*(v(o{$k}p)+v(o{$k}n))
  let cm_error = 1000*abs(ocm_op - $ocm_phase1[$k])
  let ids_op = @n.xloop{$k}.xota.xi2p.nsg13_hv_nmos[ids]
  echo "stability: OTA$k pair 2 current $&ids_op A at the operating point, $pair2_current[$k] A in the transient ($&error % apart), output CM $&ocm_op V"
  if error > 2
    echo "stability: OTA$k phase 1 pair currents are off the transient"
    set ok = 0
  end
  if cm_error > 20
    echo "stability: OTA$k phase 1 output common mode is off the transient"
    set ok = 0
  end
end

* pair 2 and the common-mode loop of each OTA in phase 1
set names = ( s2 s4 s6 )
set pm_pair2 = ( )
set fc_pair2 = ( )
set gain_pair2 = ( )
set gbw_pair2 = ( )
set pm_cm1 = ( )
set fc_cm1 = ( )
foreach k 1 2 3
  set node = $names[$k]
  * voltage injection
  alter @v.xloop{$k}.vinj2p[acmag] = 1
  alter @v.xloop{$k}.vinj2n[acmag] = 1
  ac dec 20 100 10g
  set vrun = $curplot
  let vx = v(xloop{$k}.gate2p)
  let vy = v({$node}p)
  let gain = (v(o{$k}n)-v(o{$k}p))/(v(xloop{$k}.gate2n)-v(xloop{$k}.gate2p))
  alter @v.xloop{$k}.vinj2p[acmag] = 0
  alter @v.xloop{$k}.vinj2n[acmag] = 0
  * current injection
  alter @i.xloop{$k}.iinj2p[acmag] = 1
  alter @i.xloop{$k}.iinj2n[acmag] = 1
  ac dec 20 100 10g
  let iy = i(v.xloop{$k}.vinj2p)
  let tv = -{$vrun}.vy/{$vrun}.vx
  let ti = iy/(1-iy)
  let loop = (tv*ti-1)/(tv+ti+2)
  let loopdb = db(loop)
  let loopph = 180/pi*cph(loop)
  let gaindb = db({$vrun}.gain)
  let fc = 0
  let phc = -1000
  let a0 = 0
  let gbw = 0
  meas ac fc when loopdb=0 fall=last > /dev/null
  meas ac phc find loopph when loopdb=0 fall=last > /dev/null
  meas ac a0 find gaindb at=1k > /dev/null
  meas ac gbw when gaindb=0 fall=last > /dev/null
  let pm = 180 + phc
  let fc = fc/1e6
  let gbw = gbw/1e6
  set pm_pair2 = ( $pm_pair2 $&pm )
  set fc_pair2 = ( $fc_pair2 $&fc )
  set gain_pair2 = ( $gain_pair2 $&a0 )
  set gbw_pair2 = ( $gbw_pair2 $&gbw )
  alter @i.xloop{$k}.iinj2p[acmag] = 0
  alter @i.xloop{$k}.iinj2n[acmag] = 0
  * common-mode loop, voltage then current injection
  alter @v.xloop{$k}.vinjcm[acmag] = 1
  ac dec 20 100 10g
  set vrun = $curplot
  let vx = v(xloop{$k}.loadgate)
  let vy = v(xloop{$k}.cmfb)
  alter @v.xloop{$k}.vinjcm[acmag] = 0
  alter @i.xloop{$k}.iinjcm[acmag] = 1
  ac dec 20 100 10g
  let iy = i(v.xloop{$k}.vinjcm)
  let tv = -{$vrun}.vy/{$vrun}.vx
  let ti = iy/(1-iy)
  let loop = (tv*ti-1)/(tv+ti+2)
  let loopdb = db(loop)
  let loopph = 180/pi*cph(loop)
  let fc = 0
  let phc = -1000
  meas ac fc when loopdb=0 fall=last > /dev/null
  meas ac phc find loopph when loopdb=0 fall=last > /dev/null
  let pm = 180 + phc
  let fc = fc/1e6
  set pm_cm1 = ( $pm_cm1 $&pm )
  set fc_cm1 = ( $fc_cm1 $&fc )
  alter @i.xloop{$k}.iinjcm[acmag] = 0
end

* report
let worst_gain = 1000
let worst_gbw = 1e6
let worst_room = 1e6
foreach k 1 2 3
  echo "stability: OTA$k pair 1 loop crosses $fc_pair1[$k] MHz with $pm_pair1[$k] deg; open-loop gain $gain_pair1[$k] dB, unity gain at $gbw_pair1[$k] MHz"
  echo "stability: OTA$k pair 2 loop crosses $fc_pair2[$k] MHz with $pm_pair2[$k] deg; open-loop gain $gain_pair2[$k] dB, unity gain at $gbw_pair2[$k] MHz"
  echo "stability: OTA$k CM loop crosses $fc_cm2[$k] MHz with $pm_cm2[$k] deg in phase 2, $fc_cm1[$k] MHz with $pm_cm1[$k] deg in phase 1"
  echo "stability: OTA$k tail headroom $headroom[$k] mV"
  let worst_gain = min(worst_gain, min($gain_pair1[$k], $gain_pair2[$k]))
  let worst_gbw = min(worst_gbw, min($gbw_pair1[$k], $gbw_pair2[$k]))
  let worst_room = min(worst_room, $headroom[$k])
end
* print the figures only if every held operating point matches the transient
if $ok = 0
  echo "stability: no margin is printed"
else
  foreach k 1 2 3
    echo "pm_deg = $pm_pair1[$k]"
    echo "pm_deg = $pm_pair2[$k]"
    echo "pm_deg = $pm_cm2[$k]"
    echo "pm_deg = $pm_cm1[$k]"
  end
  echo "dc_gain_db = $&worst_gain"
  echo "gbw_mhz = $&worst_gbw"
  echo "tail_headroom_mv = $&worst_room"
end
.endc

.end
