* agc_driver block bench: detector and driver against RF level
* ============================================================================
* agc_driver.sp   Shunt gate and adaptive bias against RF level
* ============================================================================


.param amp=0
.param vstart=0.3

* rectified levels are a few mV, so tighten the default tolerance
.option reltol=1e-5

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
Vdd      vdd  0          {vdd}
Ibdet    vdd  ibias_det  10u
Ibagc    vdd  ibias_agc  25u
Btemp    temp_c  0       v=temper

* ----------------------------------------------------------------------------
* RF source, 50 ohm with a 50 ohm load, so amp is the peak at rf
* ----------------------------------------------------------------------------
Vrf      src  0   dc 0 sin(0 {2*amp} 2.44e9)
Rsrc     src  rf  50
Rload    rf   0   50

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------
Xdet     rf vctl vref ibias_det vdd 0 detector
Xdrv     vctl vref i_adapt vg_shunt ibias_agc vdd 0 i_adapt2 agc_driver

* ----------------------------------------------------------------------------
* Loads: the gain shunt with its wire, and the bias block's input diode
* ----------------------------------------------------------------------------
Xshunt   0 vg_shunt 0 gain_shunt
Cwire    vg_shunt 0 20f
Vadapt   i_adapt adapt_load 0
Xadapt   adapt_load adapt_load 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
Cadapt2  i_adapt2 0 15f
Xadapt2  i_adapt2 i_adapt2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* ----------------------------------------------------------------------------
* Small-signal probes, idle until the pole runs
* ----------------------------------------------------------------------------
* Rforce holds vctl for the AC runs only. At 1 Tohm it leaks under 1 pA
* through the detector's 200 kohm filter during the transients.
Vforce   force 0 dc 0 ac 0
Rforce   force vctl 1e12
Iinject  0 vg_shunt dc 0 ac 0

* shunt threshold probe: diode-connected copy of Msh, read at 1 uA/um
Vprobe   probe 0 0.6
Xprobe   probe probe 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=50 nf=10
+ ad=7.25 as=8.7 pd=52.9 ps=63.48 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0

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
let force_mv = 0
set guesses = ( 0.00007 0.0008 0.0050 0.0125 0.0300 0.0670 0.1640 0.3640 )
set tags    = ( m40 m30 m22 m18 m14 m10 m5 0 )

* Msh threshold from a sweep of the probe
dc Vprobe 0.3 1.0 1m
let iprobe = -i(Vprobe)
meas dc vth_probe when iprobe=50e-6
set vth = "$&vth_probe"
echo "vth_msh_v = $vth"

* no signal, idle currents from a transient
op
set vrest = "$&v(vctl)"
echo "temp_c = $&v(temp_c)"
alterparam vstart=$vrest
reset
save all @m.xdrv.xm19.msky130_fd_pr__pfet_01v8[id]
tran 20p 0.3u 0 20p
meas tran idd avg i(Vdd) from=0.2u to=0.3u
let igate = @m.xdrv.xm19.msky130_fd_pr__pfet_01v8[id]
meas tran irgate avg igate from=0.2u to=0.3u
meas tran iadapt avg i(Vadapt) from=0.2u to=0.3u
meas tran vgrest avg v(vg_shunt) from=0.2u to=0.3u
let idd_ua = -idd * 1e6
let irgate_na = irgate * 1e9
let iadapt_na = iadapt * 1e9
let margin = vgrest - $vth
echo "idd_ua = $&idd_ua"
echo "i_rgate_nosignal_na = $&irgate_na"
echo "i_adapt_nosignal_na = $&iadapt_na"
echo "vg_rest_v = $&vgrest"
echo "vg_rest_margin_v = $&margin"

* levels in dBm, each started near its settled detector output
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
  meas tran gate avg v(vg_shunt) from=1.1u to=1.2u
  meas tran adapt avg i(Vadapt) from=1.1u to=1.2u
  let gate_margin = gate - $vth
  let adapt_ua = adapt * 1e6
  echo "vdiff_{$tag}dbm_mv = $&settled"
  echo "vg_margin_{$tag}dbm_v = $&gate_margin"
  echo "i_adapt_{$tag}dbm_ua = $&adapt_ua"
  if $level = -14
    let force_mv = settled
  end
  let index = index + 1
end

* ============================================================================
* Poles with vctl held at its -14 dBm level
* ============================================================================
alterparam amp=0
reset
op
let held = v(vref) + force_mv / 1000
alter @Vforce[dc] = $&held
alter @Rforce[resistance] = 1
alter @Vforce[acmag] = 1
echo "vdiff_held_mv = $&force_mv"

* vctl to the shunt gate and to i_adapt
ac dec 40 100k 10g
let shunt_path = mag(v(vg_shunt) / v(vctl))
let adapt_path = mag(i(Vadapt) / v(vctl))
let shunt_edge = shunt_path[0] / sqrt(2)
let adapt_edge = adapt_path[0] / sqrt(2)
meas ac f_shunt when shunt_path=shunt_edge fall=1
meas ac f_adapt when adapt_path=adapt_edge fall=1
let shunt_mhz = f_shunt / 1e6
let adapt_mhz = f_adapt / 1e6
let gain_low = shunt_path[0]
echo "shunt_gain_v_per_v = $&gain_low"
echo "shunt_path_f3db_mhz = $&shunt_mhz"
echo "adapt_path_f3db_mhz = $&adapt_mhz"

* shunt gate node alone, from a current into it
alter @Vforce[acmag] = 0
alter @Iinject[acmag] = 1
ac dec 40 100k 10g
let gate_z = mag(v(vg_shunt))
let gate_edge = gate_z[0] / sqrt(2)
meas ac f_gate when gate_z=gate_edge fall=1
let gate_mhz = f_gate / 1e6
let gate_kohm = gate_z[0] / 1000
echo "gate_node_kohm = $&gate_kohm"
echo "gate_pole_mhz = $&gate_mhz"
.endc

.end
