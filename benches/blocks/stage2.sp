Tatgain stage2 block bench
* ============================================================================
* stage2.sp   Second-stage bias, gain, noise and loop gain
* ============================================================================


.param iscale = 1
.param iadapt2 = 0
.param freq   = 2.44g

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
Vdd     vdd     0       {vdd}
Ibias   0       ibias   {50u*iscale}
Btemp   temp_c  0       v=temper

* ----------------------------------------------------------------------------
* First-stage output (d1 tank) and the cell
* ----------------------------------------------------------------------------
* The 2 kohm Thevenin source stands for the cascode output. Its DC level is
* vdd so that no idle current flows through it.
Vsig    source  0       dc {vdd} ac 1 sin({vdd} 10m {freq})
Rsource source  d1      2k
Xcoil   d1      vdd     ind_q10 l=3n
Ctank   d1      0       0.15p
Vsense  d1      x       0

Xstage  x x out ibias vdd 0 adapt stage2
Iadapt  adapt   0       {iadapt2}

* 50 ohm pin and detector
Rload   out     0       50
Cload   out     0       0.1p

* ----------------------------------------------------------------------------
* Noise copy, driven from 180 ohm
* ----------------------------------------------------------------------------
Vddn    vddn    0       {vdd}
Ibiasn  0       ibiasn  {50u*iscale}
Vnoise  nsource 0       dc 0 ac 1
Rnoise  nsource xn      180
Xnoise  xn xn outn ibiasn vddn 0 adaptn stage2
Iadaptn adaptn  0       {iadapt2}
Rloadn  outn    0       50
Cloadn  outn    0       0.1p

* ----------------------------------------------------------------------------
* Loop copy, broken between fb and d1
* ----------------------------------------------------------------------------
* Vprobe has its positive end on d1l and Iprobe drives into d1l, so that the
* return ratio below is positive for negative feedback.
Vddl     vddl     0        {vdd}
Ibiasl   0        ibiasl   {50u*iscale}
Vsigl    sourcel  0        dc {vdd}
Rsourcel sourcel  d1l      2k
Xcoill   d1l      vddl     ind_q10 l=5.8n
Ctankl   d1l      0        0.15p
Vprobe   d1l      fbl      dc 0 ac 0
Iprobe   0        d1l      dc 0 ac 0
Xloop    d1l fbl outl ibiasl vddl 0 adaptl stage2
Iadaptl  adaptl   0        {iadapt2}
Rloadl   outl     0        50
Cloadl   outl     0        0.1p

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

* idle current
tran 10p 20n
meas tran iavg avg i(vdd) from=10n to=20n
let idd_ma = -iavg*1000
set idd_ma = $&idd_ma
let temperature = v(temp_c)[0]
set tempc = $&temperature

* headroom, nominal and 10% high current
op
let vds_m3 = v(xstage.drain)
let vdsat = @m.xstage.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_margin = vds_m3 - vdsat
let vgs_m3 = v(xstage.gate)
let gm_ms = @m.xstage.xm3.msky130_fd_pr__nfet_01v8[gm]*1000
set vgs_m3 = $&vgs_m3
set gm_ms = $&gm_ms
set vds_m3 = $&vds_m3
set vdsat_margin = $&vdsat_margin
alterparam iscale = 1.1
reset
op
let margin_hi = v(xstage.drain) - @m.xstage.xm3.msky130_fd_pr__nfet_01v8[vdsat]
set margin_hi = $&margin_hi
alterparam iscale = 1
reset

* small signal at 2.44 GHz
ac lin 1 2.44g 2.44g
let y = i(vsense)/v(d1)
let rin_ohm = 1/real(y)
let cin_ff = imag(y)/(2*pi*2.44g)*1e15
let gain_db = db(v(out)/v(d1))
let cc2_drop = mag((v(d1) - v(xstage.gate))/v(xstage.gate))
let co_drop = mag((v(xstage.drain) - v(out))/v(out))
set rin_ohm = $&rin_ohm
set cin_ff = $&cin_ff
set gain_db = $&gain_db
set cc2_drop = $&cc2_drop
set co_drop = $&co_drop

* noise figure from 180 ohm, less the source's own noise at the bench
* temperature and referred to a 290 K source
noise v(outn) vnoise lin 1 2.44g 2.44g
let source_noise = 4*1.380649e-23*($tempc + 273.15)*180
let nf_db = 10*log10(1 + (inoise_spectrum^2 - source_noise)/(4*1.380649e-23*290*180))
set nf_db = $&nf_db

* return ratio by voltage then current injection, written for the
* phase margin
alter @vprobe[acmag] = 1
ac dec 20 1meg 20g
set voltage_run = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1meg 20g
let v1 = {$voltage_run}.v(d1l)
let i1 = {$voltage_run}.i(vprobe)
let v2 = v(d1l)
let i2 = i(vprobe)
let T = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
wrdata loop_gain.txt T
let tmax = vecmax(mag(T))
set loop_gain_max = $&tmax

echo "temp_c           = $tempc"
echo "idd_ma           = $idd_ma"
echo "vgs_m3           = $vgs_m3"
echo "gm_ms            = $gm_ms"
echo "vds_m3           = $vds_m3"
echo "vdsat_margin     = $vdsat_margin"
echo "vdsat_margin_hi  = $margin_hi"
echo "rin_ohm          = $rin_ohm"
echo "cin_ff           = $cin_ff"
echo "gain_db          = $gain_db"
echo "cc2_drop         = $cc2_drop"
echo "co_drop          = $co_drop"
echo "nf_db            = $nf_db"
echo "loop_gain_max    = $loop_gain_max"
.endc

.end
