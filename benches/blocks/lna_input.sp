* lna_input block bench: bias, gm and gain into the d1 tank
* ============================================================================
* lna_input.sp   Input stage at a fixed gate bias
* ============================================================================


* vb and vcas that trim_mirror gives at tt with code 11 (5.0 mA)
.param vbias = 0.8686
.param vcasc = 1.1637

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
Vdd     vdd     0       {vdd}
Vb      vb      0       {vbias}
Vc      vcas    0       {vcasc}
Btemp   temp_c  0       v=temper

* ----------------------------------------------------------------------------
* Gate drive, source coil and the cell
* ----------------------------------------------------------------------------
Vsig    g       0       dc 0 ac 1
Xls     src     0       ind_q10 l=0.6n
Xin     g src d1 vb vcas 0 lna_input

* ----------------------------------------------------------------------------
* d1 tank: Ld, wire, the open shunt and stage 2's input
* ----------------------------------------------------------------------------
* Stage 2's input is its tt parallel R and C at 2.44 GHz, taken from the
* stage2 block bench and held fixed so that only this cell moves.
Xld     vdd     d1      ind_q10 l=5.8n
Cwire   d1      0       40f
Xlsh    d1      lsh     ind_q10 l=2n
Cwlsh   lsh     0       20f
Xshunt  lsh     0       0       gain_shunt
Cblock  d1      in2     20p
Rin2    in2     0       184
Cin2    in2     0       438f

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

* bias
op
let id_ma = @m.xin.xm1.msky130_fd_pr__nfet_01v8[id] * 1000
let gm_ms = @m.xin.xm1.msky130_fd_pr__nfet_01v8[gm] * 1000
let gm_over_id = gm_ms / id_ma
let vds_m1 = v(xin.mid) - v(src)
let vdsat_margin = vds_m1 - @m.xin.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let vds_m2 = v(d1) - v(xin.mid)
echo "temp_c = $&v(temp_c)"
echo "id_ma = $&id_ma"
echo "gm_ms = $&gm_ms"
echo "gm_over_id_per_v = $&gm_over_id"
echo "vds_m1_v = $&vds_m1"
echo "vdsat_margin_m1_v = $&vdsat_margin"
echo "vds_m2_v = $&vds_m2"

* gain from g to d1 and input resistance at 2.44 GHz
ac lin 1 2.44g 2.44g
let gain = db(v(d1) / v(g))
let zin = v(g) / (-i(Vsig))
let rin = real(zin)
echo "gain_db = $&gain"
echo "rin_ohm = $&rin"

* tank peak
ac lin 201 1.5g 3.5g
let slope = deriv(mag(v(d1) / v(g)))
meas ac f_peak when slope=0 fall=1
let peak_ghz = f_peak / 1e9
echo "f_peak_ghz = $&peak_ghz"
.endc

.end
