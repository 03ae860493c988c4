* ============================================================================
* tatgain.spice   Tatgain channel with its lumped coils
* ============================================================================

.subckt tatgain rf_in rf_out iref trim4 trim3 trim2 trim1 trim0 vdd vddlna vss
xcore g src d1 lsh iref trim4 trim3 trim2 trim1 trim0 i_adapt vg_shunt ibias2 ibias_det
+ ibias_agc vdd vss lna_core
xstage2 d1 d1 rf_out ibias2 vdd vss i_adapt2 stage2
xdetector rf_out vctl vref ibias_det vdd vss detector
xdriver vctl vref i_adapt vg_shunt ibias_agc vdd vss i_adapt2 agc_driver

* coils, Q = 10 at 2.44 GHz
xlg  rf_in g     ind_q10 l=6.7n
xls  src   vss   ind_q10 l=0.6n
xld  vddlna d1   ind_q10 l=6.1n
xlsh d1    lsh   ind_q10 l=2n

* estimated wire loads
cw_g         g         vss 30f
cw_src       src       vss 20f
cw_d1        d1        vss 40f
cw_lsh       lsh       vss 20f
cw_out       rf_out    vss 30f
cw_vctl      vctl      vss 10f
cw_vref      vref      vss 10f
cw_adapt     i_adapt   vss 15f
cw_adapt2    i_adapt2  vss 15f
cw_shunt     vg_shunt  vss 20f
cw_ibias2    ibias2    vss 10f
cw_ibias_det ibias_det vss 10f
cw_ibias_agc ibias_agc vss 10f
.ends tatgain
