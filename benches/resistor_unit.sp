readyref resistor_unit: one core resistor unit against temperature
* =============================================================================
* resistor_unit.sp  one core res_xhigh_po unit against temperature
* =============================================================================

.include header.spice

* The corner's sheet resistance of the body, read as a voltage
vsheet  sheet   0      {sw_sky130_fd_pr__res_xhigh_po_rs}
rsheet  sheet   0      1meg
iunit   0       unit   1u
xunit   unit    0      0  sky130_fd_pr__res_xhigh_po_5p73 l=25.8

.control
set num_threads=1
foreach celsius -40 25 85
  option temp = $celsius
  op
  let unit_ohm = v(unit) / 1u
  echo "unit_point $celsius $&unit_ohm"
end
let sheet_ohm = v(sheet)
echo "sheet_ohm = $&sheet_ohm"
.endc
.end
