# ----------------------------------------------------------------------------
# trim.tcl   One-point trim at 27 C, f0 at the row temperature
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] lib pertif_bench.tcl]

pertif::main {
    set sweep [pertif::sweep_codes 27]
    set code [pertif::nearest_code $sweep 100.0]
    puts "trim_code = $code"
    puts "f0_search_khz = [dict get $sweep $code]"
    puts "f0_khz = [pertif::f0_at $code]"
}
