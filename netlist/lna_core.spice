* ============================================================================
* lna_core.spice   Input stage, gain shunt and trim mirror
* ============================================================================

.subckt lna_core g src d1 lsh iref trim4 trim3 trim2 trim1 trim0 i_adapt vg_shunt
+ ibias2 ibias_det ibias_agc vdd vss
xinput g src d1 vb vcas vss lna_input
xshunt lsh vg_shunt vss gain_shunt
xmirror iref trim4 trim3 trim2 trim1 trim0 i_adapt vb vcas ibias2 ibias_det ibias_agc vdd vss
+ trim_mirror
.ends lna_core
