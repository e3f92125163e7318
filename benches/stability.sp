Stability of the shared OTA loops

.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/ota.spice

.options method=gear reltol=1e-4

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
* The dc values hold phase 2 (stage 1 in hold, pair 1 on) for the operating point;
* the control section flips them to phase 1 for pair 2. Each source feeds an inverter.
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

* bias and OTA
* Phi1Dn is p1db and Phi2Dn is p2db. The summing nodes reach the OTA through the
* injection points; the P-side summing node drives the inverting input.
xbias ibias vbn vbcp vbp vdda vssa bias
xota gate1n gate1p gate2n gate2p p1db p2db outp outn vcm p1 p1b p2 p2b
+ vbn vbcp vbp cmfb loadgate vdda vssa ota scale=1

* differential injection at the inputs of the pair under test
* Each loop gain comes from one voltage and one current injection at the same point
* (Middlebrook's double injection), which is exact without opening the loop.
* The N-side sources are turned round, so equal AC values inject a differential signal.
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

* stage 1 (odd): two units each for Cs and Cf per side
xcs1pa sum1p cs1p cap_cmim w=6u l=6u
xcs1pb sum1p cs1p cap_cmim w=6u l=6u
xcf1pa sum1p cf1p cap_cmim w=6u l=6u
xcf1pb sum1p cf1p cap_cmim w=6u l=6u
xcs1na sum1n cs1n cap_cmim w=6u l=6u
xcs1nb sum1n cs1n cap_cmim w=6u l=6u
xcf1na sum1n cf1n cap_cmim w=6u l=6u
xcf1nb sum1n cf1n cap_cmim w=6u l=6u
xr1p sum1p vcm p1 p1b vdda vssa bench_switch wn=2 wp=4
xr1n sum1n vcm p1 p1b vdda vssa bench_switch wn=2 wp=4
xt1sp inp cs1p p1d p1db vdda vssa bench_switch wn=8 wp=16
xt1fp inp cf1p p1d p1db vdda vssa bench_switch wn=8 wp=16
xt1sn inn cs1n p1d p1db vdda vssa bench_switch wn=8 wp=16
xt1fn inn cf1n p1d p1db vdda vssa bench_switch wn=8 wp=16
xh1p cf1p outp p2d p2db vdda vssa bench_switch wn=4 wp=8
xh1n cf1n outn p2d p2db vdda vssa bench_switch wn=4 wp=8
* DAC code 0 shorts the two sides' Cs in hold
xz1 cs1p cs1n p2d p2db vdda vssa bench_switch wn=4 wp=8

* stage 2 (even): samples the OTA output on Phi2, holds on Phi1
xcs2pa sum2p cs2p cap_cmim w=6u l=6u
xcs2pb sum2p cs2p cap_cmim w=6u l=6u
xcf2pa sum2p cf2p cap_cmim w=6u l=6u
xcf2pb sum2p cf2p cap_cmim w=6u l=6u
xcs2na sum2n cs2n cap_cmim w=6u l=6u
xcs2nb sum2n cs2n cap_cmim w=6u l=6u
xcf2na sum2n cf2n cap_cmim w=6u l=6u
xcf2nb sum2n cf2n cap_cmim w=6u l=6u
xr2p sum2p vcm p2 p2b vdda vssa bench_switch wn=2 wp=4
xr2n sum2n vcm p2 p2b vdda vssa bench_switch wn=2 wp=4
xt2sp outp cs2p p2d p2db vdda vssa bench_switch wn=4 wp=8
xt2fp outp cf2p p2d p2db vdda vssa bench_switch wn=4 wp=8
xt2sn outn cs2n p2d p2db vdda vssa bench_switch wn=4 wp=8
xt2fn outn cf2n p2d p2db vdda vssa bench_switch wn=4 wp=8
xh2p cf2p outp p1d p1db vdda vssa bench_switch wn=4 wp=8
xh2n cf2n outn p1d p1db vdda vssa bench_switch wn=4 wp=8
xz2 cs2p cs2n p1d p1db vdda vssa bench_switch wn=4 wp=8

* stage 3 (odd, on the next OTA): one unit each, samples the OTA output on Phi1
* In its hold phase the bottom plates go to a node near VCM, as at the next OTA.
xcs3p top3p bot3p cap_cmim w=6u l=6u
xcf3p top3p bot3p cap_cmim w=6u l=6u
xcs3n top3n bot3n cap_cmim w=6u l=6u
xcf3n top3n bot3n cap_cmim w=6u l=6u
xr3p top3p vcm p1 p1b vdda vssa bench_switch wn=1 wp=2
xr3n top3n vcm p1 p1b vdda vssa bench_switch wn=1 wp=2
xt3p outp bot3p p1d p1db vdda vssa bench_switch wn=2 wp=4
xt3n outn bot3n p1d p1db vdda vssa bench_switch wn=2 wp=4
xh3p bot3p vcm p2d p2db vdda vssa bench_switch wn=2 wp=4
xh3n bot3n vcm p2d p2db vdda vssa bench_switch wn=2 wp=4

* comparators and output wire
xcmpp outp vssa cparasitic c=20f
xcmpn outn vssa cparasitic c=20f
xwirep outp vssa cparasitic c=20f
xwiren outn vssa cparasitic c=20f
xws1p sum1p vssa cparasitic c=5f
xws1n sum1n vssa cparasitic c=5f
xws2p sum2p vssa cparasitic c=5f
xws2n sum2n vssa cparasitic c=5f

* bench-only 1 Gohm paths for nodes that float when the switches are held
* One across each Cf and one from each summing node to a source that the control
* section sets, so that the summing nodes sit at their transient common mode; the
* shorted DAC nodes and stage-3 top plates go to VCM. The paths close the DC loops
* and are open above 2 kHz, four decades below the loop crossovers. 1 Tohm paths
* were tried first: they leave these nodes to gmin (1 pS) and junction leakage.
vsumset1 sumset1 0 dc 1.5
vsumset2 sumset2 0 dc 1.5
rdc1p outp sum1p 1e9
rdc1n outn sum1n 1e9
rdc2p outp sum2p 1e9
rdc2n outn sum2n 1e9
rvs1p sum1p sumset1 1e9
rvs1n sum1n sumset1 1e9
rvs2p sum2p sumset2 1e9
rvs2n sum2n sumset2 1e9
rvz1p cs1p vcm 1e9
rvz1n cs1n vcm 1e9
rvz2p cs2p vcm 1e9
rvz2n cs2n vcm 1e9
rv3p top3p vcm 1e9
rv3n top3n vcm 1e9

* CMFB node: its settled transient value through 1 Gohm
* The source holds the CMFB node at its transient offset from the output common
* mode, which is what the switched capacitors keep at DC.
vcmset cmset 0 dc 0
vocmset ocmset 0 dc 1.5
bservo servo 0 v = v(cmset) + 0.5*(v(outp)+v(outn)) - v(ocmset)
rservo servo cmfb 1e9

.control
set num_threads=1
save v(outp) v(outn) v(cmfb) v(loadgate) v(vdda)
+ v(gate1p) v(gate1n) v(sum1p) v(sum1n) v(gate2p) v(gate2n) v(sum2p) v(sum2n)
+ i(vinj1p) i(vinj2p) i(vinjcm)
+ @n.xota.xi1p.nsg13_hv_nmos[ids] @n.xota.xi1n.nsg13_hv_nmos[ids]
+ @n.xota.xi2p.nsg13_hv_nmos[ids] @n.xota.xi2n.nsg13_hv_nmos[ids]
+ @n.xota.xtail.nsg13_hv_nmos[vds] @n.xota.xtail.nsg13_hv_nmos[vdss]

* settle the CMFB from a supply ramp
* Measures write to /dev/null, so that only the figures at the end read as name = value.
echo "stability: transient from the supply ramp"
tran 0.2n 2u 0 1n
let outcm = 0.5*(v(outp)+v(outn))
let sum1cm = 0.5*(v(sum1p)+v(sum1n))
let sum2cm = 0.5*(v(sum2p)+v(sum2n))
let sum_hold1 = 0
let sum_hold2 = 0
let cm_hold1 = 0
let ocm_hold1 = 0
let i1p_tran = 0
let i1n_tran = 0
let cm_hold2 = 0
let ocm_hold2 = 0
let i2p_tran = 0
let i2n_tran = 0
let cm_earlier = 0

* end of phase 2 in the last period: pair 1 on
meas tran cm_hold1 avg v(cmfb) from=1.955u to=1.997u > /dev/null
meas tran ocm_hold1 avg outcm from=1.955u to=1.997u > /dev/null
meas tran sum_hold1 avg sum1cm from=1.955u to=1.997u > /dev/null
meas tran i1p_tran find @n.xota.xi1p.nsg13_hv_nmos[ids] at=1.996u > /dev/null
meas tran i1n_tran find @n.xota.xi1n.nsg13_hv_nmos[ids] at=1.996u > /dev/null

* end of phase 1 in the last period: pair 2 on
meas tran cm_hold2 avg v(cmfb) from=1.905u to=1.947u > /dev/null
meas tran ocm_hold2 avg outcm from=1.905u to=1.947u > /dev/null
meas tran sum_hold2 avg sum2cm from=1.905u to=1.947u > /dev/null
meas tran i2p_tran find @n.xota.xi2p.nsg13_hv_nmos[ids] at=1.946u > /dev/null
meas tran i2n_tran find @n.xota.xi2n.nsg13_hv_nmos[ids] at=1.946u > /dev/null

* check that the CMFB node has settled over the last 500 ns
meas tran cm_earlier avg v(cmfb) from=1.455u to=1.497u > /dev/null
let cm_drift_mv = 1000*abs(cm_hold1 - cm_earlier)
let vddv = v(vdda)[length(v(vdda))-1]
echo "stability: CMFB node $&cm_hold1 V in phase 2 and $&cm_hold2 V in phase 1, drift $&cm_drift_mv mV in 500 ns"
echo "stability: output common mode $&ocm_hold1 V in phase 2 and $&ocm_hold2 V in phase 1"
echo "stability: summing node common mode $&sum_hold1 V in stage 1 hold and $&sum_hold2 V in stage 2 hold"
set ok = 1
if i1p_tran < 1u
  echo "stability: pair 1 carries no current in the transient"
  set ok = 0
end
if i2p_tran < 1u
  echo "stability: pair 2 carries no current in the transient"
  set ok = 0
end
if cm_drift_mv > 2
  echo "stability: the CMFB node has not settled"
  set ok = 0
end

* keep the transient's values past the change of plot
set vdd_value = "$&vddv"
set cm_phase2 = "$&cm_hold1"
let sumset = 2*sum_hold1 - ocm_hold1
set sum_phase2 = "$&sumset"
let sumset = 2*sum_hold2 - ocm_hold2
set sum_phase1 = "$&sumset"
set ocm_phase2 = "$&ocm_hold1"
set cm_phase1 = "$&cm_hold2"
set ocm_phase1 = "$&ocm_hold2"
set i1p_t = "$&i1p_tran"
set i1n_t = "$&i1n_tran"
set i2p_t = "$&i2p_tran"
set i2n_t = "$&i2n_tran"

* hold the switches in phase 2 and take the operating point
alter vcmset dc = $cm_phase2
alter vocmset dc = $ocm_phase2
alter vsumset1 dc = $sum_phase2
op
let error1 = 100*max(abs(@n.xota.xi1p.nsg13_hv_nmos[ids]/$i1p_t - 1), abs(@n.xota.xi1n.nsg13_hv_nmos[ids]/$i1n_t - 1))
let ocm_op = 0.5*(v(outp)+v(outn))
let headroom = 1000*(@n.xota.xtail.nsg13_hv_nmos[vds] - @n.xota.xtail.nsg13_hv_nmos[vdss])
echo "stability: pair 1 currents $&@n.xota.xi1p.nsg13_hv_nmos[ids] A at the operating point, $i1p_t A in the transient ($&error1 % apart), output CM $&ocm_op V"
set error1 = "$&error1"
let cm_error = 1000*abs(ocm_op - $ocm_phase2)
set cm_error1 = "$&cm_error"
set headroom = "$&headroom"

* pair 1 differential loop, voltage injection
alter @vinj1p[acmag] = 1
alter @vinj1n[acmag] = 1
ac dec 20 100 10g
set vrun = $curplot
let vx = v(gate1p)
let vy = v(sum1p)
let gain = (v(outn)-v(outp))/(v(gate1n)-v(gate1p))

* pair 1 differential loop, current injection
alter @vinj1p[acmag] = 0
alter @vinj1n[acmag] = 0
alter @iinj1p[acmag] = 1
alter @iinj1n[acmag] = 1
ac dec 20 100 10g
let iy = i(vinj1p)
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
set pm1 = "$&pm"
set fc1 = "$&fc"
set gain1 = "$&a0"
set gbw1 = "$&gbw"
alter @iinj1p[acmag] = 0
alter @iinj1n[acmag] = 0

* common-mode loop in phase 2, voltage then current injection
alter @vinjcm[acmag] = 1
ac dec 20 100 10g
set vrun = $curplot
let vx = v(loadgate)
let vy = v(cmfb)
alter @vinjcm[acmag] = 0
alter @iinjcm[acmag] = 1
ac dec 20 100 10g
let iy = i(vinjcm)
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
set pmcm2 = "$&pm"
set fccm2 = "$&fc"
alter @iinjcm[acmag] = 0

* hold the switches in phase 1 and take the operating point
alter vp1 dc = 0
alter vp1b dc = $vdd_value
alter vp1d dc = 0
alter vp1db dc = $vdd_value
alter vp2 dc = $vdd_value
alter vp2b dc = 0
alter vp2d dc = $vdd_value
alter vp2db dc = 0
alter vcmset dc = $cm_phase1
alter vocmset dc = $ocm_phase1
alter vsumset2 dc = $sum_phase1
op
let error2 = 100*max(abs(@n.xota.xi2p.nsg13_hv_nmos[ids]/$i2p_t - 1), abs(@n.xota.xi2n.nsg13_hv_nmos[ids]/$i2n_t - 1))
let ocm_op = 0.5*(v(outp)+v(outn))
echo "stability: pair 2 currents $&@n.xota.xi2p.nsg13_hv_nmos[ids] A at the operating point, $i2p_t A in the transient ($&error2 % apart), output CM $&ocm_op V"
set error2 = "$&error2"
let cm_error = 1000*abs(ocm_op - $ocm_phase1)
set cm_error2 = "$&cm_error"

* pair 2 differential loop, voltage then current injection
alter @vinj2p[acmag] = 1
alter @vinj2n[acmag] = 1
ac dec 20 100 10g
set vrun = $curplot
let vx = v(gate2p)
let vy = v(sum2p)
let gain = (v(outn)-v(outp))/(v(gate2n)-v(gate2p))
alter @vinj2p[acmag] = 0
alter @vinj2n[acmag] = 0
alter @iinj2p[acmag] = 1
alter @iinj2n[acmag] = 1
ac dec 20 100 10g
let iy = i(vinj2p)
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
set pm2 = "$&pm"
set fc2 = "$&fc"
set gain2 = "$&a0"
set gbw2 = "$&gbw"
alter @iinj2p[acmag] = 0
alter @iinj2n[acmag] = 0

* common-mode loop in phase 1
alter @vinjcm[acmag] = 1
ac dec 20 100 10g
set vrun = $curplot
let vx = v(loadgate)
let vy = v(cmfb)
alter @vinjcm[acmag] = 0
alter @iinjcm[acmag] = 1
ac dec 20 100 10g
let iy = i(vinjcm)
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
set pmcm1 = "$&pm"
set fccm1 = "$&fc"

* report
echo "stability: pair 1 loop crosses $fc1 MHz with $pm1 deg; open-loop gain $gain1 dB, unity gain at $gbw1 MHz"
echo "stability: pair 2 loop crosses $fc2 MHz with $pm2 deg; open-loop gain $gain2 dB, unity gain at $gbw2 MHz"
echo "stability: CM loop crosses $fccm2 MHz with $pmcm2 deg in phase 2, $fccm1 MHz with $pmcm1 deg in phase 1"
let worst_cm = min($pmcm1, $pmcm2)
let worst_gain = min($gain1, $gain2)
let worst_gbw = min($gbw1, $gbw2)
* print the figures only if both held operating points match the transient
if $error1 > 2
  echo "stability: the phase 2 pair currents are off the transient"
  set ok = 0
end
if $error2 > 2
  echo "stability: the phase 1 pair currents are off the transient"
  set ok = 0
end
if $cm_error1 > 20
  echo "stability: the phase 2 output common mode is off the transient"
  set ok = 0
end
if $cm_error2 > 20
  echo "stability: the phase 1 output common mode is off the transient"
  set ok = 0
end
if $ok = 0
  echo "stability: no margin is printed"
else
  echo "pm_deg = $pm1"
  echo "pm_deg = $pm2"
  echo "pm_deg = $&worst_cm"
  echo "dc_gain_db = $&worst_gain"
  echo "gbw_mhz = $&worst_gbw"
  echo "tail_headroom_mv = $headroom"
end
.endc

.end
