# one corner a session, so that no clock latency mixes two corners
read_liberty $::env(WACON_LIBERTY)
read_db $::env(WACON_RESULTS)/6_final.odb
read_sdc $::env(WACON_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $::env(WACON_RESULTS)/6_final.spef

check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "=== setup ==="
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 4

puts "=== hold ==="
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 4

puts "=== end ==="

# strobe gate
# No clock-gating check is inferred on the gate behind cmp_clk, so the margin
# by which compare moves after clk has risen at the gate is taken from the
# arrivals at its two inputs.
proc driver {net} {
    return [get_cells -of_objects [get_pins -of_objects $net -filter "direction==output"]]
}

proc inputs {cell} {
    return [get_pins -of_objects $cell -filter "direction==input"]
}

# an empty result is a port
proc through_buffers {cell} {
    while {$cell ne "" && [llength [inputs $cell]] == 1} {
        set cell [driver [get_nets -of_objects [inputs $cell]]]
    }
    return $cell
}

# the net of an output port is named after it
set gate [through_buffers [driver [get_nets cmp_clk]]]
set enable {}
set clock {}
foreach pin [inputs $gate] {
    set source [through_buffers [driver [get_nets -of_objects $pin]]]
    if {$source ne "" && [string match "compare*" [get_full_name $source]]} {
        set enable $pin
    } else {
        set clock $pin
    }
}
if {[llength [inputs $gate]] != 2 || $enable eq "" || $clock eq ""} {
    error "the strobe gate [get_full_name $gate] is not a two-input gate of compare and clk"
}
set earliest [expr {min([get_property $enable arrival_min_rise], [get_property $enable arrival_min_fall])}]
# The gate's clock pin may see clk inverted. Either way the edge that clk's
# rise brings is the earlier one, the other coming half a period later.
set latest [expr {min([get_property $clock arrival_max_rise], [get_property $clock arrival_max_fall])}]
puts "strobe gate [get_full_name $gate]: enable [get_full_name $enable] moves at $earliest ns, clock [get_full_name $clock] switches by $latest ns"
puts [format "strobe_gate_margin = %.4f" [expr {$earliest - $latest}]]
