Power cell CS gate effective capacitance against gate swing
.include circuits/power_cell.sp
.include circuits/balun_out.sp
.include benches/unit/power_cell_cin_sweep.inc
.end
