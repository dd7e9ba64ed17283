# ----------------------------------------------------------------------------
# pertif_logic.tcl   Icarus runs and result lines of the sequencer
# ----------------------------------------------------------------------------

namespace eval pertif {}

proc pertif::read_text {path} {
    if {![file exists $path]} {
        error "no $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Result lines
# ----------------------------------------------------------------------------
# The count printed as "name = N".  The line must appear exactly once and
# N must be a whole number of 0 or more.
proc pertif::result_count {text name} {
    set values [dict get [pertif::figures $text [list $name]] $name]
    if {[llength $values] != 1} {
        error "$name printed [llength $values] times"
    }
    set value [lindex $values 0]
    if {![string is digit -strict $value]} {
        error "$name is not a count: '$value'"
    }
    return [scan $value %d]
}

# The plusarg and parameter file that a testbench names in the comment lines
# at its top, written as +NAME=tests/cases/FILE.  Exactly one such token must
# be there, and the file must exist.
proc pertif::testbench_plusarg {path} {
    set found {}
    foreach line [split [pertif::read_text $path] \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![string match //* $line]} {
            break
        }
        foreach token [regexp -all -inline {\+[A-Za-z_][A-Za-z0-9_]*=tests/cases/\S+} $line] {
            if {$token ni $found} {
                lappend found $token
            }
        }
    }
    if {[llength $found] != 1} {
        error "$path names [llength $found] parameter files in its top comment, not one"
    }
    set token [lindex $found 0]
    set file [string range $token [expr {[string first = $token] + 1}] end]
    if {![file exists $file]} {
        error "$path names $file, which does not exist"
    }
    return $token
}

# ----------------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------------
proc pertif::log_tail {path {lines 5}} {
    if {![file exists $path]} {
        return ""
    }
    set text [string trim [pertif::read_text $path]]
    return [join [lrange [split $text \n] end-[expr {$lines - 1}] end] \n]
}

# Compiles the sources with iverilog -g2012, runs the image with vvp from the
# current folder and returns what vvp printed.  A missing source, a compile
# error, a non-zero exit (vvp -N makes $stop one) and a time-out are errors.
proc pertif::icarus {dir name top sources {options {}} {plusargs {}} {seconds 300}} {
    foreach source $sources {
        if {![file exists $source]} {
            error "no $source"
        }
    }
    set image [file join $dir $name.vvp]
    set log   [file join $dir $name.log]
    file delete -force $image $log

    if {[catch {exec timeout -k 5 60 iverilog -g2012 {*}$options -s $top -o $image \
                    {*}$sources >& $log}]} {
        error "iverilog failed on $name: [pertif::log_tail $log]"
    }

    set status [catch {exec timeout -k 5 $seconds vvp -N $image {*}$plusargs \
                           < /dev/null >& $log} message details]
    set output [pertif::read_text $log]
    if {$status} {
        set code [dict get $details -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] == 124} {
            error "vvp on $name timed out after $seconds s"
        }
        error "vvp failed on $name ($code): [pertif::log_tail $log]"
    }
    return $output
}
