# PERTIF design notes

Each entry is a failure met during design: what failed, its cause and the fix. Figures name the
run that gave them and come from the schematic unless they say otherwise.

## 1 Triode devices longer than the model bins

A gate-bias diode of W = 0.5 um and L = 60 um stopped ngspice with "could not find a valid
modelname". The nfet_01v8 bins end near L = 20 um. M2, M3 and the diode are therefore strings of
four 0.5/15 devices in series, which act as one 0.5/60 device in triode and close to it in
saturation.

## 2 Output conductance of M1 widens the band with the code

At L = 2 um, M1 (W/L = 250) has a drain conductance of 0.13 uS at 0.6 uA and 1.0 uS at 5.2 uA
(scratch operating-point run, tt). It loads P and adds gds1 Cb / (C1 Cb) to the bandwidth, about
9 % of spread over the codes by hand. M1 is W = 500, L = 4 (W/L = 125), which gives 0.08 to
0.65 uS with the same gm (73 uS at 3 uA) and an inversion coefficient near 0.04 at code 8.

## 3 Centre frequency below 100 kHz at the mid code

With C1 of 20 and C2 of 19 MIM units and ideal bias currents, f0 at code 8 was 89 kHz with a
47 kHz bandwidth (scratch AC run, tt). Peak and bandwidth both hold with C1 and Cb scaled
together, so both arrays were cut to 17 and 16 units, which gives 102 kHz and 54 kHz.

## 4 Measurement vectors lost between analyses

In the ac bench, the f0 of codes 0, 8 and 15 was kept in vectors made with `let`. Each `ac` run
starts a new plot, and the vectors stayed behind in the plot that made them, so the span lines
failed with "RHS invalid". The bench keeps such values in control-language variables (`set`).

## 5 ngspice's own measure lines read as figures

The trim search read every line of the form "name = value" and stopped at
"f0 = 4.70e+04 with= 1.01e+02", which `meas` itself prints. The command benches now read only the
figure names they ask for, and fail if one of them is missing or not a number.

## 6 A wide PMOS unit carries less current than the same width in narrow units

A single pfet_01v8 of W = 3 um, L = 16 um, meant as three 1 um bias units, gave 182 nA where
three separate W = 1 um devices gave 299 nA (scratch operating-point run, tt). The two widths
fall in different model bins. Every current unit is now a separate identical device, repeated as
an instance array, and each leg's current is a whole number of units.

## 7 The bias lines did not wake

With current units of W = 1 um, L = 16 um, the VBP gate line carried about 23 pF of gate
capacitance and was charged by 100 nA. After PD fell the lines took more than 200 us to settle,
and the active supply current read 0.31 uA at 30 to 40 us (idd bench, tt, schematic). The units
are now W = 0.42 um, L = 4 um, at 100 nA each, which cuts the gate area by a factor of 9, and the
VBP diode branch carries 300 nA. The lines now settle 4 to 6 us after PD falls (idd deck, tt,
v(xdut.xcore.vbp) probed).

## 8 Output noise rose with the smaller units

The short units of note 7 have more 1/f noise per unit of current than the long ones. The
integrated output noise rose from 113 uVrms to 292 uVrms (noise bench, tt, schematic), over the
150 uVrms stretch row. The mirror that makes I1 from 100 nA multiplies its front devices' noise
(design review DR-8). The planned fix, a gate-line low-pass that is shorted during PRE, is not
built yet and stands in the pending list.

## 9 READY pulsed at reset release

In the system bench, READY went high for 0.6 us at 10.9 us, just after the sequencer reset was
released, and the wake time read 0.89 us at iamb = 100 nA (system bench, tt, schematic). The
same deck run by hand with a 5 ns maximum step showed no pulse, and with a 20 ns maximum step
showed it again: a flip-flop's internal node stepped over its switching point. The whole-circuit
transients (system, idd, pd_midcount) now take a 5 ns maximum step.

## 10 Replica ratio

The gate bias replica is set by the copy legs of the trim DAC, which give I1/9 (3-unit series
stacks, ratio 9.4 by simulation). M1 was resized to W = 540 um in 54 fingers and the replica to
W = 60 um in 6 fingers, so that their width ratio is the same 9.

## 11 The sequencer miscounted

The first whole sign-off run (`signoff run signoff/pertif.toml`, schematic) passed the system
bench at tt, but at ss_cold READY rose 82 us after PD fell and the tone read 48.2 dBOhm, since PRE
was still high during the burst; at ff_hot READY never rose. Runs of pertif_seq alone at tt, with
CLK straight from the 5 ns source, counted 0, 1, 0, 3, 4, 7, 0 instead of 0 to 48. Two causes were
found. First, the ten flip-flop clock pins took the 5 ns edges directly. Second, ngspice flipped
latch nodes of the kit's flip-flops in steps of about 0.4 ns during a clock edge, with the
flip-flop's own clock input still low: the count changed with reltol, abstol, trtol and the
integration method, so the solver, not the circuit, chose the state. The fixes: pertif_pgate now
buffers CLK on the switched supply VDDS (two inverters, CLKS drives the sequencer), and the CLK
source of every whole-circuit bench carries PWL points every 0.25 ns for 10 ns from each edge, on
the same 5 ns ramps, so that ngspice steps finely there. With both, pertif_seq with pertif_pgate
counted 0 to 48 and raised READY about 52 us after PD fell at tt, ss_cold and ff_hot (runs by
hand, 5 ns maximum step, schematic). The same runs showed VDDS dipping by 130 to 230 mV at the
clock edges through the 1 kOhm header; that is left as it is in this cut and stands in the pending
list (`vdds_droop`).

## 12 No operating point for the distortion bench at ss_cold

In the first whole sign-off run, the thd bench at ss_cold with 100 nA of ambient current stopped
before its transient: gmin and source stepping failed at reltol = 1e-5, with the IREF node at
50 V in the last iteration (thd bench, schematic). The same deck found its operating point with
reltol = 1e-4, through gmin stepping. At tt and 100 nA the THD read 0.584816 % with either
tolerance (runs of the thd deck by hand, schematic), so the bench now runs at reltol = 1e-4 and
keeps abstol = 1e-15 and vntol = 1e-8. The bias may still have a hard-to-find operating point
at the slow corner; its start-up bench from a cold supply is in the pending list
(`bias_startup`).

## 13 The reference diode set the output noise

The first-cut bias gave 291.6 uVrms of output noise from 1 kHz to 1 MHz (noise bench, tt,
schematic), 87 % of the noise power from pertif_bias and 235.9 uVrms from the reference diode
xbias.xmn1 alone. Its 0.42/4 units ran at 0.1 V (NMOS) and 0.15 V (PMOS) of overdrive, and the
mirror carried their current noise into I1 with a gain of about 30. The fix has three parts. The
current units are 0.42/16 devices: the PMOS unit runs at 0.35 V of overdrive, the NMOS unit is two
of them in series at 0.3 V. A low-pass on the DAC gate line, twenty 0.42/16 NMOS in triode and
5 pF of MIM to VDDA, has its corner at 3.2 kHz at tt, 2.9 kHz at ss_cold and 3.2 kHz at ff_hot
(AC injection into the diode node, schematic). A switch shorts the resistor while PRE is high.
The output noise is now 105.8 uVrms at tt, 97.1 at ss_cold and 118.2 at ff_hot (noise bench,
schematic). The bias gives 10.8 uVrms of it and the DAC 15.8 at tt; the two followers' input and
shunt devices (49.7, 47.9, 34.4 and 33.8 uVrms) and M1 (40.1) lead.

## 14 The NMOS model fails at VDS = 0 for long devices at the ss corner

A first NMOS unit of 0.42/20 stopped the operating point of the bias at ss_cold: gmin and source
stepping failed. A lone nfet_01v8 of W = 0.42 um with its drain and source both at 0 V has no
operating point at the ss corner for L of 19.5 um and more, at 0, 27 and 70 C; L of 19 um and
less, and every PMOS tried, converge (scratch operating-point runs). The unit was shortened to
L = 16 um, and the longer NMOS unit is two of them in series.

## 15 The DAC cascodes left the units in triode

With the 0.35 V units, the first DAC cascodes (W/L 0.5/1 per 100 nA, VT about 1.1 V with their
body on VDDA) left the units 0.27 V at tt against a saturation voltage of 0.30 V. Their output
conductance then passed the ripple of the cascode line into I1: 180 of the 285 nA/V of
input-referred ripple came from that line (psrr deck with ideal 1 nF capacitors placed in turn,
tt, schematic). The cascode unit is now 1/0.25 per Iu, whose VT is 0.2 V lower, and the cascode
line comes from two PMOS units in series. The units keep 0.50 V at tt, 0.43 at ss_cold and 0.59
at ff_hot, about 0.13 V above saturation at ss_cold.

## 16 The low-pass resistor's channel loaded the gate line to VSSA

With the twenty resistor devices' bodies on VSSA, the gate line followed VDDA only to 2.9 % at
100 kHz: the channel's capacitance to the substrate, about 0.1 pF, stood against the line's
capacitance to VDDA. The devices now sit in their own p-well on the diode node, which follows
VDDA, and the line follows VDDA to 0.85 % (psrr deck, tt, schematic). What remains is mostly the
80 fF of estimated wire load to VSSA against about 9 pF to VDDA.

## 17 The wake boost kicked the reference line at release

To slew the gate line and its 5 pF within the precharge, six more NMOS units pull and six more
PMOS diode units take the current while PRE is high, at the same current density. With their
drains switched, the NMOS units fell from saturation into triode when PRE fell, drew their gate
charge from IREF and pulled it down by 20 mV; the diode node rose by 38 mV and the filtered line
by 0.9 mV. The output moved by 0.33 to 0.56 mV after READY (core and followers, PD released at
10 us, PRE released at 61.5 us, tt, ss_cold and ff_hot, schematic). The boost now switches the
units' gates (to IREF and the diode node while PRE, to VSSA and VDDA after it), and the PMOS
units' drains join the diode's cascode source, so they see the diode's drain voltage. The same
runs read 0.09 to 0.21 mV, as the first cut did (0.11 to 0.22 mV).

## 18 The gate-bias diode current set the spread of the centre frequency

With the new DAC units the untrimmed f0 at code 8 still spread from 81.4 to 93.9 kHz over 20
mismatch samples at ss_cold (scratch runs of the core and followers, seeds 1 to 20). The PMOS
unit feeding the gate-bias diode was still a 0.42/4 unit on its own line, and its current moved
by up to 23 %, which moved VG - V(P) by 33 mV and gm of M2 and M3 by 13 %. The feed and the sink
of pertif_gbias are now the bias's own units on the DAC gate line and IREF, and the spread fell
to 84.4 to 92.6 kHz. The rest came from the NMOS mirror: I1 spread by 3.6 % (one sigma) with
single 0.42/16 NMOS units and by 1.6 % with the two-device NMOS unit, and f0 at code 8 then spread
from 87.0 to 90.3 kHz, every sample trimming to code 11 (same runs).

## 19 The followers' X node needs thousands of Newton iterations

With the new bias the decks still start gmin stepping on some operating points (ac bench: 11 of
16 codes at tt, 3 at ss_cold, 2 at ff_hot; every one completes, none reaches source stepping),
against every code at ss_cold in the first cut, with gmin and source stepping failing on 20 and 7
of them. The bias alone, and bias, DAC, biquad and gate bias together, converge in 14 to 62
iterations at the three corners and 0, 27 and 70 C. One pertif_fvf with ideal bias voltages needs
5238 iterations at tt and 27 C from the zero starting point, and 13 with a nodeset on its X node
(scratch operating-point runs, schematic). The remaining stepping comes from that node.

## 20 The gate line settles only while PRE is high

The low-pass makes the DAC gate line slow outside the precharge: once PRE falls, the resistor
carries at most about 65 nA into 9 pF, and the line needs several hundred microseconds to come
down from VDDA. Inside the precharge the line and I1 settle first: with PD released at 10 us and
PRE held to 61.5 us, V(P) is within 1 mV of its final value 28 us after the release at tt and
35 us after it at ss_cold (core and followers, code 8, schematic). COUNT must therefore be 40 or
more. The idd deck releases PRE after about 4 us (COUNT = 0); it then read 0.93 uA at 30 to
40 us (idd bench, tt, schematic) because the DAC was still off. The same deck with COUNT = 48 and
the window at 80 to 90 us reads 4.79 uA, 4.63 on VDDA and 0.16 on VDDD (scratch copy of the
idd deck, tt, schematic).

## 21 The bias needs no start-up device

The first cut derived its NMOS cascode line from the PMOS line and needed a start-up device to
leave the state with no current. The new bias has no such loop: IREF flows into a diode, and
every other branch is an NMOS copy of it pulling a PMOS diode or stack from VDDA, so no state
without current exists and the start-up device was removed. With VDDA and VDDD ramped from 0 in
10 us, PD low, code 8 and COUNT = 48, V(P) stays within 1 mV of its final value from 26.7 us after
the end of the ramp at ss_cold and from 13.3 us at ff_hot (whole circuit, scratch deck,
schematic). At tt the same deck raised READY 9.5 us after the start of the ramp, so PRE fell
before the gate line had come down, and V(P) settled only 115 us after the end of the ramp. The
start-up therefore meets 60 us only when the sequencer holds PRE for its count after power-up.

## 22 The planted fault on the triode bodies is no longer caught

The gate-bias feed is now the 0.42/16 PMOS unit, whose saturation voltage is about 0.29 V at
ss_cold, and it keeps 306.5 mV there (gbias bench, ss_cold, schematic). With the planted fault
triode_bodies_on_vssa applied, VG rises by about 90 mV, the feed goes into triode and carries
less current, which holds VG back: VDDA - VG reads 214.1 mV at ss_cold and the row
diode_feed_headroom (at least 200 mV) passes, as do triode_overdrive (217.1 mV) and every row of
the ac bench at ss_cold (gbias bench at the three corners and ac bench at ss_cold with the patch
applied, schematic). A limit near the feed's saturation voltage, about 300 mV, would catch the
fault and still pass the design; the row and the fault are not changed here.
