=====================
PERTIF design review
=====================

The plan was reviewed before design work by reading and hand calculation, against the
specification and its locked rows. Each finding was worked as a concrete failing case at the
worst corner. The table below gives the case, its severity, the fix taken into the design (or
the reason for none) and the run or row that shows it. A second review of the plan added the
cases R-1 and R-2, a review of the first cut the cases RV-1 to RV-6, and the review of release 2
the cases R2-1 to R2-3 of its wake.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR-1
     - A trim law I1 = Ib (1 + code/4) gives an upper span of 23 to 24 % once M1 leaves ideal
       weak inversion and carries 100 nA of ambient current, against a 25 % row.
     - serious
     - I1 = Iu (2 + code) with Iu = 0.30 uA, ideal span +30 % / -55 %. M1 is sized for an
       inversion coefficient near 0.04 at code 8.
     - rows trim_span_up, trim_span_down (ac bench, both ambients)
   * - DR-2
     - With the gate-bias diode's source on the replica node, the replica carries I1/N plus
       the diode current, so VG - V(P) moves by 27 to 77 mV over the codes at ss_cold and the
       bandwidth spread reaches 14 to 27 %.
     - serious
     - A matched NMOS sink takes the diode current out of the replica node, so the replica
       carries exactly the copy current, I1/9. The replica never sees the ambient current.
     - rows bandwidth_spread, bandwidth_spread_mismatch; ``make review`` run gbias
   * - DR-3
     - With the clock running in power-down, nine sequencer flip-flops draw about 250 nA
       through their clock pins and leak 25 to 55 nA at ff_hot, and VDDD was not measured.
     - serious
     - pertif_pgate switches the sequencer supply off with a pfet_01v8 header while PD is
       high, forces PRE high and READY low from the VDDA side and holds the sequencer reset
       until its supply is up. CLK reaches the flip-flops through a buffer on the switched
       supply, so in power-down it meets two gates only. The current rows measure VDDA plus
       VDDD.
     - rows powerdown_current, active_current; ``make review`` run pd_midcount
   * - DR-4
     - A follower input device with its body on VSSA has a gain of 1/n (0.71 to 0.80), so
       the peak falls to 97 to 98 dBOhm at tt, and its output at ff_hot, code 0, drops below
       the 4 UT that the shunt device needs.
     - serious
     - The input device sits in its own p-well with its body on its source, and its current
       density is at least 30 times below M1's.
     - rows peak_transimpedance, buffer_stability, buffer_gain (fault fvf_body_on_vssa,
       design note 48), buffer_headroom (bench buffer_dc)
   * - DR-5
     - M2 and M3 give about 0.4 % second harmonic at 0.2 V overdrive, so with M1's 0.56 %
       only 0.2 % is left for the third harmonic and the buffers.
     - minor
     - M2 and M3 are budgeted 0.45 % and kept at 0.2 V overdrive or more.
     - row thd
   * - DR-6
     - Precharge at code 0 takes 45 us at tt and 61 us at ss_cold, COUNT of 58 to 63 puts
       READY past 60 us, and COUNT = 0 was undefined.
     - minor
     - The wake timeline uses the codes that the trim picks (5 to 11), COUNT is at most 56,
       COUNT = 0 releases PRE on the first clock after the synchroniser, and the system bench
       uses COUNT = 48.
     - rows wake_ready, wake_settled
   * - DR-7
     - With n = 1.43, gm1 = 80 uS needs 3.0 uA, not 2.8 uA.
     - minor
     - Budgets corrected. The active budget is 4.6 uA with the sequencer.
     - row active_current
   * - DR-8
     - The mirror that makes I1 from 100 nA multiplies the noise of its front devices by
       about 30, about 146 uVrms at 0.2 V overdrive, 154 uVrms in all against the 150 uVrms
       stretch row.
     - minor
     - Front devices at 0.35 V overdrive or more. A gate-line low-pass shorted during PRE is
       not built yet and stands in the pending list.
     - stretch row output_noise
   * - R-1
     - At ss_cold, with the bodies of M2, M3 and the gate-bias diode on VSSA, the body effect
       raises VG to about 1.57 V against the 1.42 V that the 1.62 V supply allows, and only
       about 0.05 V of overdrive is left.
     - serious
     - M2, M3 and the diode sit in isolated p-wells with their bodies on the replica node R,
       which tracks V(P). The diode's source is a single PMOS unit with no cascode.
     - rows triode_overdrive and diode_feed_headroom, bench gbias, on the extracted core;
       row thd
   * - R-2
     - Capacitance between P and Q adds gm1 Cx to the bandwidth term, and gm1 runs from
       16 to 130 uS over the codes, so 0.5 pF of wiring between the nodes moves the spread
       past 15 % on the extracted core while the schematic passes.
     - serious
     - P and Q are wired apart in the drawn core, with VSSA shields between the C1 and C2
       rows of the capacitor array. Extraction gives 54.8 fF from P to Q, 44 fF of it inside
       M1's finger row. pertif_core is simulated from its extracted netlist, coupling
       capacitances included, in every row of the sign-off at every corner.
     - every filter row of signoff/pertif.toml on the extracted core; signoff/pertif_core.toml
       (DRC, LVS, extraction, row core_peak)
   * - RV-1
     - The bias chain set three figures at once. Its 0.42/4 reference diode alone gave 236 of
       the 292 uVrms of output noise at tt, 1 V of 100 kHz ripple on VDDA read as 592 nA per
       volt at the input, and mismatch spread the untrimmed f0 at code 8 from 76 to 102 kHz at
       ss_cold, so 2 of 20 samples trimmed to code 15.
     - serious
     - Every current unit is 0.42/16 (PMOS) or two 0.42/16 in series (NMOS), at 0.3 to 0.36 V
       of overdrive. The DAC gate line runs through a low-pass of twenty triode NMOS and
       5 pF returned to VDDA (about 3 kHz), shorted and boosted while PRE is high. The
       gate-bias feed and sink are bias units too.
     - stretch row output_noise; bench psrr; row trim_code_mismatch (10 samples at each
       corner); rows f0_trimmed_mismatch, wake_ready, wake_settled
   * - RV-2
     - The sequencer's count depended on the time step: the kit's flip-flop netlists settle
       in either state within one long step. At ss_cold the whole circuit woke falsely 2.5 us
       after PD release, the reset was released through an inverter fed by a slow ramp, and
       VDDS dipped by 130 to 330 mV at clock edges.
     - serious
     - The reset is released through a Schmitt trigger. VDDS has 9 pF of decoupling. In the
       whole-circuit transients the sequencer runs as logic (the synthesised netlist in
       Icarus through d_cosim); its transistor cells stay where their current is measured.
       The benches fail a READY that is high at release, rises before COUNT + 1 cycles,
       falls again or never rises.
     - ``make convergence``; row vdds_droop; pertif::ready_edge in benches system and idd,
       with its tests; planted fault vdds_decap_on_vdds
   * - RV-3
     - At code 0 the followers' outputs sit 74 to 102 mV above VSSA, which leaves the shunt
       device in triode (3.13 to 3.45 thermal voltages across it, 4 needed).
     - moderate
     - Not fixed. Codes 2 to 15 keep 4 thermal voltages at every corner and both ambients;
       codes 0 and 1 do not. A wider or longer input device and a lower follower current
       were tried (design note 50): each step that lowers the input device's current density
       adds gate capacitance that the lagging follower turns into a negative input
       conductance, and the bandwidth spread over the codes rose to 10 to 76 % before the
       shunt device reached 4 thermal voltages at ss_cold. A level shift ahead of the
       follower would change the buffer's topology and needs its own review first.
     - row buffer_headroom (bench buffer_dc, every corner, both ambients, all 16 codes),
       in the pending list with its best figure
   * - RV-4
     - At ss_cold the thd bench's operating point failed gmin and source stepping and started
       from a state with 62 uA of supply current; no start-up bench existed.
     - moderate
     - The new bias has no self-biased loop, so it has one operating point. The startup bench
       ramps both supplies from 0 with the whole circuit and starts from a discharged circuit.
       The filter benches start the followers' X nodes from a nodeset; the operating points
       that still need it are found by ngspice's dynamic gmin stepping, never by source
       stepping.
     - row bias_startup; design notes "Operating points that still need gmin stepping"
   * - RV-5
     - The idd bench preset its READY time, so a READY that never rose passed, and the active
       current of an IP that never woke was judged. The ac bench printed a spread where a
       code had no band edge.
     - minor
     - A missing, early or falling READY fails the idd and system benches. The ac bench
       prints no spread or span where a code lacks a peak or a band edge. The idd bench
       wakes with COUNT = 48, because the gate line settles only while PRE is high.
     - row active_current; tests of pertif::ready_edge
   * - RV-6
     - With COUNT = 48 READY comes at 52.5 us where COUNT = 16 had settled at ss_cold, and
       COUNT = 8 left 30 to 123 mV; nothing keeps a user from programming a short count.
     - minor
     - The premise no longer holds. With the present bias the gate line settles only while PRE
       is high, and COUNT = 16 and 24 leave 65 to 470 mV; the smallest working count is 40 at
       tt and ss_cold and 32 at ff_hot (design note 53). The benches kept COUNT = 48 until the
       FAST boost of R2-2 and use COUNT = 24 since. The
       sequencer has no floor on the count, because the count needed depends on the corner and
       COUNT = 0 stays defined; the datasheet gives the smallest working count and says that a
       PD pulse while awake costs a whole wake.
     - ``make count-sweep``; rows wake_ready, wake_settled; row sequencer_bench (COUNT = 0, 1,
       16, 48, 63, PD in the count, a PD pulse shorter than a clock period)
   * - R2-1
     - The output error at READY fits to about 0.98 mV at an infinite count at ss_cold (1.10,
       1.49 and 3.21 mV at COUNT 48, 40 and 32), so a 1 mV target cannot be reached by a faster
       bias alone.
     - serious
     - The residual was traced on the extracted core before the change (design note 55): the
       boost switches' gate wiring into VBPT and IREF gave most of it, the P to Q switch about
       0.13 mV. The drawn core now shields every switching line from IREF, VBPT and vbpd
       (design note 61), and the boost ends three cycles before PRE.
     - ``make residual``; rows wake_settled_fast (own, 1 mV), boost_settled (own, 1 mV); fault
       short_gates_swapped
   * - R2-2
     - COUNT 24 gives 26.5 to 28.4 us of PRE, but IREF needs about 8 us from VSSA at 100 nA and
       VG, fed by one unit, about 18 us after the gate line is down.
     - serious
     - While FAST is high the IREF node is kicked, the gate line's low-pass is shorted by a
       transmission gate and pulled by twelve more units, and VG is fed by three units into six
       strings. COUNT 24 is chosen from a sweep in steps of one at ss_cold with the shortest
       count phase of PD (datasheet section 6.2).
     - ``make count-sweep``; rows wake_ready_fast (own, 30 us), wake_settled_fast, boost_settled
   * - R2-3
     - Steps of the boost switches at the PRE edge land on P alone, just after P leaves Q.
     - serious
     - The sequencer's output FAST falls three cycles before PRE, so diode-connected M1
       absorbs the boost switches' steps while P and Q are still joined. On the schematic core
       FAST falling with PRE would leave 0.76 mV against 0.22 mV (design note 55).
     - row sequencer_bench (FAST edges at COUNT 0 to 3, 16, 24, 48, 63); ``make residual``
       (variant fast_with_pre)

Review runs
===========

``make review`` runs, with ``signoff sim`` at tt, ss_cold and ff_hot, the benches gbias (rows
triode_overdrive and diode_feed_headroom) and buffer_dc (row buffer_headroom) of signoff/pertif.toml
and the benches pd_midcount and pgate_fast of review/pertif_review.toml, and keeps the printed
figures in build/review. The figures below come from its run on the circuits and benches of revision
ef8715e, with COUNT = 24. pertif_core is simulated from its extracted layout, and the followers,
pertif_pgate and the sequencer from their schematics (the sequencer as transistors of its kit cells
in pgate_fast). The code is 8 unless the run sets the codes.

.. list-table::
   :header-rows: 1
   :widths: 14 50 12 12 12

   * - Run
     - Figure
     - tt
     - ss_cold
     - ff_hot
   * - gbias
     - VG - V(P) over codes 0, 8 and 15 at 0 and 100 nA (DR-2), mV
     - 784.2 to 790.3
     - 807.2 to 813.2
     - 764.5 to 770.6
   * - gbias
     - VGS - VT of M2 and M3 (R-1), mV
     - 251.9 to 259.6
     - 234.7 to 242.4
     - 289.3 to 296.9
   * - gbias
     - VDDA - VG, across the PMOS unit that feeds the diode (R-1), mV
     - 545.6 to 630.9
     - 306.2 to 382.7
     - 796.2 to 892.8
   * - buffer_dc
     - OUTP = OUTN = shunt drain-source voltage at code 0, 0 nA (DR-4, RV-3), mV
     - 84.7
     - 73.7
     - 101.9
   * - buffer_dc
     - the same at code 2, 0 nA, mV
     - 111.8
     - 98.4
     - 132.6
   * - pd_midcount
     - READY after the second release of PD, which was raised 20 us into the count (DR-3), us
     - 28.50
     - 28.51
     - 28.50
   * - pd_midcount
     - highest READY before the second release, mV
     - 0.10
     - 0.18
     - 0.11
   * - pd_midcount
     - PRE 5 us after PD rose again, V
     - 1.80
     - 1.62
     - 1.98
   * - pd_midcount
     - switched supply VDDS and sequencer reset 8 us after PD rose again, V
     - 1.65, 0.00
     - 1.50, 0.00
     - 1.74, 0.00
   * - pgate_fast
     - FAST and PRE asleep, V
     - 1.80, 1.80
     - 1.62, 1.62
     - 1.98, 1.98
   * - pgate_fast
     - reset release, FAST falling, PRE falling and READY rising after PD release (R2-3), us
     - 0.79, 24.50, 27.50, 28.50
     - 1.39, 24.51, 27.51, 28.51
     - 0.51, 24.50, 27.50, 28.50
   * - pgate_fast
     - FAST and PRE after PD rose again, V
     - 1.80, 1.80
     - 1.62, 1.62
     - 1.98, 1.98

DR-2: VG - V(P) moves by about 6 mV over the codes at every corner, against 27 to 77 mV in the
plan's circuit. R-1: with the triode pair's bodies on R, M2 and M3 keep at least 234.7 mV of
overdrive at ss_cold, and the PMOS unit that feeds the diode keeps at least 306 mV across it.
The planted fault that put those bodies on VSSA is retired, because the feed's own loss of
current held VG back and the fault passed both rows (design notes, "The planted fault on the
triode bodies is no longer caught"). DR-3: PD raised in the middle of the count forces PRE high
and READY low, switches VDDS off and holds the reset, and the count starts again on the next
release. VDDS falls slowly after PD rises, because the decoupling of RV-2 has no path to
discharge but leakage; the reset is held low all the same. DR-4 is met for the gain (rows
peak_transimpedance and buffer_gain) but not for the output level: at code 0 the shunt device has
74 to 102 mV across it where 4 UT is 94 to 118 mV, and code 2 is the lowest code that keeps 4 UT
at every corner. That case (RV-3) stays open in the pending list under ``buffer_headroom``. The
buffer_dc figures come from ``signoff sim signoff/pertif.toml buffer_dc`` at the three corners,
the bench that ``make review`` now runs; the other figures are from the ``make review`` run of the
drawn core before it.
