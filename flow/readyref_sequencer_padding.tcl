# =============================================================================
# readyref_sequencer_padding.tcl  tie cell padding before legalisation
# =============================================================================

# A conb_1 placed against some neighbours breaks npc.2 on sky130hd, so it
# gets one site of padding on each side before every legalisation.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
