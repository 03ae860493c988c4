* lna_core first-stage current testbench
* ============================================================================
* core_iq.sp   First-stage current of the core at the reset code
* ============================================================================

.param vddlna     = 1.8
.param iref_scale = 1.0

* supplies and reference
vdd    vdd    0  {vdd}
vlna   vddlna 0  {vddlna}
iref   vdd    iref  {50u*iref_scale}

* reset code 11 (01011)
vtrim4 trim4  0  0
vtrim3 trim3  0  {vdd}
vtrim2 trim2  0  0
vtrim1 trim1  0  {vdd}
vtrim0 trim0  0  {vdd}

* coil resistances at DC (Q = 10 at 2.44 GHz), source through Lg and 50 ohm
rld    vddlna d1    8.89
rlsh   d1     lsh   3.07
rls    src    0     0.92
rlg    g      0     61.5

* shunt at rest, no adaptive current, bias copies into 0.7 V
vshunt vg_shunt  0  0
iadapt 0   i_adapt  0
vbias2 ibias2    0  0.7
vbdet  ibias_det 0  0.7
vbagc  ibias_agc 0  0.7

xcore g src d1 lsh iref trim4 trim3 trim2 trim1 trim0 i_adapt vg_shunt
+ ibias2 ibias_det ibias_agc vdd 0 lna_core

.control
set num_threads=1

* the current comes from a transient, because an operating point that fails
* falls back to one silently
tran 1n 300n
meas tran iq_amps avg i(vlna) from=200n to=300n
let iq_ma = -1000 * iq_amps
let iq_error_pct = 100 * abs(iq_ma - 5.0) / 5.0
print iq_ma iq_error_pct
.endc

.end
