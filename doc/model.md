# PERTIF real-number model

## 1 Design

rtl/pertif_model.sv is a real-number SystemVerilog model of the whole IP for chip simulations in
Icarus (`iverilog -g2012`). It carries the band-pass response of the core with its buffers, the
ambient photocurrent, power-down and the wake-up timing. The biquad is the second transimpedance
core of New Analog Filter Design Possibilities with MOSFET-C Technique, Section 3.2, with the
non-ideal terms of its Section 3.2.1 that move the response of this design: the output
conductance gds1 of M1 and the coupling between P and Q. The model contains the sequencer RTL
(rtl/pertif_seq.sv) unchanged, so its wake timing is that of the logic itself.

Every parameter comes from a file that the model reads at time 0 and that the model bench writes
from block simulations at one corner (section 4). The model stops with an error where the file
is missing, where a parameter is missing, unknown, given twice or not a number, and where a
per-code parameter has fewer than 16 values. It has no supply or reference pins and holds the
corner and ambient current of its file.

## 2 Ports

The model's ports follow the signal pins of the assembly `pertif`, with FAST beside them.

| Port | Type | Function |
|---|---|---|
| in | input real | current into IN, in A, ambient plus signal |
| trim[3:0] | input logic | centre-frequency code, 0 to 15 |
| count[5:0] | input logic | precharge length in clock cycles |
| clk | input logic | 1 MHz clock |
| pd | input logic | power-down, high asleep; an unknown level counts as asleep |
| fast | output logic | bias boost of the wake, high asleep and until three cycles before PRE falls |
| ready | output logic | high once the output is valid |
| outp, outn | output real | buffered P and Q, in V |

FAST is no pin of the assembly, where it runs from pertif_pgate to the core. The model gives it
out so that a chip testbench can see when the boost phase ends. The internal signal `pre` (precharge) and the sequencer's reset `rst_n` can be probed by
testbenches. The parameter file is named by the plusarg `+pertif_params=PATH`.

## 3 Equations

The state is the deviation of P and Q from their operating point. With the bench photodiode
(Cph, Rph) at P and the input admittance of one follower (Cin, Gin) at each node, the node
equations are

    (c1 + Cph + Cin) dvP/dt - c_pq dvQ/dt + (g_gamma + gds1 + 1/Rph + Gin) vP + (gm1 - g_gamma) vQ = in - ambient
    -c_qp dvP/dt + (cb + Cin) dvQ/dt - g_gamma vP + (g_gamma + g_q + Gin) vQ = 0

With c_pq, c_qp, gds1, g_q and the loads at zero this is the biquad of the architecture, whose
centre frequency is sqrt(gm1 g_gamma / (c1 cb)) / 2 pi. The equations are integrated by the
trapezoidal rule at a fixed step (time_step, 20 ns), which is A-stable and keeps peak and
bandwidth, and only warps frequency by (w h)^2 / 12, 0.03 % at 100 kHz. Each parameter of the
core is taken at the trim code on the pin, so a code change moves the response at once and the
state carries on.

The outputs follow the two nodes through the gain of the followers and cannot fall below VSSA:

    outp = max(0, buffer_level + buffer_gain (level + vP - buffer_input))

and the same for outn with vQ. A DC input current shifts P and Q together by about
in / (gm1 + gds1), so the ambient photocurrent appears as a common-mode shift of P and Q. g_q
and the followers' input conductance leave about 2 % of that shift between them.

## 4 Parameters

The model bench (`benches/model.tcl`, bench `model` in signoff/pertif.toml) derives each
parameter at the corner from the blocks, with pertif_core from its extracted layout and
pertif_fvf, pertif_pgate and pertif_seq from their schematics. The table below lists them.

| Parameter | Unit | Per code | Source |
|---|---|---|---|
| level | V | yes | V(P) = V(Q) at the operating point of pertif_core, ambient current of the run |
| gm1 | S | yes | Re(Y12 - Y21) of the core's admittance matrix at P and Q, 100 kHz |
| g_gamma | S | yes | -Re(Y21) |
| gds1 | S | yes | Re(Y11) - g_gamma |
| g_q | S | yes | Re(Y22) - g_gamma |
| c1 | F | yes | Im(Y11) / w |
| cb | F | yes | Im(Y22) / w |
| c_pq | F | yes | -Im(Y12) / w, coupling from Q into the equation of P |
| c_qp | F | yes | -Im(Y21) / w, coupling from P into the equation of Q |
| buffer_gain | V/V | no | \|v(OUT) / v(IN)\| of pertif_fvf at 100 kHz, input at V(P) of code 8, 2 pF load |
| buffer_cin, buffer_gin | F, S | no | input admittance of the same run |
| buffer_input, buffer_level | V | no | input and output of the follower at that operating point |
| reset_delay | s | no | PD falling to RSTN rising through half of VDDD, pertif_pgate with pertif_seq as its load, clock held low |
| photodiode_c, photodiode_r | F, Ohm | no | the bench photodiode, read from the stimulus of the transistor benches |
| ambient | A | no | ambient current of the run (SIGNOFF_IAMB, none for row model_f0) |
| time_step | s | no | integration step, 20 ns |

Yij is the current into node i per volt at node j, with the other node held at its operating
point by a source. The matrix is taken at one frequency, 100 kHz, for every code (design note
46). The two couplings differ by a factor of 9 to 23, and the model needs both (design note 45).

The parameters at codes 0, 8 and 15 at the three corners are given in the table below, from the
runs of section 6.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| gm1, uS | 15.3, 73.1, 122.2 | 15.3, 72.5, 121.0 | 15.3, 73.4, 123.1 |
| g_gamma, uS | 4.38, 4.36, 4.36 | 4.22, 4.19, 4.17 | 4.47, 4.44, 4.44 |
| gds1, uS | 0.31, 0.63, 0.86 | 0.30, 0.61, 0.85 | 0.32, 0.66, 0.90 |
| g_q, uS | 0.23, 0.25, 0.25 | 0.22, 0.25, 0.25 | 0.23, 0.26, 0.25 |
| c1, pF | 23.5, 23.6, 23.7 | 26.2, 26.3, 26.3 | 21.0, 21.1, 21.1 |
| cb, pF | 29.7, 30.9, 31.3 | 32.3, 33.5, 33.9 | 27.3, 28.5, 28.9 |
| c_pq, pF | 2.22, 2.68, 2.85 | 2.25, 2.71, 2.87 | 2.18, 2.65, 2.82 |
| c_qp, pF | 0.24, 0.17, 0.12 | 0.26, 0.16, 0.15 | 0.25, 0.15, 0.13 |
| level, V | 0.379, 0.443, 0.465 | 0.424, 0.483, 0.503 | 0.317, 0.390, 0.415 |
| buffer_gain | 1.031 | 1.036 | 1.024 |
| buffer_cin, pF | 0.358 | 0.339 | 0.382 |
| buffer_gin, uS | -0.159 | -0.170 | -0.149 |
| reset_delay, us | 0.784 | 1.385 | 0.497 |

The input conductance of the follower is negative near 100 kHz, where its gain peaks slightly
above 1.

## 5 Power-down and wake-up

While PD is high, P and Q are held at VSSA, outp and outn are 0 V, ready is low and pre and fast
are high, whatever the sequencer's state, as pertif_pgate and pertif_pdsw do. The sequencer's reset is
asserted as soon as PD rises and released reset_delay after PD falls. A release still pending
when PD rises again is dropped, so a pulse on PD costs a whole wake. The wake then runs in the
sequencer RTL, clocked by clk.

The wake timeline is given in the table below, counting the rising clock edges from the reset
release (edge 1 is the first rising edge after it).

| Event | Time |
|---|---|
| reset released | reset_delay after PD falls |
| FAST falls | edge COUNT, and edge 3 where COUNT is below 3 |
| PRE falls | edge COUNT + 3 |
| READY rises | edge COUNT + 4 |

While pre is high, P and Q are shorted: the two nodes merge into one whose charge is kept, and
the difference stays at zero. The common mode then settles with a time constant of about
(c1 + cb) / gm1. FAST only times the boost of the bias, which the model does not carry, so it
changes nothing in the response. The model does not carry the slower charging of P from VSSA by the trim DAC
(about 10 us in the transistors), which ends well inside a count of 40 or more.

## 6 Agreement with the transistors

The model bench wakes the model with COUNT = 0, waits 200 us, and drives a raised-cosine current
pulse of 50 nA and 2 us into IN. The magnitude of the DFT of outp - outn over the DFT of the input
current, from 20 to 500 kHz at 200 points a decade, gives the model's f0, peak and -3 dB
bandwidth; f0 and peak come from a parabola through the highest point and its neighbours. The
transistor figures come from an AC run of pertif_core, the two followers with their 2 pF loads
and the bench photodiode at the same codes and corner temperature, measured by the same code.
The row model_f0 takes the largest |model f0 / transistor f0 - 1| over codes 0, 8 and 15.

The figures below come from `signoff sim signoff/pertif.toml model --corner CORNER -j 2` on
revision 7043b72 (runs build/signoff/model.tt, model.ss_cold and model.ff_hot), with pertif_core
from its extracted layout. The model figures are from the model, the transistor figures from
ngspice.

| Figure | Code | tt model | tt transistors | ss_cold model | ss_cold transistors | ff_hot model | ff_hot transistors |
|---|---|---|---|---|---|---|---|
| f0, kHz | 0 | 44.61 | 44.56 | 40.09 | 40.00 | 49.26 | 49.28 |
| f0, kHz | 8 | 94.74 | 95.27 | 85.07 | 85.43 | 104.40 | 105.11 |
| f0, kHz | 15 | 121.60 | 122.41 | 108.94 | 109.51 | 134.05 | 135.14 |
| peak, dBOhm | 0 | 101.53 | 101.12 | 101.87 | 101.41 | 101.29 | 100.95 |
| peak, dBOhm | 8 | 101.16 | 101.20 | 101.55 | 101.49 | 101.00 | 101.04 |
| peak, dBOhm | 15 | 100.94 | 101.16 | 101.24 | 101.45 | 100.68 | 101.01 |
| bandwidth, kHz | 0 | 47.34 | 49.16 | 41.88 | 43.32 | 52.83 | 55.02 |
| bandwidth, kHz | 8 | 49.27 | 50.13 | 43.38 | 44.07 | 54.54 | 56.07 |
| bandwidth, kHz | 15 | 50.55 | 51.19 | 44.94 | 44.98 | 56.57 | 57.21 |

The row results are given in the table below.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| model_f0, % | at most 3 | 0.664 (code 15) | 0.515 (code 15) | 0.801 (code 15) |
| buffer_gain, V/V | at least 0.9 | 1.031 | 1.036 | 1.024 |

With the planted fault fvf_body_on_vssa applied to a scratch copy of the same revision, the
row buffer_gain reads 0.829 at tt, 0.836 at ss_cold and 0.820 at ff_hot and fails at every
corner, and model_f0 stays met at 1.08, 1.20 and 0.98 % (design note 48).

The bench took 33 to 38 s a corner on one core of a loaded machine, and 49 to 52 s with the
sign-off command around it. At tt the core at 16 codes and the power gate with the sequencer's
cells took about 12 s each, and the follower, the filter AC and the model with its DFT 3 to 5 s
each.

At code 0 the model's peak is 0.3 to 0.5 dB above the transistors' and its bandwidth 3 to 4 %
narrower, and at codes 8 and 15 its f0 is 0.4 to 0.8 % low. The model keeps the follower's gain
and input admittance at their 100 kHz values, while the follower's gain rises from 0.995 at
40 kHz to 1.03 at 100 kHz (scratch AC run of the follower, tt, code 8). That accounts for about
0.3 dB of the peak at code 0; the rest of these differences is not traced.

## 7 Limits

The model is linear about the operating point of its corner. It does not carry the distortion of
M1, M2 and M3, noise, supply ripple, the change of gm1 with the ambient current (the
parameters hold at the ambient current of their run), or the temperature and supply of any other
corner than that of its file. The outputs only clamp at VSSA.

## 8 Sequencer testbench

benches/seq/pertif_seq_tb.sv is the self-checking testbench of the sequencer around the model,
with top module pertif_seq_tb and a 1 MHz clock. It reads the parameter file
tests/cases/pertif_model_logic.params, a test input of round values near the design targets
that is no corner's figures, and ends with the one line `failures = N`. Its cases are listed in
the table below.

| Case | Checks |
|---|---|
| wake at COUNT = 0, 1, 2, 3, 16, 24, 48 and 63 | reset held for reset_delay, FAST falls exactly at edge COUNT (edge 3 for a COUNT below 3), PRE exactly at edge COUNT + 3, READY rises exactly at edge COUNT + 4, outputs released once awake |
| PD raised 20 cycles into a count of 48, then released | READY low, PRE and FAST high and outputs at 0 V at once and for 60 cycles, then a full wake |
| PD pulse of 0.4 us at edge 25 of a count of 24, after FAST fell and before PRE falls | FAST and PRE high, READY low and outputs at 0 V at once, then a full wake |
| PD pulse of 0.4 us while awake | READY low, PRE and FAST high and outputs at 0 V at once, then a full wake |
| clock stopped for 30 us in sleep, restarted, then PD released | still asleep with the clock stopped, then a full wake |
| PD released with the clock stopped | reset free, READY low, PRE and FAST high until the clock runs, then a full wake counted from the first edge |

Run as `iverilog -g2012 rtl/pertif_seq.sv rtl/pertif_model.sv benches/seq/pertif_seq_tb.sv` and
`vvp` with `+pertif_params=tests/cases/pertif_model_logic.params`, it reports `failures = 0`. With
the count compared one bit short (`cycles[4:0] == count[4:0]`) in a scratch copy of the RTL, it
reports 123 failures, from the wakes at COUNT = 48 and 63 and the cases that follow them. FAST
falling one edge late or early (`+ 7'd4` or `+ 7'd2` in place of `+ 7'd3` in a scratch copy)
gives 18 and 20 failures. tests/model.test checks the model's own FAST, PRE and READY edges at
COUNT = 1, 2 and 24 and FAST forced high by PD with the stand-in tests/cases/model_wake_tb.sv.
