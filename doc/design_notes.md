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

## 13 Devices generated empty

The first layout runs wrote every nfet_01v8 cell with its parameters and no geometry, and Magic's
DRC of the M1 row reported only the script's own wires (make layout, Magic DRC). The layout
script had a procedure named `snap`, which replaced Magic's own command of that name, and the
kit's device generator calls it. The drawing procedures now have names that Magic does not use
(`on_grid`, `paint_rect`, `draw_via`, `place_device`).

## 14 Notches at the gate bar of the M1 row

The first M1 row had four met1.1 errors (Magic DRC of pertif_filter) beside the outer strips of
the dummies, where a strip's metal1 extension ended 0.04 um inside the gate bar and left a notch
narrower than 0.14 um. The strips tied to the gate bar now run over its full height. Note that
with gate contacts at the bottom only (topc 0) the kit centres the device's box and not its
diffusion, so the diffusion of M1 and MR sits 0.155 um above the cell origin; the row is placed
by its diffusion.

## 15 Capacitor plates too close to the P vias

The metal3 of the via stacks from M1's P bar to the lower P channel lay 0.6 um from the first
row of MIM top plates, against 1.34 um (capm.11), and the channel came within 0.26 um of the
units' own metal4 bottom-plate strips (met4.2), 23 errors in all (Magic DRC of pertif_filter).
The array now starts 1.4 um above the P bar.

## 16 Open P connections in the first extraction

`signoff extract` of pertif_filter found nine C1 units and the 14 drains of M1's right half on
nets of their own. The lower C1 row's metal4 stubs stopped short of the P channel after the
array was moved up, and the P bar ended at the right half's first drain instead of its last.
Both now come from the geometry that they join, and the extraction matches the schematic.

## 17 A via that the kit's procedure refused

LVS of pertif_filter left the source and n-well of MP on a net of their own. The via from MP's
ring to the VDDA strap had a centre off the 5 nm grid, so its 0.26 um cut rounded to 0.255 um,
and the kit's via procedure drew nothing (it prints "Via1 width must be at least 0.26um" and goes
on). DRC was clean. Via centres are now put on the grid before the cut is drawn.

## 18 Unused gate contacts under the metal1 minimum area

The top gate contacts of the power-down switches, which carry no wire, are 0.29 by 0.23 um of
metal1 and failed met1.6 (nine errors, Magic DRC of pertif_pdsw). Each now has 0.4 by 0.3 um of
metal1.

## 19 P-to-Q coupling of the drawn core

The first complete extraction gave 78.1 fF between P and Q (`signoff extract`, pertif_core as
drawn so far, parasitics c), against the 20 fF estimate of the schematic (design review R-2).
The facing plate edges of the C1 and C2 rows gave 16 fF, and VSSA shields in metal4 between those
rows bring them to about 1 fF. M1 alone gives 51.8 fF, of which 44 fF is the extracted fringe
between each drain diffusion and the gate beside it, 1.64 fF for each drain strip of the kit's
own device (scratch extraction of one 10/4 device with two fingers), so it follows M1's width
and not its wiring. Taking P out of each drain on metal2 instead of metal1 raised the row to
67 fF and was dropped. Moving the P bar 1 um further from the gate ends and keeping the drain
strips at the kit's width brought the core to 54.8 fF: 44 fF of M1's drain fringe and 10.8 fF
of wiring. The same extraction gives 1.15 pF from P to VSSA and 1.27 pF from Q to VSSA beyond
the MIM devices, mostly the fringe of the metal4 top plates over the VSSA metal3 plane, against
the 30 fF wire loads of the schematic. The filter rows have not been run on the extracted core.

## 20 The count depended on the time step

With the bench clock as a plain 5 ns trapezoid, pertif_pgate with pertif_seq miscounted at every
corner, and the whole circuit at ss_cold with COUNT = 24 dropped PRE 1.6 us after PD release even
with the PWL clock points of note 11. Scratch runs of pertif_pgate with pertif_seq (tt, COUNT = 4,
PD released at 2 us, 5 ns maximum step, plain trapezoid, schematic) showed the mechanism: CLKS
rose from 0 to 1.36 V within one accepted step of 1.1 ns, and the counter flip-flops changed
state inside that same step. The count read 0, 1, 2, 2, 3, 4 and PRE fell a cycle late. With the
flip-flops clocked from the 5 ns source and VDDS tied to VDDD, pd_meta went high again with PD low,
under trapezoidal and under gear integration alike. The kit's cell netlists carry no junction
areas, so a latch node holds only overlap and gate charge, and in one long step the Newton
iteration settles the latch in either state without the truncation-error check seeing it.

The PWL points cover the clock edges but not the reset release, which is asynchronous. At ss_cold
with PD released at 10 us, RSTN rose at 11.59 us over two 5 ns steps (scratch run, pgate and
sequencer, PWL clock), which is the moment of the false wake in the whole circuit. The release
came 90 ns after a clock edge, far outside the flip-flops' recovery and removal windows, so the
circuit has no cause to change state there. The miscount is the simulator's.

The system bench now runs the sequencer as logic: the synthesised gate-level netlist with the
kit's Verilog cell models in Icarus, through ngspice's d_cosim, behind bridges at half of VDDD and
1 kOhm on each output. pertif_pgate, its clock buffer and every analog block stay transistors.
The kit's flip-flop cells still run where their current is measured (idd, pd) and in the vdds
bench. The system figures did not move from the first cut (system bench, schematic, 6.5 to
7.5 min a run):

| Corner | iamb | ready_us | settle_mv | tone_dbohm |
|---|---|---|---|---|
| tt | 0 | 52.51 | 0.159 | 101.04 |
| tt | 100 nA | 52.51 | 0.163 | 101.09 |
| ss_cold | 0 | 52.51 | 0.129 | 101.23 |
| ss_cold | 100 nA | 52.51 | 0.132 | 101.24 |
| ff_hot | 0 | 52.51 | 0.195 | 100.95 |
| ff_hot | 100 nA | 52.51 | 0.200 | 101.00 |

`make convergence` reruns the system bench at ss_cold with the clock edge grid halved, halved
again, and the maximum step halved, and fails if a figure moves; its result is in note 24.

## 21 Reset released by a slow ramp through an inverter

RSTN came from an inverter (L = 1 um) fed by DELAY, which charges at about 0.9 V/us at tt and
0.45 V/us at ss_cold. DELAYB fell over 40 ns and RSTN rose over 10 ns at ss_cold (scratch run,
pgate and sequencer). The inverter's threshold rides on VDDS, which dipped by 90 to 280 mV at the
clock edges, so a clock edge within roughly 150 ns of the crossing can put a runt pulse on RSTN
and leave the ten flip-flops partly reset. A CMOS Schmitt trigger (MS1 to MS3) replaces the
inverter. Its thresholds are 1.21 and 0.41 V at tt, 1.11 and 0.31 V at ss_cold, and 1.31 and
0.48 V at ff_hot (scratch DC ramp of the trigger alone, schematic), so the hysteresis of about
0.8 V is far above any VDDS dip left. CD was cut from 12 x 12 to 8 x 8 um to reach the higher
threshold in about the same time, and the wake time stayed at 52.5 us (vdds bench, tt, ss_cold
and ff_hot).

The release itself stays asynchronous to CLKS, and the logic needs no reset synchroniser. At the
release PD is already low and every flip-flop but pd_meta has its D input equal to its reset
value, so a release inside a recovery window can only delay pd_meta by one cycle, which is the
case the two-flop synchroniser is there for.

## 22 VDDS dipped at every clock edge

Through the header of about 1 kOhm with 0.8 pF, VDDS dipped by 130 to 330 mV at the clock edges.
The charge of an edge (clock buffer crowbar and the flip-flops' clock pins) is drawn within about
1 ns, far faster than the header's RC, so the decoupling supplies it. Four 30 x 30 um MIM units
gave 38 mV at ff_hot with COUNT = 8 (scratch run), and five units (about 9 pF) give the figures
below over the whole count with COUNT = 48 (vdds bench, schematic). The header is unchanged. Its
off current at ff_hot is 12 pA on VDDD (pd bench, ff_hot, schematic), well inside the 10 nA of the
power-down budget.

| Corner | droop_mv | ready_us |
|---|---|---|
| tt | 26.8 | 52.50 |
| ss_cold | 20.3 | 52.51 |
| ff_hot | 36.9 | 52.50 |

The power-down current with the new cell is 0.068 nA at tt, 0.054 nA at ss_cold and 0.106 nA at
ff_hot (pd bench, schematic). The larger decoupling holds VDDS longer after PD rises: 8 us after a
sleep in the middle of the count VDDS still stood at 1.66 V, with RSTN at 0 V and PRE high, and
the next wake raised READY 52.5 us after the second release (review run pd_midcount, tt,
schematic). The charge only drains the capacitors, so it costs no supply current.

## 23 The idd bench passed a READY that never rose

The idd deck set tready = -1 before its measure, so a READY that never rose passed the window check
and the active current of an IP that never woke was judged. The idd bench is now a command bench
and, like the system bench, checks READY with pertif::ready_edge. READY must be low at PD release,
rise no earlier than COUNT + 1 clock cycles after it, and stay high until the end of the current
window (idd) or the burst (system). Anything else fails the bench. The ac bench had the same
pattern: a code whose peak or band edge was not found kept its preset, which could pass
span_down_pct. It now prints no spread or span in that case, so those rows fail. The trim search
and the f0 run keep their preset of -1, which the code search and the f0_trimmed row already
reject. At tt the idd bench reads 4.62 uA with READY 4.5 us after PD release (COUNT = 0,
schematic).

## 24 Convergence of the whole-circuit run

`make convergence` runs the system bench at ss_cold with no ambient current four times and fails
if a figure moves from the first run by more than 0.05 (us, mV or dB). The table gives the result
of that run (schematic, sequencer as d_cosim logic, one core a run).

| Run | Clock edge grid | Maximum step | ready_us | settle_mv | tone_dbohm | Run time |
|---|---|---|---|---|---|---|
| base (as signed off) | 0.25 ns | 5 ns | 52.510 | 0.1292 | 101.2298 | 5.6 min |
| grid halved | 0.125 ns | 5 ns | 52.510 | 0.1292 | 101.2299 | 8.9 min |
| grid halved again | 0.0625 ns | 5 ns | 52.510 | 0.1292 | 101.2298 | 13.7 min |
| step halved | 0.25 ns | 2.5 ns | 52.510 | 0.1292 | 101.2299 | 6.8 min |

Every figure holds to its fourth digit, so the system bench kept the 0.25 ns grid and the 5 ns
step (until note 41). The run was made at ss_cold alone, where the false wake had been seen. No convergence run
was made of the transistor-level sequencer in the idd, pd and vdds benches.

## 25 Units beyond the latch-up distance

Magic's full rules flagged 32 places in the two arrays of the trim DAC where P-diffusion lay more
than 15 um from an N-tap (LU.3, Magic DRC of pertif_trim). With 17 active rows, the units in the
middle rows sat about 16 um from the ring. An N-tap strip now crosses each array on either side of
the middle row, so the rows stay symmetric about it. Where a strip met the ring, its contacts came
within 0.17 um of the ring's own (licon.2), so a strip's contacts now stop 0.6 um short of its ends.

## 26 Drops into one channel from both sides

The switch rows of the trim DAC dropped metal2 into the same channels as the tracks of the arrays
beside them, and 14 met2.2 errors appeared where a drop and a track of different nets came within
0.14 um (Magic DRC of pertif_trim). A row of short devices is now moved sideways in 0.1 um steps
until every drop it needs clears the vertical metal2 already drawn in the cell.

## 27 Low-pass dummies kept by LVS

The dummy rows of the gate-line low-pass first shared their gate contacts with the active rows,
so their gates sat on VDDA while their drains, sources and bodies sat on vbpd. LVS kept them as
one more device (39 nfet_01v8 against 38, pertif_bias alone). Each dummy row now has gate contacts
of its own, tied with its diffusion contacts to the body ring, and LVS drops it as a shorted dummy.

## 28 Supplies shorted at the power-down switches

The first LVS of the whole core reported VDDA and VSSA shorted. The control and supply lines of
pertif_pdsw were dropped to the core channel at the cell's west end, where the cell's own stubs
run, and a VSSA drop landed on a VDDA stub. Both DRC decks flagged the same place (met2.2 and
via2.2). The lines are now carried up to 2.7 um west of the cell before they drop.

## 29 The reference diode set the output noise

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
shunt devices (49.7, 47.9, 34.4 and 33.8 uVrms) and M1 (40.1) lead. The input-referred VDDA
ripple at 100 kHz fell from 592, 614 and 572 nA/V to 157, 186 and 175 nA/V at tt, ss_cold and
ff_hot (psrr bench on the first-cut bias and on the new one, schematic).

## 30 The NMOS model fails at VDS = 0 for long devices at the ss corner

A first NMOS unit of 0.42/20 stopped the operating point of the bias at ss_cold: gmin and source
stepping failed. A lone nfet_01v8 of W = 0.42 um with its drain and source both at 0 V has no
operating point at the ss corner for L of 19.5 um and more, at 0, 27 and 70 C; L of 19 um and
less, and every PMOS tried, converge (scratch operating-point runs). The unit was shortened to
L = 16 um, and the longer NMOS unit is two of them in series.

## 31 The DAC cascodes left the units in triode

With the 0.35 V units, the first DAC cascodes (W/L 0.5/1 per 100 nA, VT about 1.1 V with their
body on VDDA) left the units 0.27 V at tt against a saturation voltage of 0.30 V. Their output
conductance then passed the ripple of the cascode line into I1: 180 of the 285 nA/V of
input-referred ripple came from that line (psrr deck with ideal 1 nF capacitors placed in turn,
tt, schematic). The cascode unit is now 1/0.25 per Iu, whose VT is 0.2 V lower, and the cascode
line comes from two PMOS units in series. The units keep 0.50 V at tt, 0.43 at ss_cold and 0.59
at ff_hot, about 0.13 V above saturation at ss_cold.

## 32 The low-pass resistor's channel loaded the gate line to VSSA

With the twenty resistor devices' bodies on VSSA, the gate line followed VDDA only to 2.9 % at
100 kHz: the channel's capacitance to the substrate, about 0.1 pF, stood against the line's
capacitance to VDDA. The devices now sit in their own p-well on the diode node, which follows
VDDA, and the line follows VDDA to 0.85 % (psrr deck, tt, schematic). What remains is mostly the
80 fF of estimated wire load to VSSA against about 9 pF to VDDA.

## 33 The wake boost kicked the reference line at release

To slew the gate line and its 5 pF within the precharge, six more NMOS units pull and six more
PMOS diode units take the current while PRE is high, at the same current density. With their
drains switched, the NMOS units fell from saturation into triode when PRE fell, drew their gate
charge from IREF and pulled it down by 20 mV; the diode node rose by 38 mV and the filtered line
by 0.9 mV. The output moved by 0.33 to 0.56 mV after READY (core and followers, PD released at
10 us, PRE released at 61.5 us, tt, ss_cold and ff_hot, schematic). The boost now switches the
units' gates (to IREF and the diode node while PRE, to VSSA and VDDA after it), and the PMOS
units' drains join the diode's cascode source, so they see the diode's drain voltage. The same
runs read 0.09 to 0.21 mV, as the first cut did (0.11 to 0.22 mV).

## 34 The gate-bias diode current set the spread of the centre frequency

With the new DAC units the untrimmed f0 at code 8 still spread from 81.4 to 93.9 kHz over 20
mismatch samples at ss_cold (scratch runs of the core and followers, seeds 1 to 20). The PMOS
unit feeding the gate-bias diode was still a 0.42/4 unit on its own line, and its current moved
by up to 23 %, which moved VG - V(P) by 33 mV and gm of M2 and M3 by 13 %. The feed and the sink
of pertif_gbias are now the bias's own units on the DAC gate line and IREF, and the spread fell
to 84.4 to 92.6 kHz. The rest came from the NMOS mirror: I1 spread by 3.6 % (one sigma) with
single 0.42/16 NMOS units and by 1.6 % with the two-device NMOS unit, and f0 at code 8 then spread
from 87.0 to 90.3 kHz, every sample trimming to code 11 (same runs).

## 35 The followers' X node needs thousands of Newton iterations

With the new bias the decks still start gmin stepping on some operating points (ac bench: 11 of
16 codes at tt, 3 at ss_cold, 2 at ff_hot; every one completes, none reaches source stepping),
against every code at ss_cold in the first cut, with gmin and source stepping failing on 20 and 7
of them. The bias alone, and bias, DAC, biquad and gate bias together, converge in 14 to 62
iterations at the three corners and 0, 27 and 70 C. One pertif_fvf with ideal bias voltages needs
5238 iterations at tt and 27 C from the zero starting point, and 13 with a nodeset on its X node
(scratch operating-point runs, schematic). The remaining stepping comes from that node.

## 36 The gate line settles only while PRE is high

The low-pass makes the DAC gate line slow outside the precharge: once PRE falls, the resistor
carries at most about 65 nA into 9 pF, and the line needs several hundred microseconds to come
down from VDDA. Inside the precharge the line and I1 settle first: with PD released at 10 us and
PRE held to 61.5 us, V(P) is within 1 mV of its final value 28 us after the release at tt and
35 us after it at ss_cold (core and followers, code 8, schematic). COUNT must therefore be 40 or
more. The idd deck releases PRE after about 4 us (COUNT = 0); it then read 0.93 uA at 30 to
40 us (idd bench, tt, schematic) because the DAC was still off. The same deck with COUNT = 48 and
the window at 80 to 90 us reads 4.79 uA, 4.63 on VDDA and 0.16 on VDDD (scratch copy of the
idd deck, tt, schematic).

## 37 The bias needs no start-up device

The first cut derived its NMOS cascode line from the PMOS line and needed a start-up device to
leave the state with no current. The new bias has no such loop: IREF flows into a diode, and
every other branch is an NMOS copy of it pulling a PMOS diode or stack from VDDA, so no state
without current exists and the start-up device was removed. With VDDA and VDDD ramped from 0 in
10 us, PD low, code 8 and COUNT = 48, V(P) stays within 1 mV of its final value from 26.7 us after
the end of the ramp at ss_cold and from 13.3 us at ff_hot (whole circuit, scratch deck,
schematic). At tt the same deck raised READY 9.5 us after the start of the ramp, so PRE fell
before the gate line had come down, and V(P) settled only 115 us after the end of the ramp. The
start-up therefore meets 60 us only when the sequencer holds PRE for its count after power-up.
That deck ran before the reset release of note 21. The startup bench, run again at tt with the
sequencer as the kit's flip-flop netlists in place of logic, raised READY 60.5 us after the start
of the ramp, with PRE falling at 59.5 us, and V(P) settled 22.2 us after the end of the ramp, as
with the sequencer as logic (copy of the startup bench, extracted core).

## 38 The planted fault on the triode bodies is no longer caught

The gate-bias feed is now the 0.42/16 PMOS unit, whose saturation voltage is about 0.29 V at
ss_cold, and it keeps 306.5 mV there (gbias bench, ss_cold, schematic). With the planted fault
triode_bodies_on_vssa applied, VG rises by about 90 mV, the feed goes into triode and carries
less current, which holds VG back: VDDA - VG reads 214.1 mV at ss_cold and the row
diode_feed_headroom (at least 200 mV) passes, as do triode_overdrive (217.1 mV) and every row of
the ac bench at ss_cold (gbias bench at the three corners and ac bench at ss_cold with the patch
applied, schematic). A limit near the feed's saturation voltage, about 300 mV, would catch the
fault and still pass the design. The fault was retired instead, together with m3_gate_on_body:
once the core was drawn, the filter rows simulate its extracted layout, so a patch to the core's
schematics no longer reaches them. The two circuit faults now sit in the blocks that stay
schematic (fvf_comp_cap_small, caught by buffer_stability, and vdds_decap_on_vdds, caught by
vdds_droop), and the drawn core carries the layout fault trim_p_via_missing, caught by LVS.

## 39 Operating points that still need gmin stepping

After note 35, the filter benches set a nodeset of 0.5 V on both followers' X nodes. In the ac,
stab, noise, psrr and gbias benches at tt, ss_cold and ff_hot (`signoff sim` with no mismatch
samples, extracted core), one run of 23 still started dynamic gmin stepping, at one code (ac,
ff_hot, 100 nA, code 6). The trim search at 27 C on the ff models still needs it at every code,
with or without the nodeset and with the nodeset anywhere from 0.35 to 0.6 V, so X is not the
node there (trim and thd benches, extracted core). Every such run completes its gmin stepping,
none falls back to source stepping, and the bias has a single operating point (note 37), so the
figures do not depend on the path. The benches say so beside their nodesets. The cause of the
ff search runs is not found yet.

## 40 The idd bench woke the IP before its bias had settled

The idd bench woke the IP with COUNT = 0, so PRE fell about 4 us after PD release, before the
low-passed gate line had come down (note 36), and it read 0.93 uA, a current that passed the row
but was not the IP's. It now wakes with the system bench's COUNT = 48 and averages from 70 to
80 us, about 16 us after READY, and reads 4.78 uA at tt (idd bench, extracted core). COUNT must
stay at 40 or more while the gate line settles only under PRE.

## 41 CI took 54 minutes

The CI run of the first commit with the drawn core took 3242 s on 8 cores, against the 30 minutes
that the specification aims at. The six system runs took 25 to 30 minutes each and the three
startup runs 13 to 19 (a full `signoff run` with four jobs, extracted core). Both benches still
carried the clock source of note 11, with PWL points every 0.25 ns through each edge, and a 5 ns
maximum step. The points are there for the kit's flip-flops, which these two benches no longer
simulate since note 20, and they cost ngspice a short step after each one. Scratch runs of the
system deck over its first 30 us (tt, extracted core, one core each) gave these times:

| Clock edge grid | Maximum step | Time points | Run time |
|---|---|---|---|
| 0.25 ns | 5 ns | 17253 | 236 s |
| 0.25 ns | 10 ns | 14402 | 194 s |
| plain trapezoid | 5 ns | 8260 | 125 s |
| plain trapezoid | 10 ns | 5365 | 78 s |

The system and startup benches now use the plain trapezoid (5 ns edges) and a 10 ns step. The
idd, pd and vdds benches simulate the kit's flip-flops and keep the 0.25 ns points and their
steps. `make convergence` now runs both benches with the new setting as the base, the edge grid
at 2.5 and 1.25 ns, the step at 5 ns, and the former setting; note 42 gives its result.

The trim search, which every system, thd and trim run starts with, spent most of its 37 s in
16 AC sweeps of 400 points a decade. It now sweeps 50 points a decade from 20 kHz to 500 kHz and
then 41 linear points over 5 % either side of the coarse peak, which resolves f0 to 0.25 % in
18 s. The f0 of the 16 codes moved by at most 0.3 %, the step of the former sweep (scratch run
of the search deck, tt, mismatch sample 1, extracted core). The thd bench ran 200 us to measure
its last five periods; the band-pass settles with a time constant of about 7 us, so it now runs
120 us. At ss_cold with 100 nA the THD moved from 0.58840 to 0.58828 % and the fundamental stayed
at 101.43 dBOhm (thd bench, extracted core).

## 42 Convergence of the coarser whole-circuit runs

After note 41, `make convergence` (ss_cold, no ambient current, four runs at a time, extracted
core, sequencer as d_cosim logic) ran the system and startup benches with the plain trapezoid
and a 10 ns step as the base. It failed no figure. The tolerances are 0.05 us, mV or dB for the
system rows and 0.5 us for bias_startup.

| Run | Clock edge grid | Maximum step | ready_us | settle_mv | tone_dbohm | settle_us (startup) | Minutes, system and startup |
|---|---|---|---|---|---|---|---|
| base (as signed off) | plain trapezoid | 10 ns | 52.510 | 1.1113 | 101.4037 | 29.72 | 10.3 and 5.7 |
| grid at 2.5 ns | 2.5 ns | 10 ns | 52.510 | 1.1113 | 101.4038 | 29.72 | 9.6 and 5.2 |
| grid at 1.25 ns | 1.25 ns | 10 ns | 52.510 | 1.1114 | 101.4037 | 29.72 | 11.8 and 6.9 |
| step halved | plain trapezoid | 5 ns | 52.510 | 1.1118 | 101.4038 | 29.72 | 14.2 and 9.3 |
| former setting | 0.25 ns | 5 ns | 52.510 | 1.1119 | 101.4038 | 29.72 | 25.2 and 15.7 |

The settle figure is 1.11 mV on the extracted core at ss_cold, against 0.13 mV on the schematic
in note 24. In the base run's waveform it is a ring at about 100 kHz that starts as PRE falls,
reaches 1.11 mV 1.6 us after READY and decays with the band-pass's time constant, to 0.14 mV at
80 us. The extracted coupling from PRE to P and to Q is about 0.1 fF each, so the ring does not
come from PRE's wire; its cause on the extracted core is not traced yet. It stays within the
2 mV of row wake_settled at every corner.

## 43 The first count moved with the time step at ff_hot

In the first full run after note 41 (`signoff run signoff/pertif.toml`, four jobs, extracted
core) the system bench at ff_hot read ready_us = 51.51 with no ambient current and 52.51 with
100 nA, where every earlier run had read 52.51. Scratch runs of the system deck to 14 us saved
RSTN and CLKS. The reset comes free 0.505 us after PD falls at ff_hot, 0.78 us at tt and 1.38 us
at ss_cold, and with PD falling at 10 us RSTN crossed half of VDDD at ff_hot 2.3 ns after CLKS
did, inside the flip-flops' recovery window. Which edge counts first then depends on a few
nanoseconds of the analog waveforms, and so on the step. The circuit handles such a release, as
note 21 says, at the cost of one cycle of wake time. The bench now lets PD fall at 10.4 us, which
puts the reset release at least 0.28 us from a rising edge of CLKS at the three corners. At
ss_cold the wake time became 53.11 us, one cycle longer, with settle_mv = 1.104 and
tone_dbohm = 101.40 (system bench, extracted core). At ff_hot it reads 52.11 us, settle_mv =
0.8579 and tone_dbohm = 101.00 with the plain trapezoid and a 10 ns step, and 52.11 us, 0.8581 mV
and 101.00 dBOhm with the 0.25 ns edge points and a 5 ns step (system bench, no ambient current,
extracted core).

The pd bench simulated the kit's flip-flops with the 0.25 ns clock edge points of note 11 and
took about 7 minutes a corner. In power-down the sequencer has no supply, so nothing counts. With
the plain 1 MHz trapezoid the power-down current at tt moved from 0.1502 to 0.1492 nA and the run
took 74 s instead of 371 s (scratch runs of the pd deck, extracted core), so the pd bench now
uses the plain trapezoid. The vdds, idd and pd_midcount benches, where the flip-flops count,
keep the fine points. The vdds bench, which the planted fault vdds_decap_on_vdds reruns at the
three corners after the rest of the sign-off, now releases PD at 2 us instead of 10 us and steps
at most 10 ns between the clock edges. At tt the dip stayed at 26.80 mV and READY at 52.504 us
after the release, and the run took 223 s instead of 282 s (scratch runs of the vdds deck).

## 44 The idd run set the length of CI

A second CI run on a clean clone took 1741 s, against 1498 s for the first, because the idd run
took 1241 s instead of 991 s; it starts about 4 minutes into the sign-off and is its longest run.
Scratch runs of the idd deck (tt, extracted core, both on an otherwise quiet machine) gave the
same active current, 4.776834 uA, with a 5 ns step in 834 s and with a 10 ns step between the
fine clock edge points in 715 s. Averaged from 60 to 70 us, about 5.5 us after READY, the current
read 4.77459 uA, 0.05 % below the window from 70 to 80 us. The idd bench now steps at most 10 ns
and averages from 60 to 70 us, and stops there. The next CI run took 1671 s, with the idd run at
958 s and the specification rows using about 10300 s of one core in all, so the 8 cores rather
than one run now set the time.

## 45 One coupling capacitance between P and Q was not enough for the model

The core's admittance matrix at P and Q (code 8, tt, 100 kHz, extracted core) couples Q into P by
2.68 pF but P into Q by only 0.17 pF, where the non-ideal analysis of New Analog Filter Design
Possibilities with MOSFET-C Technique, Section 3.2.1, has the one Cgd1 in both places. Evaluated
with the smaller coupling in both places, the model's response at that code peaked at
96.3 dBOhm with a bandwidth of 80 kHz, against 101.2 dBOhm and 50.1 kHz from the transistors
(scratch evaluation of the admittance run and the filter AC run). The coupling from Q into P grows
with the code, from 2.22 to 2.85 pF at tt, as M1's channel charge does, so it is taken to be M1's
drain charge following its gate; the cause is not traced further. The model carries both
couplings, c_pq and c_qp, as measured.

## 46 Admittances read at each code's own centre frequency moved code 0 further off

The core's admittances change with frequency: from 40 to 160 kHz at code 8 (tt, extracted core)
g_gamma falls from 4.42 to 4.34 uS and the coupling from P into Q rises from -0.03 to 0.22 pF. The
first model bench read them at the point of a 5 kHz sweep nearest each code's own centre
frequency, estimated from the matrix. At tt the model's f0 at code 0 then came 0.46 % below the
transistors' and its peak 0.56 dB above. Read at 100 kHz like the follower, as now for every
code, the same figures are 0.11 % above and 0.41 dB above, and the error at codes 8 and 15 moves
by less than 0.02 % (model bench, tt, both ways). Each code now takes two single-point AC runs
in place of two sweeps of 31 points.

## 47 The model's pulse sat on the tail of its own wake

The first pulse testbench of the model bench woke the model with COUNT = 0 and applied its
current pulse 30 us after READY. outp - outn still moved by about 90 uV a microsecond there,
from -96 to -68 uV over the 0.3 us before the pulse (code 8, parameters of a scratch run at tt),
and the DFT, which takes the first sample as its baseline, would have read that drift as
response. The testbench now waits 200 us after READY, where the difference is below 1e-15 V.

## 48 The peak row does not catch a follower with its body on VSSA

With the follower's input device body on VSSA (design review DR-4, the planted fault
fvf_body_on_vssa), the follower's gain at 100 kHz falls to 0.829 at tt, 0.836 at ss_cold and
0.820 at ff_hot, but the transistors' peak at code 8 still reads 99.1, 99.5 and 98.9 dBOhm,
inside the 96 to 104 dBOhm of row peak_transimpedance (model bench on a scratch copy of
revision 7043b72 with the patch applied, extracted core). The intact follower gives 1.031, 1.036 and 1.024. The project's
row buffer_gain holds the follower's gain, as the model bench measures it, to at least 0.9.

## 49 Icarus 13 lacks some constructs of the parameter reader

The first reader of the model's parameter file used `inside`, a `case` on strings and queues
passed to functions. Icarus 13 stops at `inside` with "sorry: inside expressions not supported
yet", runs a `case` on strings into "%cmp/u operand width mismatch" errors, and mishandles a
queue passed as an argument. The reader now looks each name up by index in fixed arrays of names and
compares strings with `==`.

## 50 The followers' shunt device leaves saturation at codes 0 and 1

The output of each follower sits one VGS of its input device below P, and the shunt device's
drain-source voltage is that output. At code 0 it is 84.7, 73.7 and 101.9 mV (tt, ss_cold,
ff_hot, 0 nA), which is 3.28, 3.13 and 3.45 thermal voltages against the 4 that saturation
needs (buffer_dc bench, `signoff sim signoff/pertif.toml buffer_dc`, extracted core). Codes 2 to
15 pass at every corner; at ss_cold code 2 gives 4.18. The row buffer_headroom holds the figure.
Three attempts were run with the same bench and the ac and stab benches at tt (schematic
followers, extracted core):

| Attempt | Input device and current | Code 0, tt / ss_cold / ff_hot | Spread at tt | Margin at tt |
|---|---|---|---|---|
| design | W = 1500, L = 0.5, 0.3 uA | 3.28 / 3.13 / 3.45 UT | 7.2 % | 52.6 deg |
| 1, wider | W = 3000, L = 0.5, 0.3 uA | 4.28 / 4.13 / 4.44 UT | 13.7 % | 48.6 deg |
| 1, wider | W = 4500, L = 0.5, 0.3 uA | 4.86 / 4.71 / 5.02 UT | 49.5 % | 47.7 deg |
| 2, channel length | W = 3150, L = 0.35, 0.3 uA | 4.31 / 4.08 / 4.59 UT | 10.1 % | 51.4 deg |
| 2, channel length | W = 3000, L = 1, 0.3 uA | 4.22 / 4.20 / 4.25 UT | 76.0 % | 37.5 deg |
| 3, lower current | W = 1500, L = 0.5, 0.2 uA | 3.85 / 3.71 / 4.02 UT | 9.0 % | 52.5 deg |
| 3, lower current | W = 2100, L = 0.35, 0.2 uA | 4.30 / 4.08 / 4.58 UT | 16.0 % | 53.1 deg |

Every step that lowers the input device's current density adds gate area or width in
proportion, and the bandwidth spread over the codes grows with it. The cause is the follower's
input admittance: its gate capacitance to the output is bootstrapped through a loop that lags
at 100 kHz, which gives a negative input conductance rising with the square of frequency. It
takes damping from the biquad at the upper codes, so the bandwidth falls with the code (46 to
31 kHz at W = 4500, tt). Removing the input device's junction areas at W = 4500 still left a
spread of 30.8 %, so the gate, not the drain junction, carries most of it. No sizing reaches 4
thermal voltages at ss_cold with the spread under 10 %, and the design keeps the sizes it had.
The remaining route is a level shift ahead of the follower, which changes the buffer's topology
and needs its own review before it is built.

## 51 The reset test passed a synchronous reset

The first reset test asserted the reset once, with the clock running, and then held it while the
clock stopped low, stopped high and went unknown. An RTL copy with every register on a
synchronous reset read unknown_outputs = 48, all of them from the few cycles before the first
clock edge, and none from the phases with the clock stopped, because the registers had already
been reset while the clock ran (scratch Icarus runs of the reset test). The test now also wakes
the sequencer, stops the clock and only then asserts the reset, with PD and COUNT unknown and
then toggling. The same copy then fails in that phase as well, and tests/seq.test keeps it as
test reset-3.

## 52 A faults check alone still runs the whole specification

`signoff run signoff/pertif.toml --only faults` starts with a clean run of every row of the
specification, so that it knows which rows pass, before it applies a patch. On two cores it had
reached the thd runs after 9 minutes and was stopped there. A single fault was therefore checked
in a scratch copy whose configuration keeps only the seq bench and that fault. The clean run and
the fault run took 4 s together.

## 53 Short wake counts leave the bias unsettled

The first cut's review found the whole circuit settled to 0.18 mV at ss_cold with COUNT = 16 and
asked for a shorter count. The present bias no longer allows it: the gate line of the trim DAC
settles only while PRE shorts its low-pass (note 36), so a short count releases the filter with
I1 still moving. `make count-sweep` (system bench at each count, 0 nA, extracted core, schematic
followers and power gate, sequencer as logic) gave the figures below, as the largest output error
from READY to the burst in mV and the 100 kHz tone in dBOhm.

| COUNT | tt | ss_cold | ff_hot |
|---|---|---|---|
| 8 | 0.12, 30.4 | 0.12, 31.9 | 0.03, 114.2 |
| 16 | 390.7, 100.6 | 64.5, 117.6 | 470.4, 101.1 |
| 24 | 299.2, 101.2 | 466.9, 101.5 | 5.6, 101.0 |
| 32 | 2.73, 101.1 | 3.21, 101.4 | 1.55, 101.0 |
| 40 | 1.13, 101.1 | 1.49, 101.4 | 0.92, 101.0 |
| 48 | 0.96, 101.1 | 1.10, 101.4 | 0.86, 101.0 |

At COUNT = 8 the output error looks small only because the filter had not yet moved, and the
tone is 70 dB off. A count is counted as working when the error stays within the 2 mV of row
wake_settled and the tone is within 0.1 dB of its value at COUNT = 48. The smallest working
count is 40 at tt and ss_cold and 32 at ff_hot, to the 8-cycle step of the sweep. The benches
keep COUNT = 48, eight cycles above the worst corner's smallest count, which lowers the error at
ss_cold from 1.49 to 1.10 mV and leaves READY at 53 us against the 60 us of row wake_ready.
The sequencer holds PRE for exactly COUNT cycles and has no floor: the count that the bias needs
depends on the corner, a floor would have to be the worst corner's and would leave most of the
register's range without effect, and COUNT = 0 and 1 stay defined as the sequencer testbench
checks them. The datasheet gives the smallest working count.

## 54 The whole-circuit step was coarser than it needed

`make typical` took 6.0 minutes with a 10 ns maximum step, nearly all of it the transient. With
a 20 ns step the system bench gave the same figures at every corner to the digits below (system
and startup benches, `signoff sim` with PERTIF_MAX_STEP=20 against the sign-off run of ca0e3bc at
10 ns, extracted core), and took 4.2 minutes at tt on one core.

| Figure | tt, 10 / 20 ns | ss_cold, 10 / 20 ns | ff_hot, 10 / 20 ns |
|---|---|---|---|
| settle_mv, 0 nA | 0.9623 / 0.9623 | 1.1040 / 1.1037 | 0.8579 / 0.8580 |
| settle_mv, 100 nA | 0.9570 / not run | 1.1014 / 1.1012 | 0.8514 / 0.8514 |
| tone_dbohm, 0 nA | 101.14 / 101.14 | 101.40 / 101.40 | 101.00 / 101.00 |
| ready_us | 52.11 / 52.11 | 53.11 / 53.11 | 52.11 / 52.11 |
| startup settle_us | 22.18 / 22.18 | 29.72 / 29.72 | 15.70 / 15.70 |

The whole-circuit benches now step at 20 ns at most. `make convergence` takes 20 ns as its base,
with the grid halved and the step halved and quartered beside it, and its run at ss_cold (0 nA,
five runs at a time) failed no figure:

| Run | Clock edge grid | Maximum step | ready_us | settle_mv | tone_dbohm | settle_us (startup) | Minutes, system and startup |
|---|---|---|---|---|---|---|---|
| base (as signed off) | plain trapezoid | 20 ns | 53.110 | 1.1037 | 101.4021 | 29.72 | 4.9 and 3.2 |
| grid halved | 2.5 ns | 20 ns | 53.110 | 1.1033 | 101.4020 | 29.72 | 4.8 and 3.1 |
| step halved | plain trapezoid | 10 ns | 53.110 | 1.1040 | 101.4020 | 29.72 | 6.0 and 4.1 |
| step quartered | plain trapezoid | 5 ns | 53.110 | 1.1041 | 101.4022 | 29.72 | 8.0 and 5.4 |
| fine | 0.25 ns | 5 ns | 53.110 | 1.1043 | 101.4021 | 29.72 | 13.0 and 8.7 |
 The count sweep of note
53 also explains the ring of note 42: the output error at READY falls from 3.21 to 1.10 mV at
ss_cold as COUNT rises from 32 to 48, so it is the common-mode error that PRE leaves while the
DAC's gate line is still settling, not a coupling in the layout.

## 55 The release left about 1 mV at the output however long the count

The output error at READY fell to 1.10 mV at ss_cold with COUNT = 48 (note 53) and hardly lower
with the bias settled (1.05 mV, below), so it came from the release itself. The residual bench
(benches/residual.tcl, `make residual`) starts from the operating point with PRE high, or wakes
from PD, drops PRE and reads the largest output error from READY to the burst as the system bench
does. Each variant removes one cause: a group of switches moves onto a gate source of its own that
falls 20 us early or never, one extracted capacitor has an end moved to a supply, or the followers
run on a held copy of their bias.

On revision 0ad1c67, where PRE gated every switch, the bench of 8ab45af ran on the extracted core
(`signoff sim review/residual.toml residual --corner ss_cold`, 0 nA, code 12 from its own
search). Its wake runs gave 1.10, 1.48 and 3.17 mV at the PRE timing of COUNT = 48, 40 and 32,
against 1.10, 1.49 and 3.21 mV in the count sweep, so the bench sees the same residual. The
variants below separate it. The last column is the largest move of VBPT, the DAC's gate line,
from the first switch event to the burst.

| Variant | Change | Output error, mV | VBPT, mV |
|---|---|---|---|
| settled | none, bias settled | 1.053 | 1.431 |
| wake_52 | none, COUNT = 48 | 1.099 | 1.431 |
| pq_alone | only the P to Q switch opens | 0.134 | 0.000 |
| pq_late_20 | P to Q opens 20 us after the rest | 0.140 | 1.431 |
| lowpass_early | low-pass short released 20 us early | 1.079 | 1.452 |
| no_lowpass | low-pass short never released | 1.251 | 3.461 |
| boost_early | boost switches released 20 us early | 0.248 | 3.593 |
| no_boost | boost switches never released | 0.266 | 0.217 |
| bias_early | low-pass and boost released 3 us early | 0.465 | 1.562 |
| no_pb_coupling | 11.6 fF from the P boost gate to VBPT moved to VDDA | 0.196 | 0.308 |
| no_nb_coupling | 9.1 fF from the N boost gate to IREF moved to VSSA | 0.728 | 1.458 |
| no_pre_coupling | wiring from PRE to VBPT, IREF and vbpd moved | 1.120 | 1.552 |
| followers_held | followers' bias held | 0.859 | 1.431 |

The boost switches dominated. When they open at PRE, the P boost gate steps and reaches VBPT
through 11.6 fF of wiring; with that one capacitor moved the error falls from 1.05 to 0.20 mV.
The N boost gate's 9.1 fF into IREF adds about 0.3 mV. The P to Q switch's own charge is
0.13 mV, the followers' start about 0.2 mV, the bias still moving at COUNT = 48 about 0.05 mV,
and the low-pass short's switch nothing. The same bench on the schematic of 0ad1c67, which has
no wiring, gives 0.22 mV settled and 0.21 mV at COUNT = 48 (`--schematic`, code 11).

Since 5ec41ad the boost and the low-pass short end on FAST, three cycles before PRE, and only the
P to Q switch stays on PRE. The bench now groups the switches by gate net (PRE, FAST and FASTB)
and finds them by their drain and source nets, on the extracted core or on the schematic core
flattened to the extraction's names. `make residual` (ss_cold, schematic core, 0 nA, code 11)
gave these figures.

| Variant | Change | Output error, mV |
|---|---|---|
| settled | none, bias settled | 0.221 |
| wake_28 | none, COUNT = 24 | 0.234 |
| wake_52 | none, COUNT = 48 | 0.221 |
| pq_alone | only the P to Q switch opens | 0.135 |
| fast_early | FAST falls 20 us before PRE | 0.112 |
| fast_with_pre | FAST falls with PRE | 0.756 |
| lowpass_early | low-pass gate released 20 us early | 0.220 |
| kick_early | IREF kick released 20 us early | 0.221 |
| boost_early | kick, gate-line and VG boosts released 20 us early | 0.125 |
| no_boost | kick, gate-line and VG boosts never released | 0.135 |
| gateline_early | gate-line boost bias alone released 20 us early | 4.466 |
| vg_early | foot of the VG strings alone released 20 us early | 4.397 |
| followers_held | followers' bias held | 0.217 |

On the schematic the residual is 0.22 mV: 0.11 to 0.14 mV is the P to Q switch's charge and the
rest is the bias still moving 3 us after FAST. The low-pass gate, the IREF kick and the followers
add nothing, and COUNT = 24 is enough. The gate-line and VG boosts share VBPB and VBNB, and
either released alone leaves 3.2 to 5.2 mV, so they are only read together. Falling with PRE,
FAST would leave 0.76 mV. The wiring that dominated the old design is not in these figures. On
the old extracted core a boost released 3 us early still left 0.47 mV (bias_early), so the
extracted run decides.

On the drawn FAST devices with the shields of note 61, `make residual RESIDUAL_CORE=extracted`
(revision 61b8456, ss_cold, 0 nA, code 11) gave 0.242 mV settled and 0.279 mV at the PRE timing
of COUNT = 24 (wake_28). The P to Q switch alone leaves 0.130 mV, FAST falling with PRE 0.614 mV,
and moving the remaining couplings from VBPB, VBNB, FAST and PRE changes the error by at most
0.007 mV, so the wiring no longer shows. The old design's 1.05 mV is down to 0.24 mV, of which
about half is the P to Q switch's own charge.

## 56 The FAST boost devices in the drawn core

With the twelve-unit boost arrays, MSWP and the IREF kick chain added to the bias, the PMOS
switch row found no place clear of the diode array's drops into the channel above it, because
the lines of the array's own nets (VDDA, vbpd, VBCT, p2, VBPB) lay low in the channel and its
tracks ran down across the row's drops. Those lines now sit at the top of the channel and the row
places at once. The two new VG feeds, first drawn 19 um apart, left 1.2 um between their n-wells
and failed nwell.2a (one error in KLayout and in Magic, `signoff run signoff/pertif_core.toml
--only drc,lvs`); at 20 um they pass. The bias is now 158 um wide, 38 um wider than before, and
the core's width grew from 527.0 to 565.0 um (run of revision eb45eb9).

## 57 A planted M3 fault that reaches the extracted core

The retired fault m3_gate_on_body (note 38) tied M3's gates to R in the schematic only, and the
filter rows simulate the extracted core, so it no longer reached them. It cannot be drawn as it
stands: neighbouring triode rows share their gate contacts, so the M3 rows have no gate poly of
their own to tie to R. The planted fault m3_q_end_open cuts M3 off in another way that both
views can carry. The last source label of each M3 string reads m3a4 to m3e4 in place of Q, and
the layout leaves out the via from each M3 row's Q end to the Q bus, so LVS still matches (320
devices, on a copy of revision 8a5dc5b with the patch applied). With M3 carrying no current,
core_peak reads 105.47, 105.90 and 105.17 dBOhm at tt, ss_cold and ff_hot against 100.77, 101.12
and 100.58 dBOhm without it, so the row (at most 104 dBOhm) fails at every corner (`signoff run
signoff/pertif_core.toml` of revision 8a5dc5b, extracted core). The rise is 4.6 to 4.8 dB, where the
ideal peak formula gives 6 dB for a halved conductance. M1's output conductance at P, which that
formula leaves out and which does not halve, is the likely reason; no run has separated it.

## 58 The trimmed code sat at the top of the range at ss_cold

With C1 of 17 units and C2 of 16, the search picked codes 12 to 13 at ss_cold, 9 to 10 at tt and
6 to 7 at ff_hot over 20 mismatch samples on the extracted core, so the slow corner kept no
margin to the top of the range. The upward span (27.4 %) and the downward span (51 %) are both
counted from code 8, and f0 at code 8 was too low at every corner. Raising Iu or the fixed leg of
the DAC would have moved the codes down but raised the active current at the mid code, and a
larger fixed leg also shrinks the upward span below its 25 % row. C1 and C2 now have one unit
fewer each (16 and 15), so f0 rises by about two codes at every code and current. From the
schematic the ss_cold codes fell from 11 to 12 to 9 to 10 over 10 samples, and peak (101.0 to
101.9 dBOhm), bandwidth (45.6 to 60.3 kHz) and spans (27.35 % up) stayed inside their rows (ac
and trim benches, `--schematic`, scratch copy). On the extracted core, `signoff sim
signoff/pertif.toml trim --samples 10` of the change gave code 8 at tt, 10 to 11 at ss_cold and 6
at ff_hot, and the row trim_code_mismatch now asks for 2 to 13.

## 59 The first cuts of the FAST boost

The boost of R2-2 took four tries on the schematic core, each judged by the output error after
PRE with FAST falling 22 us and PRE 25 us after PD release (scratch decks of the core and
followers, ss_cold, code 11 unless given, not kept).

| Try | Change | Failure | Fix |
|---|---|---|---|
| 1 | gate-line short left as one NMOS switch, now on FAST | the switch turned off near VDDA while the line came down from it, and the line finished through the low-pass | a PMOS half on FASTB (MSWP), so the short is a transmission gate |
| 2 | two more feed units into VG's two diode strings | VG stood well above its settled value at the end of FAST, because three units into two strings triple the current density | four more strings, so that k feed units see 2k strings |
| 3 | VG boost strings switched in and out by their gates | the gates' channel charge reached VG at the end of FAST | strings always gated by VG, with their foot switched (MVW) and left floating after FAST |
| 4 | boost strings of longer L in place of more strings | VG 17 mV off again, since a longer string does not scale as its length | strings of the triode unit, 4 x 0.5/15, as the main strings |

With the fourth cut the error after PRE was 0.25 mV at tt (code 8), 0.44 mV at ss_cold (code 11)
and 0.28 mV at ff_hot (code 6). The boost bench (benches/boost.sp) keeps that check. At ss_cold
the VG boost itself gains little at this timing: with its feeds and strings cut from VG, VG is
7.6 mV short of its settled value when FAST falls and the error after PRE is 0.18 mV, against
8.1 mV above it and 0.44 mV with the boost (boost bench, `--schematic`, scratch copy). VG rises
past its final value in the last microseconds of FAST because R is still coming down with I1,
and held with FAST high for 250 us it settles within 0.8 mV of its value after FAST. The boost is
kept because it brings VG to 0.7 mV of its value at tt, against 3.0 mV without it.

## 60 The followers set the output noise

The output noise was 106.1 uVrms at tt, 97.3 at ss_cold and 118.4 at ff_hot (noise bench,
`signoff sim signoff/pertif.toml noise --schematic`, schematic core). A split by device, the same
deck with the integrated contribution of every device printed (`noise ... 1` and the noise2
plot, scratch run under build/), gave the two followers 69 % of the power at tt. The table gives
the contributions at tt before and after the fix, in uV^2.

| Device | Before | After |
|---|---|---|
| xbufn input device MIN | 2474.1 | 1902.0 |
| xbufp input device MIN | 2298.3 | 1660.5 |
| M1 | 1650.5 | 1599.8 |
| xbufp shunt device MSH | 1185.1 | 1140.0 |
| xbufn shunt device MSH | 1139.2 | 1206.6 |
| xbufn current units MP1 to MP3 | 371.2 | 190.8 |
| xbufp current units MP1 to MP3 | 340.9 | 159.7 |
| M2 and M3, 20 devices | 1328.2 | 1331.9 |
| pertif_trim | 249.6 | 241.9 |
| pertif_bias | 165.9 | 130.6 |
| pertif_gbias | 48.9 | 49.2 |
| total | 11252 (106.1 uVrms) | 9613 (98.0 uVrms) |

MIN and MSH each carry 0.3 uA in weak inversion, and the kit's model gives each about 1.9 times
2qI of drain noise, 54 nV/rtHz at the output. MIN's noise reaches the output as if it were at
the follower's input, so it follows the follower's gain, which peaked by 0.7 dB near 190 kHz.
MSH's noise is held down by the loop below its crossover and shows above it. Both put most of
their power between 100 and 400 kHz, outside the filter's band but inside the 1 MHz of the row.
In a simple model the integrated noise of one follower is about (1.9 n kT / 2)(1/CC + 2/CL)
whatever its current, so the current is no lever and only the capacitances are.

The fix raises CC on X from 40 x 40 um (3.3 pF) to 63 x 63 um (8.2 pF), which damps the loop
(phase margin 52.6 to 67.5 deg at tt) and removes the peak, and makes MSH 12/4 in place of
10/2, which halves its 1/f noise (134 to 66 and 77 uV^2 at tt) and keeps X, and so OUT, where
it was. The table compares the two designs (`signoff sim` at the three corners, schematic core,
0 and 100 nA where the bench runs both; figures are tt / ss_cold / ff_hot, the worst over codes
and ambient currents).

| Figure | Before | After |
|---|---|---|
| output noise, uVrms | 106.08 / 97.31 / 118.43 | 98.05 / 90.07 / 109.49 |
| follower phase margin, deg | 52.6 / 54.7 / 50.6 | 67.5 / 69.6 / 65.3 |
| follower gain at 100 kHz (model bench) | 1.031 / 1.036 / 1.024 | 1.042 / 1.040 / 1.040 |
| bandwidth spread, % | 3.52 / 3.77 / 2.72 | 6.44 / 4.51 / 9.08 |
| bandwidth spread, tt, 20 samples, % | 0.47 to 3.26 | 2.94 to 8.01 |
| THD, % | 0.617 / 0.639 / 0.582 | 0.537 / 0.536 / 0.527 |
| model f0 error, % | 0.710 / 0.552 / 0.856 | 0.587 / 0.513 / 0.830 |
| shunt device VDS at code 0, UT | 3.277 / 3.115 / 3.456 | 3.280 / 3.115 / 3.462 |
| input-referred VDDA ripple, nA/V | 12.5 / 66.3 / 9.3 | 11.2 / 58.8 / 8.5 |
| active current, uA | 4.819 / 4.377 / 5.567 | 4.819 / 4.377 / 5.567 |
| output error at READY, 0 nA, mV | 0.240 / 0.221 / 0.270 | 0.228 / 0.223 / 0.258 |
| output error after PRE, boost bench, mV | 0.247 / 0.440 / 0.279 | 0.235 / 0.421 / 0.265 |

The bandwidth spread grows because the slower follower lags more at the upper codes, which gives
a larger negative input conductance (note 50) and narrows their bandwidth. On the extracted core
the bandwidth rises with the code instead (doc/trim_sweep.md), so the two trends oppose there;
the extracted run was not made here.

Row output_noise_goal holds the noise to 100 uVrms at every corner and misses at ff_hot. Three
attempts were recorded with scratch copies of the noise, ac, boost and buffer_dc decks that
signoff wrote, the follower's netlist edited and the core from its schematic:

| Attempt | Change | Noise, tt / ss_cold / ff_hot, uVrms | Outcome |
|---|---|---|---|
| 1 | CC 8.2 pF on X, MSH 12/4 | 98.05 / 90.07 / 109.49 | kept |
| 1 | CC 10 pF on X, MSH 12/4 | 96.60 / 88.86 / 107.76 | X still rings when PRE falls at ss_cold: 1.44 mV of output error in the boost bench |
| 2 | CC 6.1 pF from X to OUT and 2.1 pF on OUT, a low-pass without the loop's zero | 88.07 / not run / 99.28 | bandwidth spread 43.8 % at tt and 50.2 % at ff_hot |
| 3 | CC 20 pF on X, MSH 12/4 | 92.38 / 85.36 / 102.55 | X is at 0.31 of 0.54 V when PRE falls at ss_cold, 10.6 mV in the boost bench |
| 3 | CC 40 pF on X, MSH 12/4 | 89.78 / 83.23 / 99.29 | X is at 0.46 of 0.54 V 78 us after PD release, past the 60 us wake |
| 3 | attempt 1 and a half unit (50 nA) in each follower | 96.88 / 89.02 / 108.26 | OUT falls by 5 mV, shunt device VDS 2.90 UT at code 0, ss_cold |

X starts from VSSA at each wake and only the follower's 0.3 uA charges CC, so CC is bounded by the
25 us of FAST, and a larger current costs headroom that the row buffer_headroom already lacks.
The core gives about 4200 uV^2 of the 12000 at ff_hot, so the followers would need less than half
their present noise there. The row stands in signoff/pending with 109.5 uVrms at ff_hot.

## 61 The boost lines coupled into IREF and the trim gate line

On the extracted core of revision 901334f the boost bench (`signoff sim signoff/pertif.toml boost
--corner tt,ss_cold,ff_hot`) left 2.28, 3.20 and 2.78 mV at the output after the boost (settle_mv,
row boost_settled at most 1 mV), where the schematic core gives 0.25, 0.37 and 0.28 mV
(`--schematic`). In the core channel FAST ran beside IREF for 348 um and IREF beside VBPT, and in
the bias channels VBPB ran beside VBPT and VBNB beside IREF. When FAST falls, these lines swing by
a volt or more, and the charge that reaches IREF and VBPT moves I1 for tens of microseconds behind
the gate-line low-pass.

Every channel now keeps the lines that swing at the end of the boost apart from IREF, VBPT and
vbpd by a shield line (VSSA beside IREF and the NMOS lines, VDDA beside VBPT and vbpd). The shields
are channel entries tied by the supply's trunk in the bias and by a drop to the rails at the west
edge of the core. The trunks are reordered so that a supply trunk or a free place stands between
the same groups, the inner NMOS boost unit is turned round so that nbs no longer shares a gap with
vbpd, and VBPT gets a line of its own in the PMOS channel so that its drops no longer run beside
FAST and FASTB. Where the lines to the gate bias cross the triode strings, a VSSA plate in metal2
keeps them off the VG gate bars and the R dummies. The bias cell is 6.3 um taller and the core
channel 4.9 um taller, and the core stays 565.0 by 165.8 um.

A first pass with shields alone left 1.49 mV at ss_cold. Copies of the bench's ss_cold deck with
the extracted netlist edited by hand (in build/, outside the project) separated the rest: with
every wiring capacitor removed the error was 0.37 mV, as on the schematic, and with every
coupling capacitor moved to ground it was 0.94 mV. The 32 fF between VBNB and VBPB of that pass
alone, moved to ground, gave 0.98 mV. While FAST is high, VBNB is joined to IREF and VBPB to vbpd, so that pair
coupled IREF to vbpd during the wake. A VSSA shield now parts them. What remains above the
schematic comes from the capacitance of the lines to ground, which slows the bias at the slow
corner. With every coupling moved to ground, removing the 255 fF of VBNB took the error from 0.99
to 0.71 mV, and removing that of IREF, or of vbpd and VBCT, to 0.90 and 0.83 mV. VBNB therefore has a free place
on either side in the core channel and in the mirror's channel, which takes its capacitance from
255 to 210 fF.

The table compares the coupling capacitances of the extracted core before and after, in fF.

| Pair | 901334f | 8fb649c |
|---|---|---|
| FAST to IREF | 37.2 | 0.28 |
| VBPB to VBPT | 16.8 | 0.27 |
| VBNB to IREF | 16.4 | 0.84 |
| IREF to VBPT | 21.9 | 0.25 |
| VBCT to VBPT | 10.8 | 0.28 |
| PDB to VBPT | 3.9 | 0.64 |
| VBPB to IREF | 2.7 | 0.15 |
| FASTB to VBPT | 1.9 | 0.12 |
| FAST to VBPT | 1.7 | 0.83 |
| VBNB to VBPB | 29.5 | 0.26 |
| nbs to vbpd | 13.8 | 0.05 |
| VBNB to VG | 4.4 | 0.11 |

On revision 8fb649c the same bench on the extracted core gives 0.30, 0.97 and 0.34 mV at tt,
ss_cold and ff_hot, so boost_settled is met with 0.025 mV to spare at ss_cold. The largest couplings
left between a switching line and a bias node are p2 to VBCT (1.32 fF), VBNB and VBPB to vbpd
(1.18 and 1.12 fF) and VBPB to VG (1.02 fF, at the feed devices). `signoff run
signoff/pertif_core.toml` on 8fb649c ended SIGNOFF PASS, with core_peak at 100.79, 101.14 and
100.60 dBOhm at tt, ss_cold and ff_hot and both planted faults caught. The planted fault
short_gates_swapped, applied to a copy of 8fb649c, still leaves 402.8 mV at tt in the boost bench
on the extracted core.
