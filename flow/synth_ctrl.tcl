# Synthesis of the control logic ctrl onto the IHP SG13G2 standard cells (typical Liberty).
# Run: yosys -q -c flow/synth_ctrl.tcl   with the environment
#   CTRL_RTL      folder holding ruspeak_ctrl.sv          (default rtl)
#   CTRL_OUT      output stem: writes STEM.v and STEM.json (default build/ctrl/ruspeak_ctrl_gates)
#   PDK_ROOT      kit root, the kit being $PDK_ROOT/ihp-sg13g2 (default /opt/pdk)
yosys -import

proc envor {name dflt} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    return $dflt
}

set rtl  [envor CTRL_RTL rtl]
set out  [envor CTRL_OUT build/ctrl/ruspeak_ctrl_gates]
set kit  [envor PDK_ROOT /opt/pdk]/ihp-sg13g2
set lib  $kit/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

file mkdir [file dirname $out]

# the kit's cells as black boxes with pin directions, so that `check` sees who drives what
read_liberty -lib $lib
read_slang $rtl/ruspeak_ctrl.sv
hierarchy -check -top ruspeak_ctrl
synth -flatten -top ruspeak_ctrl
# no flip-flops in ctrl: no dfflibmap; map the logic straight to the kit's cells
abc -liberty $lib
# constants, if any, come from the kit's tie cells (flow/gates2spice.py refuses an output wired
# straight to another port, so no buffer insertion is needed here)
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert
tee -o $out.stat stat -liberty $lib
write_verilog -noattr -noexpr $out.v
write_json $out.json
