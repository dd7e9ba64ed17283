# ----------------------------------------------------------------------------
# residual.tcl   Output error after PRE falls, one cause at a time
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] lib pertif_bench.tcl]
source [file join [file dirname [info script]] lib pertif_residual.tcl]

# ----------------------------------------------------------------------------
# Timeline, seconds
# ----------------------------------------------------------------------------
# The error is taken as the system bench takes it: from READY, one clock
# cycle after PRE falls, to the burst 48 us later, against the mean of the
# last 10 us before the burst.
set ready_delay 1e-6
set span        48e-6
set window      10e-6

# A settled run starts from the operating point with PD low and FAST and
# PRE high, the state that an endless count leaves, and drops PRE after
# 25 us, which leaves room for groups released up to 20 us earlier.  A wake
# run releases PD at 2 us and drops PRE after the hold.  FAST falls three
# cycles before PRE, as the sequencer drops it.
set settled_pre 25e-6
set wake_pd     2e-6
set fast_lead   -3

# ----------------------------------------------------------------------------
# Switch groups of the core
# ----------------------------------------------------------------------------
# Every device of pertif_core with its gate on PRE, FAST or FASTB, by the
# nets on its drain and source, on the flat core: the extraction names
# devices by number, and the schematic is flattened to the extraction's net
# names.  gateline holds the switches that bias VBPB and VBNB, which drive
# the gate line's boost and also the feed and sink units of the VG boost;
# vg is the switch at the foot of the VG diode strings.  The inverter that
# makes FASTB stays on FAST in every variant.
set groups {
    pq       {{PRE same {{IN Q}}}}
    lowpass  {{FAST same {{vbpt xbias_vbpd}}} {xbias_fastb inverse {{vbpt xbias_vbpd}}}}
    kick     {{xbias_fastb inverse {{xbias_kick1 VDDA}}}}
    gateline {{FAST same {{IREF vbnb} {xbias_vbpd vbpb} {vbpb VDDA}}}
              {xbias_fastb inverse {{vbnb VSSA}}}}
    vg       {{FAST same {{xgbias_wsb R}}}}
    inverter {{FAST same {{xbias_fastb VDDA} {xbias_fastb VSSA}}}}
}

# ----------------------------------------------------------------------------
# Variants
# ----------------------------------------------------------------------------
# start: settled, or the hold from PD release to PRE falling in us.  pre and
# fast: when the PRE and FAST nets fall, in us against PRE, or never.  A
# group stays on its net (net), or moves to a source of its own that falls
# at the given time in us against PRE, or never.  followers: on the core's
# VBP and VBPC (core), or on copies held at their operating point (held).
# uncouple: extracted capacitors {net net end to} whose end moves to a
# quiet net; such variants run on the extracted core only.  The wake holds
# of 28.1, 36.1, 44.1 and 52.1 us drop PRE where COUNT = 24, 32, 40 and 48
# drop it in the system bench.
set variants {
    floor            {pre never fast never}
    settled          {}
    pq_alone         {pre never fast never pq 0}
    pq_only          {lowpass never kick never gateline never vg never}
    fast_early       {fast -20}
    fast_with_pre    {fast 0}
    no_lowpass       {lowpass never}
    lowpass_early    {lowpass -20}
    no_kick          {kick never}
    kick_early       {kick -20}
    no_gateline      {gateline never}
    gateline_early   {gateline -20}
    no_vg            {vg never}
    vg_early         {vg -20}
    no_boost         {kick never gateline never vg never}
    boost_early      {kick -20 gateline -20 vg -20}
    followers_held   {followers held}
    pq_late_20       {pq 20}
    no_vbpb_coupling {uncouple {{vbpb vbpt vbpt VDDA}}}
    no_vbnb_coupling {uncouple {{vbnb IREF IREF VSSA}}}
    no_fast_coupling {uncouple {{FAST vbpt vbpt VDDA} {FAST IREF IREF VSSA}
                                {FAST xbias_vbpd xbias_vbpd VDDA}}}
    no_pre_coupling  {uncouple {{PRE vbpt vbpt VDDA} {PRE IREF IREF VSSA}}}
    wake_28          {start 28.1}
    wake_36          {start 36.1}
    wake_44          {start 44.1}
    wake_52          {start 52.1}
    wake_150         {start 150}
    settled_10ns     {step 10}
}

set defaults [dict create start settled pre 0 fast $fast_lead followers core step 20 uncouple {}]
foreach group [dict keys $groups] {
    dict set defaults $group net
}

proc field {spec name} {
    global defaults
    return [pertif::variant_field $spec $name $defaults]
}

# ----------------------------------------------------------------------------
# Netlist of a variant
# ----------------------------------------------------------------------------
# Flat core text with the moved groups on ports of their own and the
# uncoupled capacitors moved; returns {text ports}.
proc variant_netlist {flat spec} {
    global groups
    set moved {}
    foreach group [dict keys $groups] {
        if {[pertif::event_time [field $spec $group] $group] ne "net"} {
            lappend moved $group
        }
    }
    lassign [pertif::move_groups $flat pertif_core $groups $moved] text ports
    foreach rule [field $spec uncouple] {
        lassign $rule net_a net_b from to
        lassign [pertif::recouple $text pertif_core [list $net_a $net_b] $from $to] text names
        if {[llength $names] != 1} {
            error "[llength $names] capacitors between $net_a and $net_b ($names), not 1"
        }
    }
    return [list $text $ports]
}

# ----------------------------------------------------------------------------
# Deck of a variant
# ----------------------------------------------------------------------------
# Returns {deck release first}: the instant P and Q part and the first gate
# event, in seconds.
proc variant_deck {name spec code netlist_path ports} {
    global settled_pre wake_pd ready_delay span
    set start [field $spec start]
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

    # gate sources: the PRE and FAST nets, then each moved group's port
    set sources {}
    foreach net {pre fast} {
        lappend sources [list $net $net [field $spec $net] same]
    }
    foreach port $ports {
        lassign $port node group sense
        lappend sources [list $node $node [field $spec $group] $sense]
    }
    set first $t_pre
    set text ""
    set times [dict create]
    foreach source $sources {
        lassign $source label node offset sense
        set offset [pertif::event_time $offset "variant $name: $label"]
        if {$offset eq "net"} {
            error "variant $name: $label has no net to follow"
        }
        set fall never
        if {$offset ne "never"} {
            set fall [expr {$t_pre + $offset * 1e-6}]
            if {$fall < 1e-6} {
                error "variant $name: $label falls before 1 us"
            }
            set first [expr {min($first, $fall)}]
        }
        dict set times $label $fall
        append text [pertif::gate_source $node $node $fall $sense]
    }

    # the error counts from the moment P and Q part
    set release [dict get $times pre]
    if {[dict exists $times gate_pq]} {
        set release [dict get $times gate_pq]
    }
    if {$release eq "never"} {
        set release $t_pre
    }
    set stop [expr {$release + $ready_delay + $span + 0.5e-6}]

    set deck "PERTIF release residual, $name, code $code\n"
    append deck ".include [pertif::setting HEADER]\n"
    append deck ".include $netlist_path\n"
    append deck ".param iamb=[pertif::ambient]\n"
    append deck [pertif::stimulus $code]
    append deck "iph 0 in dc {iamb}\n"
    append deck "vpd pds 0 $pd_source\nrpd pds pd 1k\n"
    append deck $text
    set port_nodes [lmap port $ports {lindex $port 0}]
    append deck "xcore vdda 0 in q iref trim0 trim1 trim2 trim3 pd pre fast vbp vbpc $port_nodes pertif_core\n"

    # held follower bias: copies of VBP and VBPC through 1 MOhm into 1 F,
    # equal to the lines at the operating point and still over the run
    switch -- [field $spec followers] {
        core {
            set bias "vbp vbpc"
        }
        held {
            if {$start ne "settled"} {
                error "variant $name: held follower bias needs a settled start"
            }
            append deck "ehbp hbps 0 vbp 0 1\nrhbp hbps hbp 1meg\nchbp hbp 0 1\n"
            append deck "ehbc hbcs 0 vbpc 0 1\nrhbc hbcs hbc 1meg\nchbc hbc 0 1\n"
            set bias "hbp hbc"
        }
        default {
            error "variant $name: followers '[field $spec followers]' is not core or held"
        }
    }
    append deck "xbufp vdda 0 $bias pd in outp xp xp pertif_fvf\n"
    append deck "xbufn vdda 0 $bias pd q outn xn xn pertif_fvf\n"
    append deck ".nodeset v(xp)=0.5 v(xn)=0.5\n"
    append deck "csp outp 0 2p\ncsn outn 0 2p\n"

    set step [field $spec step]
    append deck ".control\nset num_threads=1\n"
    append deck "save outp outn in q iref xcore.vbpt xcore.xbias_vbpd xcore.vg xcore.r\n"
    append deck "tran 20n $stop 0 ${step}n\n"
    append deck "linearize\n"
    append deck "let out = v(outp)-v(outn)\n"
    append deck "let pq = v(in)-v(q)\n"
    append deck "wrdata $name.dat out pq v(in) v(iref) v(xcore.vbpt) v(xcore.xbias_vbpd) v(xcore.vg) v(xcore.r)\n"
    append deck ".endc\n.end\n"
    return [list $deck $release $first]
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
    pertif::spiceinit $dir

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
        pertif::checked_log $dir $name [expr {$name in $failed}]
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

    # the schematic core comes flat, with the extraction's net names
    lassign [pertif::flatten $netlist pertif_core] flat expanded
    set kind "extracted core"
    if {$expanded > 0} {
        set kind "schematic core"
    }
    pertif::claim_groups $flat pertif_core $groups

    set names {}
    foreach {name spec} $variants {
        if {$kind eq "extracted core" || [field $spec uncouple] eq ""} {
            lappend names $name
        }
    }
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
        if {$kind ne "extracted core" && [field $spec uncouple] ne ""} {
            error "variant $name moves extracted capacitors and needs the extracted core"
        }
        lassign [variant_netlist $flat $spec] text ports
        set path [file join $dir $name.cells.spice]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        lassign [variant_deck $name $spec $code $path $ports] deck release($name) first($name)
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
        if {[field [dict get $variants $name] start] eq "settled"} {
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
    puts $channel "[pertif::setting CORNER], code $code, [pertif::ambient] A of ambient current, $kind.\n"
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
