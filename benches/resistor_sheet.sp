readyref resistor_sheet: sheet resistance of the core resistor at the corner
* =============================================================================
* resistor_sheet.sp  sheet resistance of res_xhigh_po at the corner
* =============================================================================

.include header.spice

* The combined library's sheet resistance parameter, read as a voltage. The
* unit deck leaves it out, because ngspice's own library has no such name.
vsheet  sheet   0      {sw_sky130_fd_pr__res_xhigh_po_rs}
rsheet  sheet   0      1meg

.control
set num_threads=1
op
let sheet_ohm = v(sheet)
echo "sheet_ohm = $&sheet_ohm"
.endc
.end
