# ----------------------------------------------------------------------------
# pertif_residual.tcl   Switch groups and variants of the residual bench
# ----------------------------------------------------------------------------

namespace eval pertif {}

# Field of a variant, from its own spec or from defaults.  A key that the
# defaults lack is a typing error in the variant and fails.
proc pertif::variant_field {spec field defaults} {
    if {[llength $spec] % 2} {
        error "variant '$spec' is not a list of keys and values"
    }
    foreach key [dict keys $spec] {
        if {![dict exists $defaults $key]} {
            error "variant field '$key' is not known"
        }
    }
    if {![dict exists $defaults $field]} {
        error "variant field '$field' is not known"
    }
    return [dict get [dict merge $defaults $spec] $field]
}

# Time of a gate event in us against PRE: a number, never, or net where the
# group stays on its gate net.
proc pertif::event_time {value what} {
    if {$value in {net never} || [string is double -strict $value]} {
        return $value
    }
    error "$what '$value' is neither a time in us, net nor never"
}

# ----------------------------------------------------------------------------
# Switch groups
# ----------------------------------------------------------------------------
# groups: a dict of group name to entries {gate sense pairs}.  sense is same
# for a switch that conducts while its gate net is high and inverse for one
# driven by the complement of the phase (the low-pass's PMOS half on FASTB).
# Returns a dict of group name to device names.  Every pair must take at
# least one device, and the groups together must take every device whose
# gate is one of their gate nets, each once.  Anything else means that the
# netlist no longer matches the groups.
proc pertif::claim_groups {text cell groups} {
    set gates {}
    dict for {group entries} $groups {
        foreach entry $entries {
            if {[llength $entry] != 3 || [lindex $entry 1] ni {same inverse}} {
                error "group $group: entry '$entry' is not {gate same|inverse pairs}"
            }
            lappend gates [string tolower [lindex $entry 0]]
        }
    }

    set gated {}
    foreach device [pertif::cell_devices $text $cell] {
        if {[string tolower [lindex $device 2]] in $gates} {
            lappend gated [lindex $device 0]
        }
    }

    set claims [dict create]
    set claimed {}
    dict for {group entries} $groups {
        dict set claims $group {}
        foreach entry $entries {
            lassign $entry gate sense pairs
            foreach pair $pairs {
                lassign [pertif::regate $text $cell $gate [list $pair] probe_gate] moved names
                dict lappend claims $group {*}$names
                lappend claimed {*}$names
            }
        }
    }
    if {[lsort $claimed] ne [lsort -unique $claimed]} {
        error "devices taken by two pairs: [lsort $claimed]"
    }
    if {[lsort $claimed] ne [lsort $gated]} {
        set missed {}
        foreach name $gated {
            if {$name ni $claimed} {
                lappend missed $name
            }
        }
        error "devices gated by [lsort -unique $gates] in no group: $missed"
    }
    return $claims
}

# Move the gates of every device of the groups named in moved onto ports of
# cell of their own: gate_GROUP for sense same, gate_GROUP_b for inverse.
# Returns {text ports} with ports a list of {port group sense}.
proc pertif::move_groups {text cell groups moved} {
    set ports {}
    foreach group $moved {
        if {![dict exists $groups $group]} {
            error "no switch group $group"
        }
        foreach entry [dict get $groups $group] {
            lassign $entry gate sense pairs
            set port gate_$group
            if {$sense eq "inverse"} {
                append port _b
            }
            lassign [pertif::regate $text $cell $gate $pairs $port] text names
            lappend ports [list $port $group $sense]
        }
    }
    return [list $text $ports]
}

# Gate source on node through 1 kOhm with a 5 ns edge at time fall (s), or
# never.  Sense same starts high and falls, inverse starts low and rises.
proc pertif::gate_source {name node fall sense} {
    switch -- $sense {
        same {
            set from "{vdd}"
            set to 0
        }
        inverse {
            set from 0
            set to "{vdd}"
        }
        default {
            error "sense '$sense' is neither same nor inverse"
        }
    }
    set text "v$name ${node}s 0 "
    if {$fall eq "never"} {
        append text "$from\n"
    } elseif {[string is double -strict $fall] && $fall > 0} {
        set edge [format %.9g [expr {$fall + 5e-9}]]
        append text "pwl(0 $from $fall $from $edge $to)\n"
    } else {
        error "gate $name: edge time '$fall' is not a positive number of seconds"
    }
    append text "r$name ${node}s $node 1k\n"
    return $text
}
