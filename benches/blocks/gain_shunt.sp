* gain_shunt block bench: shunt resistance at rest and closed
* ============================================================================
* gain_shunt.sp   Shunt impedance through Cblk at 2.44 GHz
* ============================================================================


.param vgate = 0

* ----------------------------------------------------------------------------
* Gate drive, lsh probe and the cell
* ----------------------------------------------------------------------------
* lsh has no DC path of its own, so Rfloat gives it one
Vg      vg_shunt  0  dc {vgate} ac 0
Ilsh    0         lsh  dc 0 ac 0
Rfloat  lsh       0  1e9
Xshunt  lsh vg_shunt 0 gain_shunt
Btemp   temp_c    0  v=temper

* threshold probe: diode-connected copy of Msh, read at 1 uA/um
Vprobe  probe 0 0.6
Xprobe  probe probe 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=50 nf=10
+ ad=7.25 as=8.7 pd=52.9 ps=63.48 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0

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
let rest_gate = 0
let index = 1
set states = ( rest on )

* Msh threshold from a sweep of the probe
dc Vprobe 0.3 1.0 1m
let iprobe = -i(Vprobe)
meas dc vth_probe when iprobe=50e-6
let rest_gate = vth_probe - 0.1
echo "vth_msh_v = $&vth_probe"
let temperature = v(temp_c)[0]
echo "temp_c = $&temperature"

* gate 100 mV under threshold, as the driver rests, then at 1.5 V
foreach level $&rest_gate 1.5
  set position = "$&index"
  set tag = $states[$position]
  alterparam vgate=$level
  reset

  * impedance at lsh, through Cblk
  alter @Ilsh[acmag] = 1
  ac lin 1 2.44g 2.44g
  let z = v(lsh)
  let r = real(z)
  let x = imag(z)
  echo "vg_{$tag}_v = $level"
  echo "r_{$tag}_ohm = $&r"
  echo "x_{$tag}_ohm = $&x"

  * gate capacitance, the driver's load
  alter @Ilsh[acmag] = 0
  alter @Vg[acmag] = 1
  ac lin 1 10meg 10meg
  let cgate = imag(-i(Vg)) / (2 * pi * 10e6) * 1e15
  echo "cgate_{$tag}_ff = $&cgate"
  let index = index + 1
end
.endc

.end
