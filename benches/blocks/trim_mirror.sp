* trim_mirror block testbench
* ============================================================================
* trim_mirror.sp   Trim, drift, copies and first-stage current
* ============================================================================


.param code   = 11
.param iscale = 1.0
.param iadapt = 0
.param vshift = 0

* trim code bits
.param b4 = 'floor(code/16)'
.param b3 = 'floor(code/8)  - 2*floor(code/16)'
.param b2 = 'floor(code/4)  - 2*floor(code/8)'
.param b1 = 'floor(code/2)  - 2*floor(code/4)'
.param b0 = 'code           - 2*floor(code/2)'

* supplies
Vdd     vdd     0  {vdd}
Vddlna  vddlna  0  {vdd}
Btemp   temp_c  0  v=temper

* reference, adaptive current
Iref    0  iref     {50u*iscale}
Iadapt  0  i_adapt  {iadapt}

* trim bits leave the reset code 11 at 1 us
Vt4  t4s  0  PWL(0 0       1u 0       1.0001u {vdd*b4})
Vt3  t3s  0  PWL(0 {vdd}   1u {vdd}   1.0001u {vdd*b3})
Vt2  t2s  0  PWL(0 0       1u 0       1.0001u {vdd*b2})
Vt1  t1s  0  PWL(0 {vdd}   1u {vdd}   1.0001u {vdd*b1})
Vt0  t0s  0  PWL(0 {vdd}   1u {vdd}   1.0001u {vdd*b0})
Rt4  t4s  trim4  1k
Rt3  t3s  trim3  1k
Rt2  t2s  trim2  1k
Rt1  t1s  trim1  1k
Rt0  t0s  trim0  1k

Xdut iref trim4 trim3 trim2 trim1 trim0 i_adapt vb vcas ibias2 ibias_det
+    ibias_agc vdd 0 trim_mirror

* first stage: M1 through its gate resistor, M2 on vcas
XRg  vb  g1  0  sky130_fd_pr__res_high_po W=1.41 L=40 mult=1 m=1
XM1  s2     g1    0  0  sky130_fd_pr__nfet_01v8 L=0.15 W=200 nf=40
+    ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+    pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+    nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
XM2  vddlna vcas  s2 0  sky130_fd_pr__nfet_01v8 L=0.15 W=200 nf=40
+    ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+    pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+    nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0

* stage 2, detector and AGC driver diodes
* vshift moves the three pins for the compliance check
Vm2    ibias2     l2    {vshift}
Vmdet  ibias_det  ldet  {vshift}
Vmagc  ibias_agc  lagc  {vshift}
XL2    l2   l2   0 0  sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2
+    ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+    pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+    nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
XLdet  ldet ldet 0 0  sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
+    ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+    pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+    nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
XLagc  lagc lagc 0 0  sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1
+    ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+    pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+    nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0

.control
* the kit reads differently outside hsa mode and ngspice gives no warning
if $?ngbehavior = 0
  set ngbehavior = none
end
strcmp other_mode $ngbehavior hsa
if $other_mode ne 0
  echo "Error: ngbehavior is $ngbehavior, not hsa. Run the deck through make blocks."
  quit 1
end
set num_threads=1

* created before the first analysis so that they outlive its plots
compose codes  values 11 0 31 0 31
compose scales values 1.0 1.0 1.0 1.2 0.8
compose found  values 0 0 0 0 0
let n = 0
let index = 1
let iq_tester = 0
let trimmed = 11
let worst = 0

* the header's supply and temperature, kept for the runs at the corner
op
let corner_vdd = v(vdd)
let corner_temp = v(temp_c)
set vcorner = "$&corner_vdd"
set tcorner = "$&corner_temp"
echo "temp_c = $tcorner"
echo "vdd_v = $vcorner"

* ============================================================================
* Trim at the tester's 27 C and 1.8 V
* ============================================================================
* reset drops the temperature option, so it is set after each reset
alterparam vdd=1.8
while n < 5
  let tcode = codes[n]
  let tscale = scales[n]
  alterparam code=$&tcode
  alterparam iscale=$&tscale
  reset
  option temp=27
  tran 10n 8u
  meas tran iq avg i(vddlna) from=7u to=8u
  let found[n] = -iq*1e3
  let n = n + 1
end
let k_low = found[1] / found[0]
let k_high = found[2] / found[0]
let reach_low = found[3]
let reach_high = found[4]
let iq_reset_code = found[0]
echo "iq_code11_tester_ma = $&iq_reset_code"
echo "k_code0 = $&k_low"
echo "k_code31 = $&k_high"
echo "iq_code0_iref12_ma = $&reach_low"
echo "iq_code31_iref08_ma = $&reach_high"

* nearest code from the DAC's law, k = (36 + code)/47, then read back
let trimmed = floor(47 * 5 / found[0] - 36 + 0.5)
if trimmed < 0
  let trimmed = 0
end
if trimmed > 31
  let trimmed = 31
end
alterparam code=$&trimmed
alterparam iscale=1.0
reset
option temp=27
tran 10n 8u
meas tran iq avg i(vddlna) from=7u to=8u
let iq_tester = -iq*1e3
let trim_error = (iq_tester / 5 - 1) * 100
let tester_temp = v(temp_c)[0]
echo "temp_tester_c = $&tester_temp"
echo "code_trimmed = $&trimmed"
echo "iq_trimmed_ma = $&iq_tester"
echo "iq_trim_error_pct = $&trim_error"

* ============================================================================
* Trimmed code held at the corner
* ============================================================================
alterparam vdd=$vcorner
reset
tran 10n 8u
meas tran iq   avg i(vddlna)  from=7u to=8u
meas tran idd  avg i(vdd)     from=7u to=8u
meas tran i2   avg i(vm2)     from=7u to=8u
meas tran idet avg i(vmdet)   from=7u to=8u
meas tran iagc avg i(vmagc)   from=7u to=8u
meas tran vc   avg v(vcas)    from=7u to=8u
meas tran vbb  avg v(vb)      from=7u to=8u
let iq_corner = -iq*1e3
let drift = (iq_corner / iq_tester - 1) * 100
let headroom = $vcorner - vc
let i2_ua = i2*1e6
let idet_ua = idet*1e6
let iagc_ua = iagc*1e6
let idd_ma = -idd*1e3
let held_temp = v(temp_c)[0]
echo "temp_held_c = $&held_temp"
echo "iq_corner_ma = $&iq_corner"
echo "iq_drift_pct = $&drift"
echo "vcas_v = $&vc"
echo "vdd_minus_vcas = $&headroom"
echo "vb_v = $&vbb"
echo "ibias2_ua = $&i2_ua"
echo "ibias_det_ua = $&idet_ua"
echo "ibias_agc_ua = $&iagc_ua"
echo "idd_cell_ma = $&idd_ma"

* ============================================================================
* Adaptive current
* ============================================================================
alterparam iadapt=500u
reset
tran 10n 8u
meas tran iq   avg i(vddlna)  from=7u to=8u
meas tran vc   avg v(vcas)    from=7u to=8u
meas tran vbb  avg v(vb)      from=7u to=8u
meas tran via  avg v(i_adapt) from=7u to=8u
let iq_adapt = -iq*1e3
let headroom = $vcorner - vc
let adapt_drop = via - vbb
echo "iq_adapt_ma = $&iq_adapt"
echo "vdd_minus_vcas_adapt = $&headroom"
echo "i_adapt_drop_v = $&adapt_drop"

* ============================================================================
* Copy compliance
* ============================================================================
alterparam iadapt=0
set shifts = ( low high )
foreach vs -0.4 0.3
  set position = "$&index"
  set tag = $shifts[$position]
  alterparam vshift=$vs
  reset
  tran 10n 8u
  meas tran i2   avg i(vm2)      from=7u to=8u
  meas tran idet avg i(vmdet)    from=7u to=8u
  meas tran iagc avg i(vmagc)    from=7u to=8u
  let i2_ua = i2*1e6
  let idet_ua = idet*1e6
  let iagc_ua = iagc*1e6
  echo "ibias2_{$tag}_ua = $&i2_ua"
  echo "ibias_det_{$tag}_ua = $&idet_ua"
  echo "ibias_agc_{$tag}_ua = $&iagc_ua"
  let index = index + 1
end
alterparam vshift=0

* ============================================================================
* Supply at the corner's temperature, worst drift from the tester's value
* ============================================================================
foreach v 1.71 1.8 1.89
  alterparam vdd=$v
  reset
  tran 10n 8u
  meas tran iq avg i(vddlna) from=7u to=8u
  let step_drift = (-iq*1e3 / iq_tester - 1) * 100
  if abs(step_drift) > abs(worst)
    let worst = step_drift
  end
end
echo "iq_drift_supply_pct = $&worst"
.endc

.end
