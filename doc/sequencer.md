# PERTIF wake-up sequencer

## 1 Design

pertif_seq (rtl/pertif_seq.sv) times the precharge of the filter after power-down. It runs on
VDDS, the supply that pertif_pgate switches off in power-down, and pertif_pgate also holds its
asynchronous reset until VDDS is up. PD passes a two-flip-flop synchroniser. While the
synchronised PD is high, PRE is held high, READY low and the six-bit count at zero. Once it is
low, the count advances on each rising clock edge until it equals COUNT. PRE then falls, and READY
rises one cycle later. When PD rises again, the outputs and the count return to their reset
values once the synchroniser passes it. The sequencer is synthesised to sky130_fd_sc_hd by
scripts/synth_seq.tcl for the whole-circuit runs, and taken through the stock OpenROAD flow by
scripts/flow_seq.tcl.

## 2 Ports

The module has the ports below. In netlist/pertif.spice the clock is CLKS, the buffered clock of
pertif_pgate, and PRE and READY reach the core through the isolation of pertif_pgate.

| Port | Direction | Function |
|---|---|---|
| clk | input | 1 MHz clock, rising edge |
| rst_n | input | asynchronous reset, active low, from pertif_pgate |
| pd | input | power-down, high asleep, asynchronous to clk |
| count[5:0] | input | precharge length in clock cycles, static while the count runs |
| pre | output | precharge, high from reset until the count is done |
| ready | output | high one cycle after PRE falls |

## 3 Registers

The sequencer holds ten flip-flops. Each one is reset asynchronously to the value in the table.

| Register | Bits | Reset value | Function |
|---|---|---|---|
| pd_meta | 1 | 1 | first synchroniser stage |
| pd_sync | 1 | 1 | second synchroniser stage |
| cycles | 6 | 0 | precharge count |
| pre | 1 | 1 | PRE output |
| ready | 1 | 0 | READY output |

## 4 Wake timing

With PD falling between two clock edges, the edges are counted from the first rising edge that
follows. The table gives the edge on which each event takes place.

| Event | Rising edge |
|---|---|
| synchronised PD low | 2 |
| PRE falls | COUNT + 3 |
| READY rises | COUNT + 4 |

COUNT = 0 releases PRE on the first edge after the synchroniser. The whole-circuit benches use
COUNT = 48, so READY rises 51 cycles after the first edge. The stand-in testbench
tests/cases/seq_tb_count.sv checks these edges on the RTL at COUNT = 0, 5, 48 and 63 in
`make test`.

## 5 Verification in Icarus

The seq bench (benches/seq.tcl) runs two Icarus tests and prints their counts. Any missing file,
compile error, non-zero exit of vvp, time-out, or missing or repeated result line fails the bench
with no figure.

The reset test (benches/seq/pertif_seq_reset.sv) checks the outputs every 10 ns from 20 ns after
the reset asserts until the end of the run. While the reset is asserted, any sample other than
PRE high and READY low is counted. After release, every X or Z on PRE or READY is counted. The
phases of the test are listed below.

| Phase | Clock | PD and COUNT |
|---|---|---|
| reset | running | unknown, then floating, then toggling |
| reset | stopped low, stopped high, unknown | toggling, then unknown |
| released asleep, then wake with COUNT = 5 | running | known |
| reset while counting | running | unknown |
| wake with COUNT = 5, then reset | stopped low | unknown, then toggling |

The test runs on the RTL and on the synthesised netlist build/seq/pertif_seq.v with the PDK's
functional cell models (FUNCTIONAL, unit delay). Both read unknown_outputs = 0 in
`signoff sim signoff/pertif.toml seq --corner tt`, run with tests/cases/seq_tb_count.sv in place
of the testbench around the model. That testbench (benches/seq/pertif_seq_tb.sv, with
rtl/pertif_model.sv) is merged separately, so in this tree the seq bench stops at the missing
file and rows sequencer_bench and sequencer_reset stand in signoff/pending.

The planted fault tests/faults/seq_count_short.patch compares the count one bit short, so that
COUNT = 48 releases PRE after 16 cycles. It is aimed at row sequencer_bench. With
tests/cases/seq_tb_count.sv as the testbench, the faults check caught it with failures = 2, at
COUNT = 48 and 63. The catch by the testbench around the model is not shown yet.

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
