* detector filter bench: time constant of the vctl filter
* ============================================================================
* filter.sp   Time constant of the detector's output filter
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
Vdd      vdd  0          {vdd}
Ibdet    vdd  ibias_det  10u
Ibagc    vdd  ibias_agc  25u
Btemp    temp_c  0       v=temper

* ----------------------------------------------------------------------------
* rf_out as in the channel: 50 ohm in place of stage 2, the 50 ohm load, wire
* ----------------------------------------------------------------------------
Vrf      src     0       dc 0
Rsrc     src     rf_out  50
Rload    rf_out  0       50
Cout     rf_out  0       30f

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------
Xdet     rf_out vctl vref ibias_det vdd 0 detector
Xdrv     vctl vref i_adapt vg_shunt ibias_agc vdd 0 i_adapt2 agc_driver

* ----------------------------------------------------------------------------
* Loads: wires as in the channel, the gain shunt, the bias block's input diode
* ----------------------------------------------------------------------------
Cvctl    vctl      0  10f
Cvref    vref      0  10f
Cshunt   vg_shunt  0  20f
Cadapt   i_adapt   0  15f
Xshunt   0 vg_shunt 0 gain_shunt
Xadapt   i_adapt i_adapt 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
Cadapt2  i_adapt2 0 15f
Xadapt2  i_adapt2 i_adapt2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* ----------------------------------------------------------------------------
* Rectified current into the hold node, the filter's input
* ----------------------------------------------------------------------------
* The rectified signal reaches the filter through the diode chain's output
* resistance, as a current into hold does. The rectifier leaves the chain's
* mean current to M9 and base unmoved, but this current returns through the
* chain and would move base and vref with it, so Cbase holds base in the AC run.
Ihold    0          xdet.hold  dc 0 ac 1
Cbase    xdet.base  0          1

.control
* the kit reads differently outside hsa mode and ngspice gives no warning
if $?ngbehavior = 0
  set ngbehavior = none
end
strcmp other_mode $ngbehavior hsa
if $other_mode ne 0
  echo "Error: ngbehavior is $ngbehavior, not hsa. Run the deck through signoff sim."
  quit 1
end
set num_threads=1

op
echo "temp_c = $&v(temp_c)"

* pole of vctl - vref, flat to 100 Hz
ac dec 50 100 100meg
let response = mag(v(vctl) - v(vref))
if response[0] < 1e3
  echo "Error: vctl does not answer the current into xdet.hold. Check the node name."
  quit 1
end
let replica_share = mag(v(vref))[0] / response[0]
if replica_share > 0.01
  echo "Error: vref follows vctl, so base is not held. Check the node name xdet.base."
  quit 1
end
let edge = response[0] / sqrt(2)
meas ac pole_hz when response=edge fall=1
let chain_kohm = response[0] / 1e3
let time_constant_ns = 1e9 / (2 * pi * pole_hz)
echo "chain_kohm = $&chain_kohm"
echo "time_constant_ns = $&time_constant_ns"
.endc

.end
