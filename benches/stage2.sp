Tatgain stage2 shunt-feedback loop gain
* ============================================================================
* stage2.sp   Stage-2 return ratio by Tian's method
* ============================================================================

.include ../build/models_tt.spice
.include ../build/stage2.spice
.include ../netlist/ind_q10.spice

.param vdd = 1.8
.param iadapt2 = 0

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
Vdd     vdd     0       {vdd}
Ibias   0       ibias   50u

* ----------------------------------------------------------------------------
* d1 tank, cell and load
* ----------------------------------------------------------------------------
Vsig    source  0       dc {vdd}
Rsource source  d1      2k
Xcoil   d1      vdd     ind_q10 l=5.8n
Ctank   d1      0       0.15p

Xstage  d1 fb out ibias vdd 0 adapt stage2
Iadapt  adapt   0       {iadapt2}

Rload   out     0       50
Cload   out     0       0.1p

* ----------------------------------------------------------------------------
* Loop break between fb and d1
* ----------------------------------------------------------------------------
* Vprobe has its positive end on d1 and Iprobe drives into d1. With this
* orientation the formula below gives +3.33 on a test loop of known return
* ratio 3.33 (inverting transconductor), so T is positive for negative
* feedback.
Vprobe  d1      fb      dc 0 ac 0
Iprobe  0       d1      dc 0 ac 0

.control
* voltage injection
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 20 1meg 20g
set voltage_run = $curplot

* current injection
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1meg 20g

* return ratio
let v1 = {$voltage_run}.v(d1)
let i1 = {$voltage_run}.i(vprobe)
let v2 = v(d1)
let i2 = i(vprobe)
let T = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))

wrdata loop_gain.txt T
let tmax = vecmax(mag(T))
echo "loop_gain_max = $&tmax"
.endc

.end
