# PERTIF datasheet

## 1 Description

PERTIF is a power-gated MOSFET-C transimpedance band-pass filter for the analog front end of an
optical proximity sensor on SKY130. It turns the photodiode current, modulated at 100 kHz, into a
band-passed pseudo-differential voltage (OUTP - OUTN) for an ADC, with a peak transimpedance near
100 dBOhm. The core is a grounded-capacitor transimpedance biquad. A subthreshold NMOS (M1) sets
the centre frequency through its transconductance, and two triode NMOS strings (M2, M3) set the
bandwidth and the mid-band gain. The 4-bit trim of the drain current of M1 therefore moves f0
without moving the gain or the bandwidth. The IP sleeps between LED bursts, and its own sequencer
wakes it with a precharge of both capacitor nodes.

The block diagram shows the signal path and the controls.

    IREF ──► pertif_bias ──VBP, VBPC──┬──► pertif_trim ──I1──► P ◄── IN (photodiode)
    100 nA   unit mirrors             │     TRIM[3:0]
                                      └──► pertif_gbias ──VG──► M2, M3 (P to Q)
                                                                P: C1, M1 drain ──► pertif_fvf ──► OUTP
                                                                Q: C2, M1 gate  ──► pertif_fvf ──► OUTN
    PD ──► pertif_pdsw: P and Q clamped, bias lines pulled off
    PD ──► pertif_pgate: sequencer supply off, PRE forced high, READY forced low
    CLK, COUNT[5:0] ──► pertif_seq ──► PRE (P shorted to Q), READY

P and Q sit at the same DC level, the VGS of M1 at I1 plus the ambient photocurrent, so the output
difference carries no ambient term. The core (pertif_core) is drawn as one cell by
scripts/pertif_core_layout.tcl, and the picture below is made from its GDS by `make layout-png`.

![pertif_core layout](pertif_core_layout.png)

## 2 Ports

The top-level subcircuit `pertif` in netlist/pertif.spice has the following ports.

| Port       | Direction    | Function                                                      |
| ---------- | ------------ | ------------------------------------------------------------- |
| VDDA, VSSA | supply       | analog supply                                                 |
| VDDD, VSSD | supply       | sequencer supply, switched off inside the IP in power-down    |
| IN         | input        | photodiode node (core node P)                                 |
| IREF       | input        | 100 nA PTAT reference current into the IP                     |
| TRIM[3:0]  | static input | centre-frequency code, 0 to 15, mid code 8                    |
| COUNT[5:0] | static input | wake length in clock cycles, 24 recommended                   |
| CLK        | input        | 1 MHz clock                                                   |
| PD         | input        | power-down, high asleep, asynchronous                         |
| READY      | output       | high once the output is valid                                 |
| OUTP, OUTN | output       | buffered P and Q, one 2 pF sample capacitor each              |

## 3 Operating conditions

The IP is specified over the conditions in the following table.

| Parameter                         | Min  | Typ | Max  | Unit |
| --------------------------------- | ---: | --: | ---: | ---- |
| Supply, VDDA and VDDD             | 1.62 | 1.8 | 1.98 | V    |
| Temperature                       |    0 |  27 |   70 | C    |
| Clock frequency                   |      |   1 |      | MHz  |
| IREF at 27 C, PTAT                |      | 100 |      | nA   |
| Photodiode capacitance            |      |   5 |      | pF   |
| Photodiode shunt resistance       |      | 100 |      | MOhm |
| Ambient photocurrent              |    0 |     |  100 | nA   |
| Sample load on each output        |      |   2 |      | pF   |

Hold PD high while VDDA and VDDD come up, and release it once both are within 1.62 to 1.98 V,
since the sequencer has no power-on reset (PERTIF wake-up sequencer, section 1). The slowest
supply ramp run with PD low is the 10 us ramp of the start-up bench (row bias_startup).

The testbenches model the photodiode as a current source from ground into IN with the capacitance
and the shunt resistance above. IREF is fed from its own bench supply, so the supply currents in
section 4 exclude it. CLK, PD, TRIM and COUNT are driven through 1 kOhm with 5 ns edges.

The sign-off corners are given in the following table.

| Corner  | Process | Supply | Temperature | Resistors and capacitors |
| ------- | ------- | -----: | ----------: | ------------------------ |
| tt      | tt      | 1.8 V  |        27 C | typical                  |
| ss_cold | ss      | 1.62 V |         0 C | high                     |
| ff_hot  | ff      | 1.98 V |        70 C | low                      |

## 4 Electrical characteristics

The analog figures come from ngspice on the transistors. Extracted core means pertif_core from
its extracted layout with coupling capacitance, with the followers (pertif_fvf) from their
schematics. The schematic rows are the followers' gain and phase margin and the dip of the
switched sequencer supply, which is simulated with pertif_pgate and the kit's cells of pertif_seq.
Rows from the extracted core and schematics simulate the whole IP. In those the sequencer runs as
its synthesised netlist in Icarus (wake time, output error and transimpedance at 100 kHz) or as
the kit's transistor cells (supply currents). The model row compares the real-number model with
an AC run of the extracted core and followers. The sequencer rows come from Icarus runs of the RTL
and its synthesised netlist, and from the stock OpenROAD flow with OpenSTA at the slow and fast
Liberty corners.

The sign-off run named below was made by .ci/run on a clean clone of that commit.

<!-- characteristics: generated by scripts/datasheet_table.tcl from build/signoff/pertif at ef8715e -->
The table gives the figures of the sign-off run in build/signoff/pertif (`signoff run
signoff/pertif.toml` at commit ef8715e). Minimum and maximum are taken over the three corners and
every code, temperature, ambient current and sample that the row runs, and typical is the median at
tt.

| Parameter                       | Conditions                                 | Ambient, nA | Min    | Typ    | Max    | Limit                 | Unit  | Source                        |
| ------------------------------- | ------------------------------------------ | ----------: | -----: | -----: | -----: | --------------------- | ----- | ----------------------------- |
| Centre frequency, trimmed       | code of the 27 C search, 0 to 70 C         |      0, 100 |  98.74 |  99.88 |  102.0 | 85 to 115             | kHz   | extracted core                |
| Peak transimpedance             | each code, untrimmed                       |      0, 100 |  101.1 |  101.5 |  101.9 | 96 to 104             | dBOhm | extracted core                |
| -3 dB bandwidth                 | each code, untrimmed                       |      0, 100 |  43.27 |  49.32 |  57.40 | 35 to 70              | kHz   | extracted core                |
| Bandwidth spread over the codes | largest against smallest                   |      0, 100 |  1.849 |  3.239 |  7.669 | at most 15            | %     | extracted core                |
| Trim span down                  | 1 - f0(code 0) / f0(code 8)                |      0, 100 |  50.45 |  50.74 |  53.23 | at least 25           | %     | extracted core                |
| Trim span up                    | f0(code 15) / f0(code 8) - 1               |      0, 100 |  26.62 |  27.35 |  28.09 | at least 25           | %     | extracted core                |
| Total harmonic distortion       | 50 nA peak at 100 kHz, trimmed             |      0, 100 | 0.5152 | 0.5323 | 0.5473 | at most 1             | %     | extracted core                |
| Output noise                    | 1 kHz to 1 MHz, .noise estimate            |           0 |  89.99 |  97.79 |  109.0 | at most 150 (stretch) | uVrms | extracted core                |
| Output noise, own goal          | 1 kHz to 1 MHz, .noise estimate            |           0 |  89.99 |  97.79 |  109.0 | at most 100           | uVrms | extracted core                |
| Transimpedance at 100 kHz       | whole IP woken by the sequencer            |      0, 100 |  101.3 |  101.5 |  101.7 | 96 to 104             | dBOhm | extracted core and schematics |
| Transimpedance at 100 kHz       | the same, tt only                          |      0, 100 |  101.5 |  101.5 |  101.5 | 96 to 104             | dBOhm | extracted core and schematics |
| Active supply current           | tt, code 8, READY high, reference excluded |           0 |  4.812 |  4.812 |  4.812 | at most 6             | uA    | extracted core and schematics |
| Power-down supply current       | PD high, clock running, reference off      |           0 | 0.1425 | 0.1705 | 0.2516 | at most 50            | nA    | extracted core and schematics |
| Wake time                       | PD falling to READY rising, COUNT = 24     |      0, 100 |  28.11 |  28.11 |  29.11 | at most 60            | us    | extracted core and schematics |
| Output error at READY           | against the settled baseline               |      0, 100 | 0.2399 | 0.2736 | 0.3037 | at most 2             | mV    | extracted core and schematics |
| Wake time, FAST boost           | the same, own row of 30 us                 |      0, 100 |  28.11 |  28.11 |  29.11 | at most 30            | us    | extracted core and schematics |
| Output error at READY, FAST     | the same, own row of 1 mV                  |      0, 100 | 0.2399 | 0.2736 | 0.3037 | at most 1             | mV    | extracted core and schematics |
| Output error after PRE          | core woken by sources, code 8, dark        |           0 | 0.2747 | 0.2747 | 0.9369 | at most 1             | mV    | extracted core                |
| Follower phase margin           | 2 pF load                                  |           0 |  65.29 |  67.52 |  69.66 | at least 45           | deg   | schematic                     |
| Follower gain at 100 kHz        | 2 pF load, input at the level of P         |           0 |  1.040 |  1.042 |  1.042 | at least 0.9          | V/V   | schematic                     |
| Follower shunt device VDS       | every code, in thermal voltages            |      0, 100 |  3.133 |  3.281 |  3.654 | at least 4            |       | extracted core and schematics |
| Bias start-up time              | VDDA ramp of 10 us, V(P) within 1 mV       |           0 |  10.94 |  16.64 |  32.28 | at most 60            | us    | extracted core                |
| Overdrive of M2 and M3          | codes 0, 8 and 15                          |           0 |  234.7 |  257.6 |  296.9 | at least 200          | mV    | extracted core                |
| Headroom of the gate-bias feed  | VDDA - VG, codes 0, 8 and 15               |           0 |  306.3 |  567.3 |  892.9 | at least 200          | mV    | extracted core                |
| Dip of the sequencer supply     | wake with the clock running                |           0 |  24.32 |  32.57 |  45.10 | at most 50            | mV    | schematic                     |
| Code picked by the search       | 10 mismatch samples at each corner         |           0 |      6 |      8 |     11 | 2 to 13               |       | extracted core                |
| Peak transimpedance             | tt, 20 mismatch samples                    |           0 |  101.0 |  101.5 |  101.7 | 96 to 104             | dBOhm | extracted core                |
| -3 dB bandwidth                 | tt, 20 mismatch samples                    |           0 |  47.68 |  49.35 |  52.35 | 35 to 70              | kHz   | extracted core                |
| Bandwidth spread                | tt, 20 mismatch samples                    |           0 |  2.363 |  5.005 |  9.281 | at most 15            | %     | extracted core                |
| Centre frequency, trimmed       | tt, 10 mismatch samples, 0 and 70 C        |           0 |  97.16 |  99.20 |  102.4 | 85 to 115             | kHz   | extracted core                |
| Model f0 against transistors    | codes 0, 8 and 15                          |           0 | 0.5570 | 0.7540 | 0.9830 | at most 3             | %     | model and extracted core      |
| Sequencer testbench failures    | COUNT 0 to 3, 16, 24, 48, 63, PD cases     |           0 |      0 |      0 |      0 | at most 0             |       | RTL in the model              |
| Unknown outputs after reset     | RTL and synthesised netlist                |           0 |      0 |      0 |      0 | at most 0             |       | RTL and gate netlist          |
| Sequencer route violations      | stock flow, sky130_fd_sc_hd                |           0 |      0 |      0 |      0 | at most 0             |       | routed sequencer              |
| Sequencer setup slack           | slow Liberty, 1 MHz, 5 % derate            |           0 |  797.1 |  797.1 |  797.1 | at least 0            | ns    | routed sequencer              |
| Sequencer hold slack            | slow Liberty, 5 % derate                   |           0 | 0.6493 | 0.6493 | 0.6493 | at least 0            | ns    | routed sequencer              |
| Sequencer setup slack           | fast Liberty, 1 MHz, 5 % derate            |           0 |  799.2 |  799.2 |  799.2 | at least 0            | ns    | routed sequencer              |
| Sequencer hold slack            | fast Liberty, 5 % derate                   |           0 | 0.2083 | 0.2083 | 0.2083 | at least 0            | ns    | routed sequencer              |

The run did not meet output_noise_goal (missed on the schematic), buffer_headroom (missed on the
schematic).
<!-- end characteristics -->

The figures below come from `make datasheet-figures` at commit f57c358, whose runs are in
build/signoff/ds.levels, ds.offset, ds.noise and ds.untrimmed. They simulate the extracted core
and the followers from their schematics.

### 4.1 Output level

The DC level of OUTP and OUTN is the input common mode of the ADC. It is one VGS of the follower's
input device below P and Q, so it rises with the trim code and the ambient current. The table gives
it at codes 0, 8 and 15 from the levels bench (review/datasheet.toml). OUTP and OUTN agree to
within 0.01 mV at every point without mismatch, so one value is given for both.

| Corner  | Ambient, nA | Code 0, mV | Code 8, mV | Code 15, mV |
| ------- | ----------: | ---------: | ---------: | ----------: |
| tt      |           0 |      84.85 |     148.39 |      169.97 |
| tt      |         100 |      90.84 |     149.71 |      170.77 |
| ss_cold |           0 |      73.74 |     131.85 |      151.62 |
| ss_cold |         100 |      79.73 |     133.17 |      152.43 |
| ff_hot  |           0 |     102.05 |     174.36 |      198.84 |
| ff_hot  |         100 |     108.06 |     175.68 |      199.64 |

### 4.2 Output offset

Over 20 fixed-seed mismatch samples at tt, code 8, the DC offset v(OUTP) - v(OUTN) spans -1.29 to
2.49 mV with a mean of 0.28 mV and a standard deviation of 1.22 mV, at 0 and at 100 nA of ambient
current alike (levels bench, row output_offset_mismatch of review/datasheet.toml). The offset
comes from the followers' input devices, since P and Q sit at the same DC level.

### 4.3 Input-referred noise

The input-referred noise is the output noise from 1 kHz to 1 MHz (row output_noise) divided by the
peak transimpedance at code 8, both from the same run of the noise bench. The noise is a .noise
estimate.

| Corner  | Output noise, uVrms | Peak transimpedance, dBOhm | Input-referred noise, nA rms |
| ------- | ------------------: | -------------------------: | ---------------------------: |
| tt      |               97.79 |                     101.54 |                        0.819 |
| ss_cold |               89.99 |                     101.80 |                        0.732 |
| ff_hot  |              109.01 |                     101.44 |                        0.924 |

### 4.4 Centre frequency before trim

Over 20 fixed-seed mismatch samples at ss_cold, f0 at code 8 before any trim spans 87.93 to
91.44 kHz with a standard deviation of 0.85 kHz (untrimmed bench, row f0_untrimmed_mismatch of
review/datasheet.toml). The trim must reach 100 kHz from every sample, which row
trim_code_mismatch checks at every corner.

## 5 Typical performance curves

`make datasheet` remakes the curves below from runs of its own.

<!-- curves: generated by scripts/datasheet_plots.tcl at f57c358 -->
![Transimpedance against frequency](datasheet_response.png)

Figure 1 gives the transimpedance at codes 0, 8 and 15 with no ambient current at tt (solid),
ss_cold (dashed) and ff_hot (dotted), from the response bench in build/signoff/ds.response at commit
f57c358, on the extracted core.

![Centre frequency against trim code](datasheet_f0_code.png)

Figure 2 gives f0 at 27 C against the trim code at the three corners with no ambient current, from
the trim sweep in build/signoff/ds.sweep at commit f57c358, on the extracted core.

![Trimmed centre frequency against temperature](datasheet_f0_temp.png)

Figure 3 gives the f0 of the code that the search at 27 C picks, from 0 to 70 C at the three corners
and at 0 and 100 nA of ambient current, from the same trim sweep, on the extracted core.

![Wake transient](datasheet_wake.png)

Figure 4 gives v(outp,outn), PRE and READY at tt with no ambient current and COUNT = 24, from PD
release to the end of the input burst, from the system bench in build/signoff/ds.system at commit
f57c358, on the extracted core with the other blocks from their schematics and the sequencer as
logic.
<!-- end curves -->

## 6 Application information

### 6.1 Trim

The centre frequency is trimmed once, at 27 C. The peak frequency of v(OUTP,OUTN)/i(IN) is
measured at each of the 16 codes, and the code nearest 100 kHz is kept on TRIM[3:0]. The code then
stays fixed over temperature and supply. The centre-frequency rows of section 4 and figure 3 are
taken in this way, with the search made at each corner and ambient current.

### 6.2 Choosing COUNT

COUNT[5:0] sets the length of the wake in clock cycles. While FAST is high the bias is boosted:
the IREF node is kicked, the trim DAC's gate line is pulled down with its low-pass shorted, and VG
is fed by three units into six diode strings. FAST falls at edge COUNT after the sequencer's
reset comes free, PRE three cycles later at edge COUNT + 3, and READY at edge COUNT + 4. The reset
comes free 0.5 us (ff_hot) to 1.4 us (ss_cold) after PD falls, so READY rises COUNT + 4 to
COUNT + 5.4 us after PD at 1 MHz, depending on the phase of PD. COUNT must be short enough for
READY within 30 us (row wake_ready_fast) and long enough for the bias to settle before FAST
falls.

The table gives the whole-circuit wake at each count of `make count-sweep` (commit ef8715e,
ss_cold, 0 nA, the code of the 27 C search, extracted core). PD falls 1.5 us before a rising clock
edge, so the reset comes free just ahead of an edge and the count runs its shortest time. The
error is the largest |v(OUTP,OUTN)| deviation from the settled baseline from READY until the
input burst, and the charge is drawn from VDDA and VDDD together from PD falling to READY.

| COUNT | Wake time, us | Error, mV | Charge, nC | Transimpedance, dBOhm |
| ----: | ------------: | --------: | ---------: | --------------------: |
|    16 |         20.51 |    192.83 |      0.082 |                101.79 |
|    17 |         21.51 |     98.18 |      0.089 |                101.75 |
|    18 |         22.51 |     43.76 |      0.096 |                101.73 |
|    19 |         23.51 |     20.72 |      0.102 |                101.71 |
|    20 |         24.51 |      7.56 |      0.109 |                101.70 |
|    21 |         25.51 |      1.46 |      0.115 |                101.70 |
|    22 |         26.51 |      0.14 |      0.122 |                101.70 |
|    23 |         27.51 |      0.14 |      0.128 |                101.69 |
|    24 |         28.51 |      0.24 |      0.135 |                101.69 |
|    25 |         29.51 |      0.29 |      0.141 |                101.69 |
|    26 |         30.51 |      0.28 |      0.147 |                101.70 |

The smallest count that keeps the error within 1 mV is 22. With PD falling just after an edge the
wake takes about one clock period longer than in the table, so 24 is the largest count that keeps
READY within 30 us at every phase. COUNT = 24 is recommended and is the count of every
whole-circuit figure in section 4; it keeps two cycles above the smallest working count. Of the
charge per wake in the table, VDDD gives 0.016 nC. The sequencer holds FAST and PRE for exactly
the programmed cycles and sets no floor on the count.

The table gives the charge per wake at COUNT = 24 from PD falling to READY rising, with PD falling
0.1 us before a rising clock edge, from the system bench of the sign-off run of section 4 (commit
ef8715e, extracted core, 0 and 100 nA alike to within 0.001 nC). The VDDD column, like the charge
of the count table above, leaves out the sequencer's own flip-flops, which run as logic in the
system bench and draw no current there. They draw current on every clock cycle of the count, so
the VDDD charge of the IP is larger than the column and grows with COUNT.

| Corner  | VDDA, nC | VDDD, nC | Total, nC |
| ------- | -------: | -------: | --------: |
| tt      |    0.149 |    0.015 |     0.165 |
| ss_cold |    0.122 |    0.016 |     0.139 |
| ff_hot  |    0.177 |    0.015 |     0.193 |

### 6.3 Power-down

PD high clamps P and Q to VSSA and pulls the bias lines off. It also switches off the sequencer
supply through the header in pertif_pgate, and READY falls at once whatever the state of the
sequencer. The ambient photocurrent then flows to ground through the clamp, and the clock may keep
running. A PD pulse while the IP is awake resets the sequencer, even when the pulse is shorter
than a clock period, so it costs a whole wake. READY comes back COUNT + 4 clock cycles after PD
falls again: 52.5 us at COUNT = 48 after PD was raised 20 us into a count and released again, at
each corner (review run pd_midcount, extracted core with the sequencer's transistor cells). The
sequencer testbench checks the same behaviour on the RTL for a pulse shorter than a clock period
(row sequencer_bench).

## 7 Trim sweep

`make trim-sweep` simulates every trim code at 0, 27 and 70 C at the three corners and at 0 and
100 nA of ambient current, and records each point in doc/trim_sweep.md, failures included.

<!-- trim sweep: generated by scripts/trim_table.tcl from build/signoff/ds.sweep at f57c358 -->
The sweep of 2026-12-26 at commit f57c358, recorded in doc/trim_sweep.md, has 288 points, none of
which failed, and with the code of the 27 C search f0 stays within 98.92 to 102.1 kHz from 0 to 70 C
at every corner and ambient current.
<!-- end trim sweep -->

## 8 Real-number model

rtl/pertif_model.sv is a real-number SystemVerilog model of the whole IP for chip simulations in
Icarus. It carries the band-pass response of the core and its followers, the ambient current,
power-down and the wake timing, with the sequencer RTL inside it. Its parameters come from block
simulations at one corner that the model bench (`model`) makes and writes to a file, and its f0,
peak and bandwidth are measured from its own simulated response. Row model_f0 in section 4
compares its f0 with the transistors' at codes 0, 8 and 15. The model's ports, equations,
parameters and limits are described in doc/model.md.

## 9 Wake-up sequencer

pertif_seq (rtl/pertif_seq.sv) synchronises PD in two flip-flops, holds PRE for COUNT cycles and
raises READY one cycle later. FAST, the boost phase of the wake, falls three cycles before PRE,
so that PRE alone holds P and Q for the last three cycles. The sequencer is synthesised to
sky130_fd_sc_hd for the whole-circuit runs and taken through the stock OpenROAD flow by
scripts/flow_seq.tcl, whose route violations and slacks are the sequencer rows of section 4. Its
registers, timing and verification are described in doc/sequencer.md.

