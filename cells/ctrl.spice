* GENERATED FILE, DO NOT EDIT: make cells/ctrl.spice (yosys -c flow/synth_ctrl.tcl; python3 flow/gates2spice.py)
* Built by flow/gates2spice.py from the Yosys netlist of module ruspeak_ctrl;
* change rtl/ruspeak_ctrl.sv or the flow, then rebuild with `make cells/ctrl.spice`.
* Instances of the IHP SG13G2 standard cells; the decks include the kit's cell file
* (libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice), which is not copied here.
* 13 cells: sg13g2_a21oi_1 x2, sg13g2_inv_1 x4, sg13g2_nand2_1 x1, sg13g2_nand2b_1 x1, sg13g2_nand3b_1 x1, sg13g2_nor2_1 x4
* Sizes: every cell is the kit's smallest drive (_1), chosen by abc from the typical
* Liberty; ctrl is static (pins set once), so its outputs only charge the bias
* switch gates and speed is of no use.
.subckt ctrl pd trim0 trim1 trim2 en th0 th1 th2 th3 th4 th5 th6 vdd vss
xen en pd vdd vss sg13g2_inv_1
xn14 n14 trim2 vdd vss sg13g2_inv_1
xn15 n15 trim1 vdd vss sg13g2_inv_1
xn16 n16 pd trim2 vdd vss sg13g2_nand2b_1
xn17 n17 pd trim0 trim1 vdd vss sg13g2_nand3b_1
xn18 n18 trim0 trim1 vdd vss sg13g2_nor2_1
xth0 th0 n14 n18 pd vdd vss sg13g2_a21oi_1
xth1 th1 n14 n15 pd vdd vss sg13g2_a21oi_1
xth2 th2 n16 n17 vdd vss sg13g2_nand2_1
xth3 th3 n16 vdd vss sg13g2_inv_1
xth4 th4 n16 n18 vdd vss sg13g2_nor2_1
xth5 th5 n15 n16 vdd vss sg13g2_nor2_1
xth6 th6 n14 n17 vdd vss sg13g2_nor2_1
.ends ctrl
