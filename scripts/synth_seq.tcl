# ----------------------------------------------------------------------------
# synth_seq.tcl   Sequencer RTL to sky130_fd_sc_hd gates
# ----------------------------------------------------------------------------
# usage (from the repository root): TMPDIR=/tmp yosys -c scripts/synth_seq.tcl

yosys -import

if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
set kit     $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set cells   $kit/spice/sky130_fd_sc_hd.spice
set outdir  build/seq
set netlist $outdir/pertif_seq.v
file mkdir $outdir
file delete -force $netlist

# ----------------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------------
read_liberty -lib $liberty
read_slang rtl/pertif_seq.sv --top pertif_seq
hierarchy -check -top pertif_seq
synth -top pertif_seq -flatten
# ABC otherwise uses lpflow_isobufsrc as an ordinary gate. The lpflow cells
# are meant for power-gating structures.
dfflibmap -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $netlist.tmp

# ----------------------------------------------------------------------------
# Cell check
# ----------------------------------------------------------------------------
# Every instance must be a kit cell with a transistor netlist, or the
# transistor-level runs cannot use it.
set channel [open $cells]
set known {}
foreach line [split [read $channel] "\n"] {
    if {[regexp {^\.subckt\s+(\S+)} $line -> name]} {
        dict set known $name 1
    }
}
close $channel

set channel [open $netlist.tmp]
set text [read $channel]
close $channel

set used {}
foreach {match type} [regexp -all -inline -line {^\s*(\S+)\s+\S+\s*\($} $text] {
    dict incr used $type
}
set bad {}
foreach type [lsort [dict keys $used]] {
    set number [dict get $used $type]
    if {![string match sky130_fd_sc_hd__* $type] || ![dict exists $known $type]} {
        lappend bad $type
    }
    puts [format "synth_seq: %-28s %3d" $type $number]
}
if {[dict size $used] == 0} {
    error "synth_seq: no cell instances found in $netlist.tmp"
}
if {[llength $bad]} {
    error "synth_seq: cells without a transistor netlist: [join $bad {, }]"
}
file rename -force $netlist.tmp $netlist
puts "synth_seq: wrote $netlist"
