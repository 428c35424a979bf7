readyref resistor_unit: one core resistor unit against temperature
* =============================================================================
* resistor_unit.sp  one core res_xhigh_po unit against temperature
* =============================================================================

.include header.spice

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
.endc
.end
