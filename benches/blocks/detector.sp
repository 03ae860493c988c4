* detector block bench: rectified output against RF level
* ============================================================================
* detector.sp   Detector output against RF level at 2.44 GHz
* ============================================================================


.param amp=0
.param vstart=0.3

* rectified levels are a few mV, so tighten the default tolerance
.option reltol=1e-5

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
Vdd    vdd  0          {vdd}
Ibias  vdd  ibias_det  10u
Btemp  temp_c  0       v=temper

* ----------------------------------------------------------------------------
* RF source, 50 ohm with a 50 ohm load, so amp is the peak at rf
* ----------------------------------------------------------------------------
Vrf    src  0   dc 0 ac 1 sin(0 {2*amp} 2.44e9)
Rsrc   src  rf  50
Rload  rf   0   50

Xdet   rf vctl vref ibias_det vdd 0 detector

.ic v(vctl)={vstart}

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
let index = 1
set guesses = ( 0.00007 0.0008 0.0050 0.0125 0.0300 0.0670 0.1640 0.3640 )
set tags    = ( m40 m30 m22 m18 m14 m10 m5 0 )

* rest level, offset against the replica and input load
op
set vrest = "$&v(vctl)"
let offset_mv = (v(vctl) - v(vref)) * 1000
echo "temp_c = $&v(temp_c)"
echo "vctl_rest_v = $vrest"
echo "vdiff_rest_mv = $&offset_mv"
echo "vbias_pin_v = $&v(ibias_det)"
ac lin 1 2.44e9 2.44e9
let yin = ((v(src) - v(rf)) / 50 - v(rf) / 50) / v(rf)
let cin = imag(yin) / (2 * pi * 2.44e9) * 1e15
echo "cin_ff = $&cin"

* time constant, -22 dBm step from rest
alterparam amp=0.0251
alterparam vstart=$vrest
reset
tran 20p 1.4u 0 20p
let vdiff = v(vctl) - v(vref)
meas tran vfinal avg vdiff from=1.3u to=1.4u
let v63 = 0.632 * vfinal
meas tran t63 when vdiff=v63 cross=1
let tau = t63 * 1e9
echo "tau_ns = $&tau"

* levels in dBm, each started near its settled output
foreach level -40 -30 -22 -18 -14 -10 -5 0
  set position = "$&index"
  set tag = $tags[$position]
  let peak = sqrt(2 * 50 * 1e-3 * 10^($level / 10))
  let start = $vrest + $guesses[$position]
  alterparam amp=$&peak
  alterparam vstart=$&start
  reset
  tran 20p 1.2u 0 20p
  let vdiff = (v(vctl) - v(vref)) * 1000
  meas tran settled avg vdiff from=1.1u to=1.2u
  meas tran idd avg i(Vdd) from=1.1u to=1.2u
  echo "vdiff_{$tag}dbm_mv = $&settled"
  if $level = -40
    let current = -idd * 1e6
    echo "idd_ua = $&current"
  end
  let index = index + 1
end
.endc

.end
