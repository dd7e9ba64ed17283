# ----------------------------------------------------------------------------
# residual.tcl   Output error after PRE falls, one cause at a time
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] lib pertif_bench.tcl]

# ----------------------------------------------------------------------------
# Timeline, seconds
# ----------------------------------------------------------------------------
# The error is taken as the system bench takes it: from READY, one clock
# cycle after PRE falls, to the burst 48 us later, against the mean of the
# last 10 us before the burst.
set ready_delay 1e-6
set span        48e-6
set window      10e-6

# A settled run starts from the operating point with PD low and PRE high,
# the state that an endless count leaves, and drops PRE after 25 us, which
# leaves room for groups released up to 20 us earlier.  A wake run releases
# PD at 2 us and drops PRE after the hold.
set settled_pre 25e-6
set wake_pd     2e-6

# ----------------------------------------------------------------------------
# Switch groups of the extracted core
# ----------------------------------------------------------------------------
# Every device of pertif_core with its gate on PRE, by the nets on its drain
# and source.  Magic names devices by number, so they are found by their
# nets.  The groups must take every PRE-gated device, and each exactly its
# count, or the layout has changed and the bench stops.
# boost_n holds MSN and the inverter MIP, MIN that drives MZB; boost_p
# holds MSP and MZPB.
set groups {
    pq      {count 1 pairs {{IN Q}}}
    lowpass {count 1 pairs {{vbpt xbias_vbpd}}}
    boost_n {count 3 pairs {{xbias_nb IREF} {xbias_preb VDDA} {xbias_preb VSSA}}}
    boost_p {count 2 pairs {{xbias_pb xbias_vbpd} {xbias_pb VDDA}}}
}

# ----------------------------------------------------------------------------
# Variants
# ----------------------------------------------------------------------------
# start: settled, or the hold from PD release to PRE falling in us.  pre:
# when the PRE net itself falls (0, or never).  Each group's gates stay on
# PRE (pre), or move to a source of their own that falls at the given time
# in us against PRE, or never; boost sets both boost groups.  followers: on
# the core's VBP and VBPC (core), or on copies of them held at their
# operating point (held).  uncouple: extracted capacitors {net net end to}
# whose end is moved to a quiet net.
set variants {
    floor          {pre never}
    settled        {}
    pq_alone       {pre never pq 0}
    pq_only        {lowpass never boost never}
    no_lowpass     {lowpass never}
    lowpass_early  {lowpass -20}
    no_boost       {boost never}
    boost_early    {boost -20}
    no_pb_coupling {uncouple {{xbias_pb vbpt vbpt VDDA}}}
    no_nb_coupling {uncouple {{xbias_nb IREF IREF VSSA}}}
    no_boost_coupling {uncouple {{xbias_pb vbpt vbpt VDDA} {xbias_nb IREF IREF VSSA}}}
    no_pre_coupling {uncouple {{PRE vbpt vbpt VDDA} {PRE IREF IREF VSSA}
                               {PRE xbias_vbpd xbias_vbpd VDDA}}}
    followers_held {followers held}
    bias_early     {lowpass -3 boost -3}
    pq_late_3      {pq 3}
    pq_late_20     {pq 20}
    decoupled_pq_late_3 {pq 3 uncouple {{xbias_pb vbpt vbpt VDDA} {xbias_nb IREF IREF VSSA}}}
    wake_36        {start 36.1}
    wake_44        {start 44.1}
    wake_52        {start 52.1}
    wake_150       {start 150}
    settled_10ns   {step 10}
}

proc variant_field {spec field} {
    set defaults {start settled pre 0 pq pre lowpass pre boost_n pre boost_p pre
                  followers core step 20 uncouple {}}
    if {[dict exists $spec boost]} {
        dict set spec boost_n [dict get $spec boost]
        dict set spec boost_p [dict get $spec boost]
        dict unset spec boost
    }
    foreach key [dict keys $spec] {
        if {![dict exists $defaults $key]} {
            error "variant field '$key' is not known"
        }
    }
    return [dict get [dict merge $defaults $spec] $field]
}

# ----------------------------------------------------------------------------
# Netlist of a variant
# ----------------------------------------------------------------------------
# Moves each group that leaves PRE onto a port gate_GROUP of pertif_core and
# returns {text ports}.  A variant that moves nothing takes the netlist as
# it is, which may be the schematic's.
proc variant_netlist {netlist spec} {
    global groups
    set moves [llength [variant_field $spec uncouple]]
    foreach {group rule} $groups {
        if {[variant_field $spec $group] ne "pre"} {
            incr moves
        }
    }
    if {$moves == 0} {
        return [list $netlist {}]
    }
    set gated {}
    foreach device [pertif::cell_devices $netlist pertif_core] {
        if {[string equal -nocase [lindex $device 2] PRE]} {
            lappend gated [lindex $device 0]
        }
    }
    set text $netlist
    set ports {}
    set claimed {}
    foreach {group rule} $groups {
        lassign [pertif::regate $text pertif_core PRE [dict get $rule pairs] gate_$group] moved names
        if {[llength $names] != [dict get $rule count]} {
            error "group $group took [llength $names] devices ($names), not [dict get $rule count]"
        }
        lappend claimed {*}$names
        if {[variant_field $spec $group] ne "pre"} {
            set text $moved
            lappend ports gate_$group
        }
    }
    if {[lsort $claimed] ne [lsort $gated]} {
        error "PRE gates [lsort $gated], groups take [lsort $claimed]"
    }
    foreach rule [variant_field $spec uncouple] {
        lassign $rule net_a net_b from to
        lassign [pertif::recouple $text pertif_core [list $net_a $net_b] $from $to] text names
        if {[llength $names] != 1} {
            error "[llength $names] capacitors between $net_a and $net_b ($names), not 1"
        }
    }
    return [list $text $ports]
}

# A gate source that falls at time (s), or never; 5 ns edge, 1 kOhm.
proc gate_source {name node fall} {
    set text "v$name ${node}s 0 "
    if {$fall eq "never"} {
        append text "{vdd}\n"
    } else {
        append text "pwl(0 {vdd} $fall {vdd} [expr {$fall + 5e-9}] 0)\n"
    }
    append text "r$name ${node}s $node 1k\n"
    return $text
}

# ----------------------------------------------------------------------------
# Deck of a variant
# ----------------------------------------------------------------------------
proc variant_deck {name spec code netlist_path ports vbpd} {
    global settled_pre wake_pd ready_delay span
    set start [variant_field $spec start]
    if {$start eq "settled"} {
        set t_pre $settled_pre
        set pd_source "0"
    } else {
        if {![string is double -strict $start] || $start <= 0} {
            error "variant $name: hold '$start' is not a time in us"
        }
        set t_pre [expr {$wake_pd + $start * 1e-6}]
        set pd_source "pwl(0 {vdd} $wake_pd {vdd} [expr {$wake_pd + 5e-9}] 0)"
    }
    # the error counts from the moment P and Q part
    set release $t_pre
    set pq [variant_field $spec pq]
    if {[string is double -strict $pq]} {
        set release [expr {$t_pre + $pq * 1e-6}]
    }
    set stop [expr {$release + $ready_delay + $span + 0.5e-6}]

    set text "PERTIF release residual, $name, code $code\n"
    append text ".include [pertif::setting HEADER]\n"
    append text ".include $netlist_path\n"
    append text ".param iamb=[pertif::ambient]\n"
    append text [pertif::stimulus $code]
    append text "iph 0 in dc {iamb}\n"
    append text "vpd pds 0 $pd_source\nrpd pds pd 1k\n"

    set first $t_pre
    foreach port [linsert $ports 0 gate_pre] {
        set offset [variant_field $spec [string range $port 5 end]]
        if {$offset ne "never"} {
            if {![string is double -strict $offset]} {
                error "variant $name: $port time '$offset' is not a number of us"
            }
            set offset [expr {$t_pre + $offset * 1e-6}]
            if {$offset < 1e-6} {
                error "variant $name: $port falls before 1 us"
            }
            set first [expr {min($first, $offset)}]
        }
        append text [gate_source $port [expr {$port eq "gate_pre" ? "pre" : $port}] $offset]
    }
    append text "xcore vdda 0 in q iref trim0 trim1 trim2 trim3 pd pre vbp vbpc $ports pertif_core\n"

    # held follower bias: copies of VBP and VBPC through 1 MOhm into 1 F,
    # equal to the lines at the operating point and still over the run
    switch -- [variant_field $spec followers] {
        core {
            set bias "vbp vbpc"
        }
        held {
            if {$start ne "settled"} {
                error "variant $name: held follower bias needs a settled start"
            }
            append text "ehbp hbps 0 vbp 0 1\nrhbp hbps hbp 1meg\nchbp hbp 0 1\n"
            append text "ehbc hbcs 0 vbpc 0 1\nrhbc hbcs hbc 1meg\nchbc hbc 0 1\n"
            set bias "hbp hbc"
        }
        default {
            error "variant $name: followers '[variant_field $spec followers]' is not core or held"
        }
    }
    append text "xbufp vdda 0 $bias pd in outp xp xp pertif_fvf\n"
    append text "xbufn vdda 0 $bias pd q outn xn xn pertif_fvf\n"
    append text ".nodeset v(xp)=0.5 v(xn)=0.5\n"
    append text "csp outp 0 2p\ncsn outn 0 2p\n"

    set step [variant_field $spec step]
    append text ".control\nset num_threads=1\n"
    append text "save outp outn in q iref xcore.vbpt $vbpd xcore.vg xcore.r\n"
    append text "tran 20n $stop 0 ${step}n\n"
    append text "linearize\n"
    append text "let out = v(outp)-v(outn)\n"
    append text "let pq = v(in)-v(q)\n"
    append text "wrdata $name.dat out pq v(in) v(iref) v(xcore.vbpt) v($vbpd) v(xcore.vg) v(xcore.r)\n"
    append text ".endc\n.end\n"
    return [list $text $release $first]
}

# ----------------------------------------------------------------------------
# Runs, two at a time
# ----------------------------------------------------------------------------
proc finished {name channel log} {
    global running failed
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    close $log
    fconfigure $channel -blocking 1
    if {[catch {close $channel}]} {
        lappend failed $name
    }
    incr running -1
}

proc run_decks {decks jobs} {
    global running failed
    set dir [pertif::setting DIR]
    set init [open [file join $dir .spiceinit] w]
    puts $init "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $init

    set running 0
    set failed {}
    set here [pwd]
    cd $dir
    foreach {name text} $decks {
        while {$running >= $jobs} {
            vwait running
        }
        set channel [open $name.sp w]
        puts -nonewline $channel $text
        close $channel
        set log [open $name.log w]
        set channel [open |[list ngspice -b $name.sp 2>@1] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list finished $name $channel $log]
        incr running
    }
    while {$running > 0} {
        vwait running
    }
    cd $here

    foreach {name text} $decks {
        set channel [open [file join $dir $name.log]]
        set output [read $channel]
        close $channel
        if {$name in $failed} {
            error "ngspice failed on $name, see $name.log"
        }
        foreach line [split $output \n] {
            if {[regexp -nocase {^\s*(error|fatal)|simulation interrupted|aborted|no such vector} $line]} {
                error "ngspice reported '[string trim $line]' in $name, see $name.log"
            }
        }
    }
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
pertif::main {
    set dir [pertif::setting DIR]
    set channel [open [pertif::setting NETLIST]]
    set netlist [read $channel]
    close $channel

    # the diode node of the gate line: a labelled net of the extraction, or
    # a net inside pertif_bias in the schematic
    set vbpd xcore.xbias.vbpd
    if {[regexp -nocase {\sxbias_vbpd\s} $netlist]} {
        set vbpd xcore.xbias_vbpd
    }

    set names [dict keys $variants]
    if {[info exists ::env(PERTIF_RESIDUAL)] && [string trim $::env(PERTIF_RESIDUAL)] ne ""} {
        set names $::env(PERTIF_RESIDUAL)
    }
    if {[info exists ::env(PERTIF_CODE)]} {
        set code $::env(PERTIF_CODE)
        pertif::code_bits $code
    } else {
        set code [pertif::search]
    }

    set decks {}
    foreach name $names {
        if {![dict exists $variants $name]} {
            error "no variant $name"
        }
        set spec [dict get $variants $name]
        lassign [variant_netlist $netlist $spec] text ports
        set path [file join $dir $name.cells.spice]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        lassign [variant_deck $name $spec $code $path $ports $vbpd] deck release($name) first($name)
        lappend decks $name $deck
    }
    run_decks $decks 2

    puts "trim_code = $code"
    set rows {}
    foreach name $names {
        lassign [pertif::read_wave [file join $dir $name.dat] 8] \
            times out pq vp iref vbpt vbpd vg r
        set from [expr {$release($name) + $ready_delay}]
        set to   [expr {$from + $span}]

        # a settled start must hold still until its first gate falls
        if {[variant_field [dict get $variants $name] start] eq "settled"} {
            set drift [pertif::kick $times $out 0.5e-6 [expr {$first($name) - 0.1e-6}]]
            if {$drift > 10e-6} {
                error "$name: output moves by [expr {$drift * 1e3}] mV before the first gate falls"
            }
        }

        set figures [list out [pertif::release_error $times $out $from $to $window] \
                          pq  [pertif::release_error $times $pq $from $to $window]]
        foreach node {vp iref vbpt vbpd vg r} {
            lappend figures $node [pertif::kick $times [set $node] $first($name) $to]
        }
        foreach {figure value} $figures {
            puts "${name}_${figure}_mv = [format %.4f [expr {$value * 1e3}]]"
        }
        lappend rows $name $figures
    }

    # table of the run
    set channel [open [file join $dir residual.md] w]
    puts $channel "| Variant | Output error, mV | P - Q error, mV | P | IREF | VBPT | vbpd | VG | R |"
    puts $channel "|---|---|---|---|---|---|---|---|---|"
    foreach {name figures} $rows {
        set cells [list $name]
        foreach figure {out pq vp iref vbpt vbpd vg r} {
            lappend cells [format %.3f [expr {[dict get $figures $figure] * 1e3}]]
        }
        puts $channel "| [join $cells { | }] |"
    }
    close $channel
}
