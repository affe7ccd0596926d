# ==============================================================================
# lef.tcl  abstract view of the macro
# ==============================================================================
# Run from the project's root after `make layout`; writes build/lef/ruspeak_core.lef.
foreach leaf {ruspeak_core term_in gain_chain out_driver offset_loop bias_tree} {
    path search [concat [path search] build/layout/$leaf]
}
load ruspeak_core
lef write build/lef/ruspeak_core.lef -hide
quit -noprompt
