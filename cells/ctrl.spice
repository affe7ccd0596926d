* ==============================================================================
* ctrl.spice  gate netlist of the control logic
* ==============================================================================
* GENERATED FILE, DO NOT EDIT: make cells/ctrl.spice (yosys -c flow/synth_ctrl.tcl; python3 flow/gates2spice.py)
* Built by flow/gates2spice.py from the Yosys netlist of module ruspeak_ctrl;
* change rtl/ruspeak_ctrl.sv or the flow, then rebuild with `make cells/ctrl.spice`.
* Instances of the IHP SG13G2 standard cells; the decks include the kit's cell file
* (libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice), which is not copied here.
* 7 cells: sg13g2_a21oi_1 x1, sg13g2_inv_1 x2, sg13g2_nor2_1 x3, sg13g2_nor3_1 x1
* Sizes: every cell is the kit's smallest drive (_1), chosen by abc from the typical
* Liberty; ctrl is static (pins set once), so its outputs only charge the bias
* switch gates and speed is of no use.
.subckt ctrl pd trim0 trim1 trim2 en th0 th1 th2 vdd vss
xen en pd vdd vss sg13g2_inv_1
xn10 n10 trim1 vdd vss sg13g2_inv_1
xn11 n11 trim1 trim2 vdd vss sg13g2_nor2_1
xn12 n12 trim2 trim0 vdd vss sg13g2_nor2_1
xth0 th0 n10 n12 pd vdd vss sg13g2_a21oi_1
xth1 th1 pd n11 vdd vss sg13g2_nor2_1
xth2 th2 pd n11 n12 vdd vss sg13g2_nor3_1
.ends ctrl
