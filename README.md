# PERTIF

PERTIF is a power-gated MOSFET-C transimpedance band-pass filter on SKY130, the analog front end
of an optical proximity sensor. A photodiode current modulated at 100 kHz becomes a band-passed
pseudo-differential voltage for an ADC, at 100 dBOhm and under 6 uA. The block sleeps between LED
bursts and is woken by its own sequencer. The core is a grounded-capacitor transimpedance biquad:
a subthreshold NMOS (M1) sets the centre frequency through its gm, and two triode NMOS strings (M2,
M3) set the bandwidth and the mid-band gain, so the 4-bit trim of M1's current moves f0 alone.

## 1 Block diagram

    IREF ──► pertif_bias ──VBP, VBPC──┬──► pertif_trim ──I1 = Iu (2 + code)──► P ◄── IN (photodiode)
    100 nA   wide-swing cascode       │     TRIM[3:0]   └──I1/9──► R
                                      └──► pertif_gbias ──VG──► M2, M3 strings (P to Q)
                                                                 P: C1, M1 drain ──► pertif_fvf ──► OUTP
                                                                 Q: C2, M1 gate  ──► pertif_fvf ──► OUTN
    PD ──► pertif_pdsw: P and Q clamped, bias lines pulled off
    PD ──► pertif_pgate: VDDD header off, PRE forced high, READY forced low
    CLK ──► pertif_pgate clock buffer on the switched supply ──► CLKS
    CLKS, COUNT[5:0] ──► pertif_seq ──► PRE (P shorted to Q), READY

The signal is v(OUTP) - v(OUTN). P and Q sit at the same DC level, the VGS of M1 at I1 plus the
ambient photocurrent, so the difference carries no ambient term.

## 2 Ports

The top-level subcircuit `pertif` in netlist/pertif.spice has these ports.

| Port | Direction | Function |
|---|---|---|
| VDDA, VSSA | supply | analog supply, 1.62 to 1.98 V |
| VDDD, VSSD | supply | sequencer supply, switched off inside the IP in power-down |
| IN | input | photodiode node (core node P) |
| IREF | input | 100 nA PTAT reference current into the IP |
| TRIM[3:0] | static input | centre-frequency code, 8 is the mid code |
| COUNT[5:0] | static input | precharge length in clock cycles |
| CLK | input | 1 MHz clock |
| PD | input | power-down, high asleep |
| READY | output | high once the output is valid |
| OUTP, OUTN | output | buffered P and Q, 2 pF load each |

## 3 Results

The table gives each row of the specification at the typical corner (tt, 1.8 V, 27 C) from the
schematic, with the bench that made it. Every figure comes from one run of `signoff run
signoff/pertif.toml` (spec check, schematics with their estimated wire loads), at 0 and 100 nA of
ambient current where the row asks for both. No figure here comes from an extracted layout or
from the model, neither of which exists yet. The other corners are in section 4.

| Row | Limit | tt figure | Bench |
|---|---|---|---|
| f0_trimmed | 85 to 115 kHz | 98.5 to 100.8 kHz at code 8 (0, 27 and 70 C) | trim |
| peak_transimpedance | 96 to 104 dBOhm | 100.9 to 101.2 dBOhm | ac |
| bandwidth | 35 to 70 kHz | 50.3 to 53.7 kHz | ac |
| bandwidth_spread | at most 15 % | 3.3 % (0 nA), 6.3 % (100 nA) | ac |
| trim_span_down | at least 25 % | 51.0 % | ac |
| trim_span_up | at least 25 % | 28.1 % | ac |
| thd | at most 1 % | 0.57 % (0 nA), 0.58 % (100 nA) | thd |
| powerdown_current | at most 50 nA | 0.07 nA | pd |
| wake_ready | at most 60 us | 52.5 us (0 and 100 nA) | system |
| wake_settled | at most 2 mV | 0.16 mV (0 nA), 0.16 mV (100 nA) | system |
| active_current | at most 6 uA | 4.62 uA | idd |
| main_typical | 96 to 104 dBOhm | 101.04 dBOhm (0 nA), 101.09 dBOhm (100 nA) | system |
| buffer_stability | at least 45 deg | 52.6 deg (worse of the two buffers) | stab |
| peak_transimpedance_mismatch | 96 to 104 dBOhm | 99.8 to 102.1 dBOhm, 20 samples | ac |
| bandwidth_mismatch | 35 to 70 kHz | 47.5 to 60.8 kHz, 20 samples | ac |
| bandwidth_spread_mismatch | at most 15 % | at most 6.5 %, 20 samples | ac |
| f0_trimmed_mismatch | 85 to 115 kHz | 95.6 to 102.7 kHz, 10 samples | trim |
| output_noise (stretch) | at most 150 uVrms | 291.6 uVrms, not met | noise |
| model_f0 | at most 3 % | not built | model |
| sequencer rows | 0 failures, 0 violations, no negative slack | not built | seq, flow |

Two rows are the project's own, beside the specification's (design review R-1), both at codes 0,
8 and 15 and 0 and 100 nA of ambient current, from bench gbias (`signoff sim signoff/pertif.toml
gbias --corner tt`, schematic):

| Row | Limit | tt figure | Bench |
|---|---|---|---|
| triode_overdrive, VGS - VT of M2 and M3 | at least 200 mV | 255.6 to 264.5 mV | gbias |
| diode_feed_headroom, VDDA - VG | at least 200 mV | 541.0 to 627.4 mV | gbias |

## 4 Corners

Every transistor row at the three corners of the specification, from the same run as section 3
(schematic): tt is 1.8 V and 27 C, ss_cold is the ss models at 1.62 V and 0 C with high resistor
and capacitor values, ff_hot is the ff models at 1.98 V and 70 C with low ones. Each cell gives the
range over the codes, ambient currents and temperatures that the row runs. The mismatch rows run
at tt only, and active_current and main_typical are defined there.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| f0_trimmed | 85 to 115 kHz | 98.5 to 100.8 | 100.1 to 102.0 | 99.2 to 102.2 |
| peak_transimpedance | 96 to 104 dBOhm | 101.0 to 101.3 | 101.2 to 101.5 | 100.9 to 101.1 |
| bandwidth | 35 to 70 kHz | 50.3 to 53.7 | 44.4 to 47.6 | 56.4 to 59.8 |
| bandwidth_spread | at most 15 % | 3.3 to 6.3 | 3.8 to 7.0 | 3.0 to 5.7 |
| trim_span_down | at least 25 % | 51.0 to 53.2 | 50.5 to 53.0 | 51.0 to 53.0 |
| trim_span_up | at least 25 % | 28.1 | 28.1 to 28.8 | 28.1 to 28.8 |
| thd | at most 1 % | 0.57 to 0.58 | 0.60 to 0.61 | 0.54 to 0.56 |
| powerdown_current | at most 50 nA | 0.07 | 0.05 | 0.11 |
| wake_ready | at most 60 us | 52.5 | 53.5 | 52.5 |
| wake_settled | at most 2 mV | 0.16 | 0.13 | 0.19 to 0.20 |
| main_corners | 96 to 104 dBOhm | 101.0 to 101.1 | 101.2 | 100.9 to 101.0 |
| buffer_stability | at least 45 deg | 52.6 | 54.7 | 50.5 |
| output_noise (stretch) | at most 150 uVrms | 291.6 | 271.8 | 326.3 |
| triode_overdrive (own row) | at least 200 mV | 255.6 to 264.5 | 239.5 to 248.3 | 291.6 to 300.4 |
| diode_feed_headroom (own row) | at least 200 mV | 541.0 to 627.4 | 299.6 to 378.3 | 791.9 to 890.4 |

The two own rows come from `signoff sim signoff/pertif.toml gbias --corner CORNER` at each corner
(schematic); the others from the run of section 3.

All rows but the stretch row output_noise are met at the three corners on the schematic. What the
schematic does not yet show, the extracted core and the crossings of the ranges, stands in
signoff/pending.

## 5 Use

The sign-off command `signoff` is a tool that this project needs: it is installed on the design
machine and is not part of the repository. Only a run whose last line reads SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failure stands in signoff/pending, which lists what is not met
or not built yet.

Build everything and run the whole-circuit simulation at the typical corner, printing its figures:

    make typical

Run the tests:

    make test

Other targets: `make signoff` runs the whole sign-off, and `make review` runs the design-review
cases of doc/design_review.rst at three corners. The tools are ngspice, xschem, Yosys, Tcl and
the sky130A PDK under $PDK_ROOT (default /opt/pdk).

## 6 Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf-cell schematics; pertif_trim.sch is generated by scripts/trim_sch.tcl |
| netlist/ | hand-written SPICE assembly (pertif_core, pertif) |
| rtl/ | wake-up sequencer, SystemVerilog |
| benches/ | ngspice decks and Tcl command benches, with their library in benches/lib |
| review/ | runs behind the design review findings |
| signoff/ | sign-off configuration, locked limits, pending list |
| scripts/ | netlisting, synthesis and schematic generators |
| doc/ | design review table and design notes |
| tests/ | tests of the bench measurements, planted faults |
