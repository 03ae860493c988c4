* ============================================================================
* netlist_top.spice   Two-level channel for the netlist reader
* ============================================================================

.subckt tatgain rf_in rf_out iref trim4 trim3 trim2 trim1 trim0 vdd vddlna vss
xamp rf_in tap vdd vss amp_leaf
xload tap rf_out
+ vss load_leaf
.ends tatgain

.subckt load_leaf a b vss
XR1 a b vss sky130_fd_pr__res_high_po_0p35 L=3.5 mult=1
.ends load_leaf
