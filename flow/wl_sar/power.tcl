read_liberty $::env(WACON_LIBERTY)
read_db $::env(WACON_RESULTS)/6_final.odb
read_sdc $::env(WACON_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(WACON_RESULTS)/6_final.spef
read_vcd -scope $::env(WACON_SCOPE) $::env(WACON_VCD)

report_activity_annotation
puts "=== power ==="
report_power -digits 6
puts "=== end ==="
