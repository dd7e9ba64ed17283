# PERTIF wake-up sequencer

## 1 Design

pertif_seq (rtl/pertif_seq.sv) times the wake of the filter after power-down. It runs on VDDS,
the supply that pertif_pgate switches off in power-down. pertif_pgate holds the sequencer's
asynchronous reset while PD is high and releases it 0.5 to 1.4 us after PD falls, through an RC
delay and a Schmitt trigger supplied from VDDS; the delay watches no supply level, so it is no
power-on reset (datasheet, section 3). PD passes a two-flip-flop synchroniser. While the
synchronised PD is high, FAST and PRE are held high, READY low and the six-bit count at zero.
Once it is low, the count advances on each rising clock edge until it equals COUNT. PRE then
falls, and READY rises one cycle later. FAST falls three cycles before PRE, so that the bias
boost ends while PRE still holds P and Q together, and PRE alone holds them for the last three
cycles of the count. When PD rises again, the outputs and the count return to their reset values
once the synchroniser passes it. The sequencer is synthesised to sky130_fd_sc_hd by
scripts/synth_seq.tcl for the whole-circuit runs, and taken through the stock OpenROAD flow by
scripts/flow_seq.tcl.

## 2 Ports

The module has the ports below, in this order. In netlist/pertif.spice the clock is CLKS, the
buffered clock of pertif_pgate, and PRE, FAST and READY reach the core through the isolation of
pertif_pgate, which forces PRE and FAST high and READY low from VDDA while PD is high. The
synthesised subcircuit pertif_seq (build/seq/pertif_seq.spice, and the logic stand-in of the
whole-circuit benches) has the ports VPWR VGND CLK RST_N PD COUNT0 to COUNT5 PRE FAST READY.

| Port | Direction | Function |
|---|---|---|
| clk | input | 1 MHz clock, rising edge |
| rst_n | input | asynchronous reset, active low, from pertif_pgate |
| pd | input | power-down, high asleep, asynchronous to clk |
| count[5:0] | input | precharge length in clock cycles, static while the count runs |
| pre | output | precharge, high from reset until the count is done |
| fast | output | bias boost, high from reset until three cycles before PRE falls |
| ready | output | high one cycle after PRE falls |

## 3 Registers

The sequencer holds eleven flip-flops. Each one is reset asynchronously to the value in the
table.

| Register | Bits | Reset value | Function |
|---|---|---|---|
| pd_meta | 1 | 1 | first synchroniser stage |
| pd_sync | 1 | 1 | second synchroniser stage |
| cycles | 6 | 0 | precharge count |
| pre | 1 | 1 | PRE output |
| fast | 1 | 1 | FAST output |
| ready | 1 | 0 | READY output |

## 4 Wake timing

With PD falling between two clock edges, the edges are counted from the first rising edge that
follows. The table gives the edge on which each event takes place.

| Event | Rising edge |
|---|---|
| synchronised PD low | 2 |
| FAST falls | COUNT, and 3 where COUNT is below 3 |
| PRE falls | COUNT + 3 |
| READY rises | COUNT + 4 |

Edge 3 is the first counting edge, the first on which the count runs with the synchronised PD
low. COUNT = 0 releases PRE on that edge. A COUNT below 3 leaves too few cycles for FAST to fall
three edges ahead of PRE, so FAST falls on the first counting edge and PRE alone holds for COUNT
cycles: none at COUNT = 0, one at 1 and two at 2. The whole-circuit benches use COUNT = 24, so
FAST falls on edge 24 and READY rises on edge 28. The stand-in testbench
tests/cases/seq_tb_count.sv checks these edges on the RTL at COUNT = 0, 1, 2, 3, 5, 48 and 63 in
`make test`.

## 5 Verification in Icarus

The seq bench (benches/seq.tcl) runs three Icarus tests and prints their counts: the reset test
on the RTL and on the synthesised gates, and the self-checking testbench around the model. Any
missing file, compile error, non-zero exit of vvp, time-out, or missing or repeated result line
fails the bench with no figure.

The reset test (benches/seq/pertif_seq_reset.sv) checks the outputs every 10 ns from 20 ns after
the reset asserts until the end of the run. While the reset is asserted, any sample other than
PRE and FAST high and READY low is counted. After release, every X or Z on PRE, FAST or READY is
counted. The phases of the test are listed below.

| Phase | Clock | PD and COUNT |
|---|---|---|
| reset | running | unknown, then floating, then toggling |
| reset | stopped low, stopped high, unknown | toggling, then unknown |
| released asleep, then wake with COUNT = 5 | running | known |
| reset while counting | running | unknown |
| wake with COUNT = 5, then reset | stopped low | unknown, then toggling |

The test runs on the RTL and on the synthesised netlist build/seq/pertif_seq.v with the PDK's
functional cell models (FUNCTIONAL, unit delay). The testbench around the model
(benches/seq/pertif_seq_tb.sv, with rtl/pertif_model.sv) checks FAST, PRE and READY at every
clock edge of each wake at COUNT = 0, 1, 2, 3, 16, 24, 48 and 63, after PD raised in the middle
of a count, after a PD pulse between FAST falling and PRE falling, after a short PD pulse while
awake and around a stopped clock (doc/model.md, section 8). `signoff sim signoff/pertif.toml seq
--out build/signoff/seq` read unknown_outputs = 0 on the RTL and on the gates and failures = 0.

The planted fault tests/faults/seq_count_short.patch compares the count one bit short, so that
COUNT = 48 releases PRE after 16 cycles. It is aimed at row sequencer_bench. Applied to a scratch
copy of the project and built with `make seq`, it made the seq bench read failures = 123, from
the wakes at COUNT = 48 and 63 and the cases that follow them, while the reset test stayed at 0.
The stand-in tests/cases/seq_tb_count.sv fails it at COUNT = 48 and 63 in `make test`.

## 6 Stock flow

`make flow` runs scripts/flow_seq.tcl, which writes a configuration and an SDC under build/flow
and runs ORFS ($FLOW_HOME) with all its outputs there. ORFS's own Yosys reader takes
rtl/pertif_seq.sv as it is. Its settings are the following.

| Setting | Value |
|---|---|
| platform | sky130hd |
| timing corners (CORNERS) | slow: ss_100C_1v60, fast: ff_n40C_1v95 |
| clock | clk, 1000 ns |
| input and output delay | 200 ns on every port |
| output load | 10 fF |
| derate | 0.95 early, 1.05 late |
| die, core | 50 by 50 um, 40 by 40 um |
| HOLD_SLACK_MARGIN | 0.1 ns |

The flow script fails on a non-zero exit of make, on a missing final database, SDC or SPEF, and
on any error line in a step log.

## 7 Flow results

The flow bench (benches/flow.tcl) runs the flow from the RTL, reads the detailed router's last
violation count and checks it against the router's DRC report, and times the final database with
its extracted parasitics in OpenSTA, one corner's Liberty at a time. The table gives the figures
of `signoff sim signoff/pertif.toml flow --corner tt -j 2`, which took 104 s, and 209 s when all
cores of the machine were busy. A second run and `make flow` gave the same figures.

| Figure | Value | Worst path |
|---|---|---|
| route_violations | 0 | |
| setup_slack_slow_ns | 797.3423 | count[3] to cycles[4] |
| hold_slack_slow_ns | 0.6246 | pd_meta to pd_sync |
| setup_slack_fast_ns | 799.1559 | pre to its output port |
| hold_slack_fast_ns | 0.1976 | pd_meta to pd_sync |

The routed block holds 80 cells, among them 10 port buffers and 3 clock-tree buffers, and 16 tap
cells, in 806 um^2 at 53 % of the rows. The repair steps found no setup or hold violation to fix.

## 8 Not checked

The flow's GDS is not checked by DRC or LVS, because the stock `make lvs` fails as installed and
no row asks for it. The release of the asynchronous reset comes from pertif_pgate and is not
timed against the clock here, since it is an analog event (design note 43). Both timing corners
use the same parasitics, which OpenRCX extracts with the platform's single set of rules.
