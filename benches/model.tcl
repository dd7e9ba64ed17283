# ----------------------------------------------------------------------------
# model.tcl   Model parameters from block runs, model against transistors
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] lib pertif_bench.tcl]
source [file join [file dirname [info script]] lib pertif_model.tcl]

set codes      {0 8 15}
set time_step  20e-9
set band_sweep {ac dec 200 20k 500k}
set fit_f      100k

# ----------------------------------------------------------------------------
# Core: admittance matrix at P and Q, 16 codes
# ----------------------------------------------------------------------------
# P and Q are opened from their sources (1 TOhm) for the operating point,
# then driven from sources at that point through 1 mOhm for the AC runs.
proc core_run {stimulus} {
    global fit_f
    set text [pertif::preamble "PERTIF model: core admittances"]
    append text $stimulus
    append text "vpd  pds 0 0\nrpd  pds pd 1k\n"
    append text "vpre pres 0 0\nrpre pres pre 1k\n"
    append text "vfast fasts 0 0\nrfast fasts fast 1k\n"
    append text "xcore vdda 0 in q iref trim0 trim1 trim2 trim3 pd pre fast vbp vbpc pertif_core\n"
    append text "iph  0 in dc {iamb}\n"
    append text "vsp  sp 0 dc 0 ac 0\nrsp  sp in 1e12\n"
    append text "vsq  sq 0 dc 0 ac 0\nrsq  sq q 1e12\n"
    append text ".control\nset num_threads=1\n"
    set names {}
    for {set code 0} {$code < 16} {incr code} {
        append text [pertif::alter_code $code]
        append text "alter rsp = 1e12\nalter rsq = 1e12\n"
        append text "op\n"
        append text "let vp = v(in)\nlet vq = v(q)\n"
        append text "echo \"level_code$code = \$&vp\"\n"
        append text "alter vsp dc = \$&vp\nalter vsq dc = \$&vq\n"
        append text "alter rsp = 1m\nalter rsq = 1m\n"
        lappend names level_code$code
        foreach {driven at_p at_q} {p y11 y21 q y12 y22} {
            set other [expr {$driven eq "p" ? "q" : "p"}]
            append text "alter vs$driven ac = 1\nalter vs$other ac = 0\n"
            append text "ac lin 1 $fit_f $fit_f\n"
            foreach name [list $at_p $at_q] node {p q} {
                append text "let re = real(-i(vs$node))\nlet im = imag(-i(vs$node))\n"
                append text "echo \"${name}_re_code$code = \$&re\"\n"
                append text "echo \"${name}_im_code$code = \$&im\"\n"
                lappend names ${name}_re_code$code ${name}_im_code$code
            }
        }
        append text "destroy all\n"
    }
    append text ".endc\n.end\n"
    set figures [pertif::figures [pertif::run core $text] $names]

    set frequency [pertif::model::spice_number $fit_f]
    set result [dict create]
    for {set code 0} {$code < 16} {incr code} {
        foreach name {y11 y12 y21 y22} {
            set $name [list [lindex [dict get $figures ${name}_re_code$code] 0] \
                           [lindex [dict get $figures ${name}_im_code$code] 0]]
        }
        set core [pertif::model::core_params $y11 $y12 $y21 $y22 $frequency]
        dict set core level [lindex [dict get $figures level_code$code] 0]
        dict set result $code $core
    }
    return $result
}

# ----------------------------------------------------------------------------
# Follower: gain and input admittance at the level of P
# ----------------------------------------------------------------------------
# The core at the mid code biases the follower.  The follower under test is
# driven from a source set to V(P) and carries its 2 pF sample capacitor.
proc buffer_run {stimulus} {
    global fit_f
    set text [pertif::preamble "PERTIF model: output follower"]
    append text $stimulus
    append text "vpd  pds 0 0\nrpd  pds pd 1k\n"
    append text "vpre pres 0 0\nrpre pres pre 1k\n"
    append text "vfast fasts 0 0\nrfast fasts fast 1k\n"
    append text "xcore vdda 0 in q iref trim0 trim1 trim2 trim3 pd pre fast vbp vbpc pertif_core\n"
    append text "iph  0 in dc {iamb}\n"
    append text "vbi  bi 0 dc 0 ac 1\n"
    append text "xbuf vdda 0 vbp vbpc pd bi bo bx bx pertif_fvf\n"
    append text "cbo  bo 0 2p\n"
    append text ".nodeset v(bx)=0.5\n"
    append text ".control\nset num_threads=1\n"
    append text "op\nlet vp = v(in)\nalter vbi dc = \$&vp\nop\n"
    append text "let vin = v(bi)\nlet vout = v(bo)\n"
    append text "echo \"buffer_input = \$&vin\"\necho \"buffer_level = \$&vout\"\n"
    append text "ac lin 1 $fit_f $fit_f\n"
    append text "let gain = mag(v(bo)/v(bi))\n"
    append text "let yre = real(-i(vbi)/v(bi))\nlet yim = imag(-i(vbi)/v(bi))\n"
    append text "echo \"buffer_gain = \$&gain\"\n"
    append text "echo \"buffer_yre = \$&yre\"\necho \"buffer_yim = \$&yim\"\n"
    append text ".endc\n.end\n"
    set names {buffer_input buffer_level buffer_gain buffer_yre buffer_yim}
    set figures [pertif::figures [pertif::run buffer $text] $names]
    set result [dict create]
    foreach name $names {
        dict set result $name [lindex [dict get $figures $name] 0]
    }
    set omega [expr {2.0 * $pertif::model::pi * [pertif::model::spice_number $fit_f]}]
    dict set result buffer_cin [expr {[dict get $result buffer_yim] / $omega}]
    dict set result buffer_gin [dict get $result buffer_yre]
    return $result
}

# ----------------------------------------------------------------------------
# Power gate: PD falling to the sequencer's reset release
# ----------------------------------------------------------------------------
# The sequencer's cells load VDDS and RSTN as in the assembly.  The clock is
# held low, since the release does not depend on it.
proc reset_run {} {
    set vddd [pertif::setting VDDD]
    set half [expr {$vddd / 2.0}]
    set text [pertif::preamble "PERTIF model: reset release"]
    append text "vdda  vdda 0 {vdd}\nvddd  vddd 0 {vddd}\n"
    append text "vpd   pds 0 pwl(0 {vddd} 1u {vddd} 1.005u 0)\nrpd   pds pd 1k\n"
    append text "vclk  clks 0 0\nrclk  clks clk 1k\n"
    append text "xpgate vdda 0 vddd 0 pd vdds rstn pre_seq fast_seq ready_seq pre fast ready clk clkss\n"
    append text "+ pertif_pgate\n"
    append text "xseq  vdds 0 clkss rstn pd 0 0 0 0 0 0 pre_seq fast_seq ready_seq pertif_seq\n"
    append text ".control\nset num_threads=1\n"
    append text "save pd rstn\n"
    append text "tran 2n 3.5u 0 5n\n"
    append text "let delay = -1\n"
    append text "meas tran delay trig v(pd) val=$half fall=1 targ v(rstn) val=$half rise=1\n"
    append text "echo \"reset_delay = \$&delay\"\n"
    append text ".endc\n.end\n"
    set figures [pertif::figures [pertif::run reset $text] reset_delay]
    set delay [lindex [dict get $figures reset_delay] 0]
    return [pertif::require_at_least "reset delay" $delay 1e-9]
}

# ----------------------------------------------------------------------------
# Transistors: v(outp,outn)/i at the compared codes
# ----------------------------------------------------------------------------
proc filter_run {codes} {
    global band_sweep
    set text [pertif::filter_deck "PERTIF model: filter response" 0 "dc {iamb} ac 1"]
    append text ".control\nset num_threads=1\n"
    foreach code $codes {
        append text [pertif::alter_code $code]
        append text "$band_sweep\n"
        append text "let z = mag(v(outp)-v(outn))\n"
        append text "wrdata filter_code$code.dat z\n"
        append text "destroy all\n"
    }
    append text ".endc\n.end\n"
    pertif::run filter $text
    set result [dict create]
    foreach code $codes {
        lassign [pertif::read_wave [file join [pertif::setting DIR] filter_code$code.dat]] \
            frequencies magnitudes
        dict set result $code [pertif::model::band $frequencies $magnitudes]
        dict set result $code frequencies $frequencies
    }
    return $result
}

# ----------------------------------------------------------------------------
# Model: pulse response in Icarus
# ----------------------------------------------------------------------------
proc run_tool {log args} {
    set status [catch {exec {*}$args >& $log} message]
    if {$status} {
        error "[lindex $args 0] failed ($message), see $log"
    }
}

proc model_run {params codes frequencies} {
    set dir [pertif::setting DIR]
    set root $pertif::root
    set vvp [file join $dir model.vvp]
    run_tool [file join $dir iverilog.log] iverilog -g2012 -o $vvp \
        [file join $root rtl pertif_seq.sv] [file join $root rtl pertif_model.sv] \
        [file join $root benches model pertif_model_tb.sv]
    set result [dict create]
    foreach code $codes {
        set wave [file join $dir model_code$code.dat]
        file delete $wave
        run_tool [file join $dir vvp_code$code.log] vvp -n $vvp +pertif_params=$params \
            +code=$code +wave=$wave
        lassign [pertif::model::read_columns $wave 3] times input output
        set magnitudes [pertif::model::response $times $input $output $frequencies]
        dict set result $code [pertif::model::band $frequencies $magnitudes]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
pertif::main {
    set started [clock milliseconds]
    lassign [pertif::model::photodiode [pertif::stimulus 8]] photodiode_c photodiode_r stimulus

    set buffer [buffer_run $stimulus]
    set core [core_run $stimulus]
    set codes_params [dict create]
    foreach name $pertif::model::per_code {
        set values {}
        for {set code 0} {$code < 16} {incr code} {
            lappend values [dict get $core $code $name]
        }
        dict set codes_params $name $values
    }

    set delay [reset_run]

    set scalars [dict create time_step $time_step reset_delay $delay \
        ambient [pertif::ambient] photodiode_c $photodiode_c photodiode_r $photodiode_r]
    foreach name {buffer_gain buffer_input buffer_level buffer_cin buffer_gin} {
        dict set scalars $name [dict get $buffer $name]
    }
    set path [file join [pertif::setting DIR] pertif_model.params]
    pertif::model::write_params $path [list \
        "PERTIF model parameters, corner [pertif::setting CORNER], written by benches/model.tcl" \
        "core and follower admittances at [pertif::model::spice_number $fit_f] Hz"] \
        $scalars $codes_params
    pertif::model::read_params $path

    set transistors [filter_run $codes]
    set frequencies [dict get $transistors [lindex $codes 0] frequencies]
    set model [model_run $path $codes $frequencies]

    foreach code $codes {
        dict set model_f0 $code [dict get $model $code f0]
        dict set transistor_f0 $code [dict get $transistors $code f0]
    }
    lassign [pertif::model::worst_error $model_f0 $transistor_f0] error worst_code

    puts "f0_error_pct = [format %.3f $error]"
    puts "f0_error_code = $worst_code"
    foreach code $codes {
        foreach {source figures} [list model $model transistor $transistors] {
            set figure [dict get $figures $code]
            puts "${source}_f0_khz_code$code = [format %.3f [expr {[dict get $figure f0] / 1e3}]]"
            puts "${source}_peak_dbohm_code$code = [format %.3f [expr {20.0 * log10([dict get $figure peak])}]]"
            puts "${source}_bw_khz_code$code = [format %.3f [expr {[dict get $figure bw] / 1e3}]]"
        }
    }
    puts "buffer_gain = [format %.4f [dict get $buffer buffer_gain]]"
    puts "reset_delay_us = [format %.3f [expr {$delay * 1e6}]]"
    puts "run_s = [format %.1f [expr {([clock milliseconds] - $started) / 1e3}]]"
}
