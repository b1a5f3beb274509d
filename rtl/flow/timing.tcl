# Routed timing at one corner

read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# Refuse a Liberty in other units, an unclocked register or an unconstrained path
if {abs([sta::unit_scale time] - 1e-9) > 1e-12} {
    error "the Liberty's time unit is not 1 ns"
}
if {![check_setup -verbose]} {
    error "check_setup found unclocked registers or unconstrained paths"
}

puts "registers [llength [all_registers]]"
puts "setup_ns [format %.4f [worst_slack -max]]"
puts "hold_ns [format %.4f [worst_slack -min]]"
