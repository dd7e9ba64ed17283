# PERTIF

PERTIF is a power-gated MOSFET-C transimpedance band-pass filter on SKY130, the analog front end
of an optical proximity sensor. A photodiode current modulated at 100 kHz becomes a band-passed
pseudo-differential voltage for an ADC, at 100 dBOhm and under 6 uA. The block sleeps between LED
bursts and is woken by its own sequencer. The core is a grounded-capacitor transimpedance biquad:
a subthreshold NMOS (M1) sets the centre frequency through its gm, and two triode NMOS strings (M2,
M3) set the bandwidth and the mid-band gain, so the 4-bit trim of M1's current moves f0 alone.

## 1 Block diagram

    IREF ──► pertif_bias ──VBP, VBPC──┬──► pertif_trim ──I1 = Iu (2 + code)──► P ◄── IN (photodiode)
    100 nA   unit mirrors, gate line  │     TRIM[3:0]   └──I1/9──► R
             low-passed to VDDA       └──► pertif_gbias ──VG──► M2, M3 strings (P to Q)
                                                                 P: C1, M1 drain ──► pertif_fvf ──► OUTP
                                                                 Q: C2, M1 gate  ──► pertif_fvf ──► OUTN
    PD ──► pertif_pdsw: P and Q clamped, bias lines pulled off
    PD ──► pertif_pgate: VDDD header off, FAST and PRE forced high, READY forced low
    CLK ──► pertif_pgate clock buffer on the switched supply ──► CLKS
    CLKS, COUNT[5:0] ──► pertif_seq ──► FAST (bias boosted, gate-line filter shorted),
                                        PRE (P shorted to Q), READY

The signal is v(OUTP) - v(OUTN). P and Q sit at the same DC level, the VGS of M1 at I1 plus the
ambient photocurrent, so the difference carries no ambient term. Every current of the bias comes
from units of 0.42 by 16 um (two in series for NMOS), and the gate line of the trim DAC runs
through a low-pass of about 3 kHz whose capacitor returns to VDDA, so that the DAC's PMOS gates
follow supply ripple. While the IP wakes, FAST shorts that low-pass and boosts the IREF node, the
gate line and VG, and falls three cycles before PRE, so that diode-connected M1 absorbs the steps
of the boost switches while P and Q are still joined.

## 2 Ports

The top-level subcircuit `pertif` in netlist/pertif.spice has these ports.

| Port | Direction | Function |
|---|---|---|
| VDDA, VSSA | supply | analog supply, 1.62 to 1.98 V |
| VDDD, VSSD | supply | sequencer supply, switched off inside the IP in power-down |
| IN | input | photodiode node (core node P) |
| IREF | input | 100 nA PTAT reference current into the IP |
| TRIM[3:0] | static input | centre-frequency code, 8 is the mid code |
| COUNT[5:0] | static input | wake length in clock cycles, 24 recommended (section 4) |
| CLK | input | 1 MHz clock |
| PD | input | power-down, high asleep |
| READY | output | high once the output is valid |
| OUTP, OUTN | output | buffered P and Q, 2 pF load each |

## 3 Results

The table below gives each row of the specification at the typical corner (tt, 1.8 V, 27 C). All
figures come from one run of `signoff run signoff/pertif.toml -j 4` at revision ef8715e (its
folders are build/signoff/pertif). In that run
pertif_core is simulated from its extracted layout with coupling capacitances, and the followers
(pertif_fvf), pertif_pgate and pertif_seq from their schematics. In the whole-circuit benches the
sequencer runs as logic (its synthesised netlist in Icarus through d_cosim), and its kit cells run
as transistors where their current is measured (idd, pd, vdds). The model row compares the
real-number model (rtl/pertif_model.sv) with the transistors, and the sequencer rows come from
Icarus runs of the RTL and from the stock OpenROAD flow. Rows at 0 and 100 nA of ambient current
give the range over both.

| Row | Limit | tt figure | Bench |
|---|---|---|---|
| f0_trimmed | 85 to 115 kHz | 98.7 to 101.3 kHz (0, 27 and 70 C) | trim |
| peak_transimpedance | 96 to 104 dBOhm | 101.2 to 101.6 dBOhm | ac |
| bandwidth | 35 to 70 kHz | 48.4 to 51.2 kHz | ac |
| bandwidth_spread | at most 15 % | 5.4 % (0 nA), 3.2 % (100 nA) | ac |
| trim_span_down | at least 25 % | 50.7 % | ac |
| trim_span_up | at least 25 % | 27.4 % | ac |
| thd | at most 1 % | 0.53 % (0 nA), 0.54 % (100 nA) | thd |
| powerdown_current | at most 50 nA | 0.17 nA | pd |
| wake_ready | at most 60 us | 28.11 us (COUNT = 24) | system |
| wake_settled | at most 2 mV | 0.27 mV | system |
| active_current | at most 6 uA | 4.81 uA | idd |
| model_f0 | at most 3 % | 0.75 % (worst of codes 0, 8 and 15) | model |
| main_typical | 96 to 104 dBOhm | 101.48 dBOhm (0 nA), 101.52 dBOhm (100 nA) | system |
| buffer_stability | at least 45 deg | 67.5 deg (worse of the two buffers) | stab |
| bias_startup | at most 60 us | 16.64 us | startup |
| peak_transimpedance_mismatch | 96 to 104 dBOhm | 101.0 to 101.7 dBOhm, 20 samples | ac |
| bandwidth_mismatch | 35 to 70 kHz | 47.7 to 52.3 kHz, 20 samples | ac |
| bandwidth_spread_mismatch | at most 15 % | at most 9.3 %, 20 samples | ac |
| f0_trimmed_mismatch | 85 to 115 kHz | 97.2 to 102.4 kHz, 10 samples at 0 and 70 C | trim |
| sequencer_bench | no failure | 0 failures | seq |
| sequencer_reset | no unknown output | 0 unknown outputs (RTL and gate netlist) | seq |
| sequencer_routed | no violation | 0 route violations | flow |
| sequencer_setup_slow, sequencer_hold_slow | at least 0 ns | 797.1 ns, 0.65 ns | flow |
| sequencer_setup_fast, sequencer_hold_fast | at least 0 ns | 799.2 ns, 0.21 ns | flow |
| output_noise (stretch) | at most 150 uVrms | 97.8 uVrms | noise |

Eleven rows are the project's own, beside the specification's. Two guard the gate bias of the
triode strings (design review R-1) at codes 0, 8 and 15, one the trim range under mismatch, one
the sequencer's switched supply, and two the followers: their gain, and the drain-source voltage
of their shunt device over all 16 codes (design review RV-3). Three hold the wake of release 2
(design review R2-1 to R2-3): READY within 30 us and the output error at READY within 1 mV in
the whole circuit, and the output error after PRE within 1 mV in the short boost bench, which
wakes the core and followers from sources. output_noise_goal holds the output noise to 100 uVrms
at every corner. They come from the same run.

| Row | Limit | tt figure | Bench |
|---|---|---|---|
| triode_overdrive, VGS - VT of M2 and M3 | at least 200 mV | 251.9 to 259.5 mV | gbias |
| diode_feed_headroom, VDDA - VG | at least 200 mV | 545.6 to 630.9 mV | gbias |
| trim_code_mismatch, code that the search picks | 2 to 13 | code 8, 10 samples | trim |
| vdds_droop, largest dip of VDDS over the wake | at most 50 mV | 32.6 mV | vdds |
| buffer_gain, follower gain at 100 kHz | at least 0.9 | 1.042 | model |
| buffer_headroom, shunt device VDS in thermal voltages | at least 4 | 3.28 (0 nA), 3.51 (100 nA), missed | buffer_dc |
| wake_ready_fast, PD release to READY | at most 30 us | 28.11 us | system |
| wake_settled_fast, output error at READY | at most 1 mV | 0.27 mV | system |
| boost_settled, output error after PRE | at most 1 mV | 0.27 mV | boost |
| output_noise_goal, output noise | at most 100 uVrms | 97.8 uVrms | noise |

output_noise_goal is met at tt and ss_cold and missed at ff_hot, 109.0 uVrms on the extracted
core (design note 60), and stands in signoff/pending with that figure.
buffer_headroom is missed at codes 0 and 1 at every corner; codes 2 to 15 meet it. Three sizings
of the follower were tried and each traded the row against the bandwidth spread (design note 50),
so the row stands in signoff/pending with its best figure, and `signoff run signoff/pertif.toml`
ends SIGNOFF OPEN. A level shift ahead of the follower would change its topology and is not built.
The drawn core has a configuration of its own, signoff/pertif_core.toml (section 7), with the row
core_peak.

The datasheet, doc/datasheet.md, gives the same figures as minimum, typical and maximum over the
corners, with curves, the trim sweep over temperature (doc/trim_sweep.md) and the choice of COUNT.
The model and the sequencer are described in doc/model.md and doc/sequencer.md.

## 4 Corners

Every transistor row at the three corners of the specification, from the same run as section 3:
tt is 1.8 V and 27 C, ss_cold is the ss models at 1.62 V and 0 C with high resistor and capacitor
values, ff_hot is the ff models at 1.98 V and 70 C with low ones. Each cell gives the range over
the codes, ambient currents and temperatures that the row runs. The mismatch rows of the
specification run at tt only, and active_current and main_typical are defined there.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| f0_trimmed | 85 to 115 kHz | 98.7 to 101.3 | 99.4 to 102.0 | 99.0 to 101.7 |
| peak_transimpedance | 96 to 104 dBOhm | 101.2 to 101.6 | 101.5 to 101.9 | 101.1 to 101.5 |
| bandwidth | 35 to 70 kHz | 48.4 to 51.2 | 43.3 to 45.0 | 53.1 to 57.4 |
| bandwidth_spread | at most 15 % | 3.2 to 5.4 | 1.8 to 3.6 | 5.2 to 7.7 |
| trim_span_down | at least 25 % | 50.7 to 53.0 | 50.5 to 53.2 | 51.0 to 52.7 |
| trim_span_up | at least 25 % | 27.4 to 28.1 | 26.6 to 27.4 | 26.6 to 27.4 |
| thd | at most 1 % | 0.53 to 0.54 | 0.54 to 0.55 | 0.52 to 0.53 |
| powerdown_current | at most 50 nA | 0.17 | 0.14 | 0.25 |
| wake_ready | at most 60 us | 28.11 | 29.11 | 28.11 |
| wake_settled | at most 2 mV | 0.27 | 0.24 to 0.28 | 0.30 |
| model_f0 | at most 3 % | 0.75 | 0.56 | 0.98 |
| main_corners | 96 to 104 dBOhm | 101.5 | 101.7 | 101.3 to 101.4 |
| buffer_stability | at least 45 deg | 67.5 to 67.6 | 69.6 to 69.7 | 65.3 to 65.4 |
| bias_startup | at most 60 us | 16.64 | 32.28 | 10.94 |
| output_noise (stretch) | at most 150 uVrms | 97.8 | 90.0 | 109.0 |
| triode_overdrive (own row) | at least 200 mV | 251.9 to 259.5 | 234.7 to 242.3 | 289.2 to 296.9 |
| diode_feed_headroom (own row) | at least 200 mV | 545.6 to 630.9 | 306.3 to 382.8 | 796.2 to 892.9 |
| trim_code_mismatch (own row) | 2 to 13 | 8 | 10 to 11 | 6 |
| vdds_droop (own row) | at most 50 mV | 32.6 | 24.3 | 45.1 |
| buffer_gain (own row) | at least 0.9 | 1.042 | 1.040 | 1.040 |
| buffer_headroom (own row) | at least 4 | 3.28 to 3.51 | 3.13 to 3.39 | 3.45 to 3.65 |
| wake_ready_fast (own row) | at most 30 us | 28.11 | 29.11 | 28.11 |
| wake_settled_fast (own row) | at most 1 mV | 0.27 | 0.24 to 0.28 | 0.30 |
| boost_settled (own row) | at most 1 mV | 0.27 | 0.94 | 0.31 |
| output_noise_goal (own row) | at most 100 uVrms | 97.8 | 90.0 | 109.0 |

Every row of the specification is met at the three corners on the extracted core, the stretch row
output_noise too, and so are the project's own rows except buffer_headroom and, at ff_hot,
output_noise_goal. The wake time counts from PD falling to READY rising. The sequencer's reset comes
free 0.5 us (ff_hot) to 1.4 us (ss_cold) after PD falls, and READY rises COUNT + 3 clock cycles
after the first rising edge of CLK that follows, so the wake time varies by up to one clock period
with the phase of PD. The system bench lets PD fall 0.1 us before a rising edge (design note 43).

Every whole-circuit figure uses COUNT = 24. While FAST is high the bias is boosted, and FAST
falls at edge COUNT, three cycles before PRE. `make count-sweep` (system bench at COUNT = 16 to 26
in steps of one, ss_cold, 0 nA, PD falling so that the count runs its shortest time, extracted
core, commit ef8715e) gives 1.46 mV of output error at READY at COUNT = 21 and 0.14 mV at 22, so
22 is the smallest count that meets row wake_settled_fast; COUNT = 24 gives 0.24 mV and is the
largest count that keeps READY within 30 us at every phase of PD (datasheet section 6.2). A PD
pulse while awake, even one shorter than a clock period, costs a whole wake: READY comes back
COUNT + 4 cycles after PD falls again.

## 5 Noise and supply rejection

The bias chain of the first design set the output noise, the supply rejection and the spread of
f0 at once (design review RV-1). The table below gives the figures of the first design, from the
schematic, and of the present one, from the extracted core. Supply rejection is the 100 kHz
ripple on VDDA referred to the input, in nA per volt, from `signoff sim signoff/pertif.toml psrr
--corner tt,ss_cold,ff_hot` at revision ef8715e; the specification has no limit on it. Noise is
the .noise estimate integrated over the band (row output_noise, run of section 3). The followers'
larger compensation capacitor took 7 to 9 uVrms off it on the schematic (design note 60). The first design's
figures come from the same benches on its schematic (design note 29).

| Figure | Design | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| input-referred VDDA ripple at 100 kHz, nA/V | first design (schematic) | 592 | 614 | 572 |
| input-referred VDDA ripple at 100 kHz, nA/V | present (extracted core) | 78.9 | 111.3 | 86.3 |
| output noise, uVrms | first design (schematic) | 291.6 | 271.8 | 326.3 |
| output noise, uVrms | present (extracted core) | 97.8 | 90.0 | 109.0 |

Over 20 mismatch samples at ss_cold the untrimmed f0 at code 8 spread from 76 to 102 kHz in the
first design. On the extracted core of the present design, whose C1 and C2 are one unit smaller
than at design note 34 (design note 58), it spreads from 87.9 to 91.4 kHz (`make
datasheet-figures` at commit f57c358, datasheet section 4.4). The row trim_code_mismatch keeps
the code that the search picks at least two codes from either end of the range at every corner.

## 6 Crossings

`make crossings` runs the shortest bench of each block once at nine crossings of the specification's
ranges (review/crossings.toml), with the extracted core and no mismatch: ac for the filter, gbias
for the triode gate bias, stab for the followers, pd for the power-down switches, vdds for the
sequencer's supply and startup for the bias. Every row of those benches was met at every crossing.
The table gives the figures of its run on the circuits and benches of revision ef8715e (`make
crossings JOBS=4`).

| Crossing | Peak, dBOhm | Bandwidth, kHz | Spread, % | Span up, % | PM, deg | Start-up, us | Overdrive, mV | Feed headroom, mV | VDDS dip, mV | PD current, nA |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, 1.62 V, 70 C | 101.8 to 102.1 | 42.2 to 43.8 | 3.51 | 26.62 | 69.29 | 19.68 | 323.5 | 343.7 | 25.4 | 0.16 |
| ff, 1.98 V, 0 C | 100.8 to 101.3 | 54.1 to 58.8 | 8.11 | 26.62 | 65.57 | 14.52 | 205.9 | 754.0 | 43.1 | 0.21 |
| ff, 1.62 V, 70 C | 101.1 to 101.5 | 52.9 to 57.0 | 7.48 | 27.35 | 65.30 | 13.72 | 287.3 | 438.1 | 34.3 | 0.17 |
| sf, 1.8 V, 27 C | 101.2 to 101.5 | 49.1 to 51.5 | 4.53 | 26.62 | 67.58 | 15.52 | 252.2 | 611.7 | 31.6 | 0.17 |
| fs, 1.8 V, 27 C | 101.2 to 101.6 | 47.8 to 50.8 | 5.91 | 26.62 | 67.51 | 18.06 | 251.7 | 479.4 | 33.0 | 0.18 |
| ss, 1.62 V, 0 C, low passives | 101.6 to 102.1 | 49.2 to 53.4 | 7.96 | 25.89 | 65.56 | 22.02 | 234.7 | 306.3 | 30.2 | 0.14 |
| ff, 1.98 V, 70 C, high passives | 100.9 to 101.2 | 46.6 to 48.3 | 3.36 | 27.35 | 69.35 | 13.00 | 289.2 | 796.2 | 36.3 | 0.25 |
| tt, VDDA 1.98 V, VDDD 1.62 V | 101.2 to 101.6 | 48.5 to 51.3 | 5.49 | 26.62 | 67.52 | 15.10 | 252.7 | 725.0 | 28.2 | 0.21 |
| tt, VDDA 1.62 V, VDDD 1.98 V | 101.3 to 101.6 | 48.1 to 50.9 | 5.36 | 26.62 | 67.53 | 18.70 | 250.5 | 367.4 | 36.5 | 0.15 |

The span down is 50.1 % or more at every crossing. Spread is the larger of the two ambient currents;
span up, phase margin, overdrive and feed headroom are the lowest over the codes and ambient
currents. The span up comes closest to its row at ss with 1.62 V, 0 C and low passives (25.9 %
against 25 %), and the overdrive of M2 and M3 at ff with 1.98 V and 0 C (205.9 mV against 200 mV).

## 7 Layout

pertif_core is drawn by one Magic Tcl script, scripts/pertif_core_layout.tcl, with the kit's own
device generators and every wire drawn by the script. `make layout` writes the GDS under
build/layout (it is not committed), and `make layout-png` draws doc/pertif_core_layout.png from it.

![pertif_core layout](doc/pertif_core_layout.png)

The core measures 565.0 by 165.8 um (93,680 um², as LVS reports it in the run of revision
eb45eb9 below). M1 is drawn in fingers with dummies; the trim legs and the mirrors are unit
arrays in common centroid with dummies, the FAST boost units in columns of their own beside
them; M2, M3 and the gate-bias diode strings share one common-centroid row, with the four VG
boost strings below it in the same isolated p-well; C1 and C2 are interleaved arrays of equal MIM
units with their bottom plates on VSSA. M2, M3 and the diode sit in isolated p-wells in deep
n-well. Extraction gives 54.8 fF between P and Q, 44 fF of it inside M1's finger row (design
note 19). The boost lines FAST, VBNB and VBPB run between VSSA and VDDA shield lines, apart from
IREF and the trim DAC's gate line, and cross the triode strings over a VSSA plate. No switching
line couples more than 1 fF into IREF or VBPT in the extraction (design note 61).

`signoff run signoff/pertif_core.toml` checks DRC, LVS and extraction of the core and its row
core_peak, the peak of v(P) - v(Q) over the photodiode current at code 8 (96 to 104 dBOhm), and
catches two planted faults: tests/faults/trim_p_via_missing.patch by LVS, and
tests/faults/m3_q_end_open.patch, which leaves M3's Q ends open in the schematic and the layout
alike, by core_peak. On revision 8fb649c (`-j 2`, 30 s) it ended SIGNOFF PASS with core_peak at
100.79, 101.14 and 100.60 dBOhm at tt, ss_cold and ff_hot, from the extracted core, and at 105.14
to 105.87 dBOhm with the M3 fault applied (design notes 57 and 61).

## 8 Use

The sign-off command `signoff` is a tool that this project needs: it is installed on the design
machine and is not part of the repository. Only a run whose last line reads SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failure stands in signoff/pending, which lists what is not met
and why.

Build everything and run the whole-circuit simulation at the typical corner, printing its figures:

    make typical

It builds the leaf netlists, the sequencer and the core layout, then runs the system bench at tt
at 0 and 100 nA on two cores, with a line for each step and for the simulated time every 20 s.
On a fresh clone of revision 89b6a02 with an empty HOME it took 4.7 minutes on this machine, with
one other simulation running; the whole-circuit runs step at 20 ns at most (design note 54).

Run the tests:

    make test

CI (.ci/run) builds everything, runs the tests and then `signoff run` on signoff/pertif.toml and
signoff/pertif_core.toml. On a clean clone of revision ab858bf with an empty HOME it took 877 s
(14.6 minutes) on 8 cores: 459 s of specification rows and 383 s of the five planted faults in
signoff/pertif.toml (fvf_comp_cap_small, vdds_decap_on_vdds, fvf_body_on_vssa, seq_count_short and
short_gates_swapped), and under a minute for signoff/pertif_core.toml. signoff/pertif.toml ended
SIGNOFF OPEN with buffer_headroom and output_noise_goal pending, and signoff/pertif_core.toml
SIGNOFF PASS.

The tools are ngspice, xschem, Magic, KLayout, Yosys, Icarus Verilog, OpenROAD with its stock flow
(ORFS, under $FLOW_HOME), Tcl and the sky130A PDK under $PDK_ROOT (default /opt/pdk). Other targets:

| Target | Runs |
|---|---|
| `make signoff` | the whole sign-off of signoff/pertif.toml |
| `make layout`, `make layout-check` | the core's GDS; its DRC, LVS and extraction |
| `make layout-png` | the layout plot of section 7 |
| `make flow` | the sequencer through the stock OpenROAD flow alone (scripts/flow_seq.tcl) |
| `make review` | the design-review runs of doc/design_review.rst at three corners |
| `make crossings` | the crossings of section 6 |
| `make convergence` | the whole-circuit benches against clock edge grid and time step (design note 42) |
| `make count-sweep` | the system bench at COUNT = 16 to 26, ss_cold, shortest count phase (section 4) |
| `make residual` | the output error after PRE with one cause removed at a time (design note 55) |
| `make trim-sweep` | every trim code at 0, 27 and 70 C at every corner, into doc/trim_sweep.md |
| `make datasheet` | the trim sweep and the curves of doc/datasheet.md (installs gnuplot-nox) |
| `make datasheet-figures` | output levels, offset, input-referred noise and untrimmed f0 of datasheet section 4 |
| `make datasheet-table RUN=...` | the characteristics of doc/datasheet.md from a sign-off run folder |

## 9 Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf-cell schematics; pertif_trim.sch is generated by scripts/trim_sch.tcl |
| netlist/ | hand-written SPICE assembly (pertif_core, pertif) |
| rtl/ | wake-up sequencer and the real-number model, SystemVerilog |
| benches/ | ngspice decks, Tcl command benches and the SystemVerilog testbenches, with their library in benches/lib |
| review/ | runs behind the design review findings, the crossings and the datasheet runs |
| signoff/ | sign-off configurations, locked limits, pending list |
| scripts/ | netlisting, synthesis, stock flow, layout, schematic and datasheet generators |
| doc/ | datasheet with its curves and trim sweep, model and sequencer descriptions, design review, design notes |
| tests/ | tests of the bench measurements, planted faults |
