# ----------------------------------------------------------------------------
# gbias.tcl   Gate bias of the triode pair at codes 0, 8 and 15
# ----------------------------------------------------------------------------
# Operating points of the filter at codes 0, 8 and 15, with 0 and 100 nA of
# ambient current.  Prints, for each:
#   vg_minus_vp_mv    VG - V(P), the gate drive of M2 and M3 (design review DR-2)
#   vr_minus_vp_mv    V(R) - V(P), the body of the pair against its channel
#   vdd_minus_vg_mv   VDDA - VG, across the PMOS unit that feeds the diode
#   overdrive_mv      VGS - VT of one device of the M2 and M3 strings
#                     (design review R-1)
# With no DC current through the pair, every device of a string sits at the
# bias of the one at P: gate on VG, drain and source on P, body on R.  The
# drawn core's devices are renumbered by extraction, so that bias is copied,
# after a first operating point, onto a probe device of the same size that
# stands apart from the filter, and its VGS and VT are read.
source [file join [file dirname [info script]] lib pertif_bench.tcl]

set probe {
vpg   pg 0 0
vpp   pp 0 0
vpr   pr 0 0
xprobe pp pg pp pr sky130_fd_pr__nfet_01v8 L=15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
}

pertif::main {
    foreach ambient {0 100n} {
        foreach code {0 8 15} {
            set text [pertif::filter_deck "PERTIF gate bias at code $code" $code "dc $ambient"]
            append text $probe
            append text ".control\nset num_threads=1\nop\n"
            append text "let vgp = (v(xcore.vg) - v(in))*1e3\n"
            append text "let vrp = (v(xcore.r) - v(in))*1e3\n"
            append text "let vhead = (v(vdda) - v(xcore.vg))*1e3\n"
            append text "echo \"vg_minus_vp_mv = \$&vgp\"\n"
            append text "echo \"vr_minus_vp_mv = \$&vrp\"\n"
            append text "echo \"vdd_minus_vg_mv = \$&vhead\"\n"
            append text "let vgabs = v(xcore.vg)\nlet vpabs = v(in)\nlet vrabs = v(xcore.r)\n"
            append text "alter vpg dc = \$&vgabs\nalter vpp dc = \$&vpabs\nalter vpr dc = \$&vrabs\nop\n"
            append text "echo \"device probe\"\nshow m.xprobe.msky130_fd_pr__nfet_01v8 : vgs vth\n"
            append text ".endc\n.end\n"
            set output [pertif::run gbias $text]

            set figures [pertif::figures $output {vg_minus_vp_mv vr_minus_vp_mv vdd_minus_vg_mv}]
            puts "ambient $ambient, code $code"
            foreach name {vg_minus_vp_mv vr_minus_vp_mv vdd_minus_vg_mv} {
                puts "$name = [lindex [dict get $figures $name] 0]"
            }
            puts "overdrive_mv = [pertif::overdrive_mv $output probe]"
        }
    }
}
