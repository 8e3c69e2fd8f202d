Design review
=============

Every finding of the design reviews of colter-ladder is listed below with its failing case, its severity,
the fix or the reason for none, the test or run that covers it, and its state. R1 to R10 come from the
review of the plan, cases 1 to 3 from the second review of the plan, F1 to F11 from the review of the
first cut, G1 to G5 from the review of the landed specification, M1 to M5 from the review of the
2 MHz mode's plan, and D1 from a report on the documents. A state names the run that showed it, and the
runs are described after the table. Items that are measured and not met stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 24 20 18

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State
   * - R1
     - The plan's banks stopped at 1.35 of nominal while ss_cold needed about 1.42. The code pinned at 31
       and the edge sat 4 to 6 % high there.
     - serious
     - Nominal RC is set so that tt needs t0 near 0.94 (CSCALE 0.9536, the replica's bank tied to it).
       The letter's units of at least 10 um a side were withdrawn at the review of the landed
       specification. Each bank part is built of the fewest exact squares instead, which keeps the MIM
       edge term alike across banks, the letter's intent.
     - ``cal`` bench (sensed and best code at every corner), own row ``code_margin``, bank rows
       ``bank_ratio_c0``, ``bank_ratio_c31``, ``bank_step``, ``bank_track_replica`` at every corner
     - Met (run4). Sensed codes 13, 30, 1 and 25, with the 1 MHz edge at code 12.48, 29.49, 1.15 and
       25.55 (tt, ss_cold, ss_hot, ff_hot). Bank ratio at code 31 from 1.333 to 1.364 over all ten sizes.
       The letter is withdrawn.
   * - R2
     - A four-input StrongARM subtracted two 0.8 V differentials. At 1.62 V and -40 C one gate of each
       pair sat below threshold, so the latch compared another quantity.
     - serious
     - The replica capacitor is precharged to -REF during reset, so its output crosses zero at T = RC and
       a two-input StrongARM judges a sign near VCM. The op-amp stores its own offset in unity gain
       during reset.
     - ``cmp`` bench with both inputs at VCM, row ``cmp_offset`` (tt, as locked); ``signoff sim
       signoff/ladder.toml cmp --corner ss_cold``
     - Met. cmp_offset sigma 2.24 mV at tt (run4). At ss_cold 2.07 mV sigma and a decision in 0.85 to
       0.94 ns, on the first cut.
   * - R3
     - The replica's reset still carried the reference current, so integration started about 25 % early.
       The switches' Ron*C of 80 to 135 ns left half of the last trial in a 50 ns reset.
     - serious
     - R_rep's inputs go to VCM during reset, the reset lasts two clocks, and the switches are sized for
       Ron*C of 7 ns or less at ss_cold and code 31 (the unity-gain switches widened to 20 um).
     - ``sensor`` bench, own row ``sensor_residue`` (1 mV or less) at every corner
     - Met (run4). 0.33, 0.14, 0.44 and 0.22 mV at tt, ss_cold, ss_hot and ff_hot.
   * - R4
     - SENSED resets to the code that the typical search returns, so ``cal_clocks`` had no event at tt
       and a dead search looked like a good one.
     - moderate
     - DONE rises on the edge that loads SENSED, and ``cal_clocks`` counts from CAL rising to DONE rising.
       The planted fault is aimed at the logic bench, because a fault reruns its row at every corner and
       the ``cal`` bench takes minutes a run.
     - Row ``cal_time``; ``tests/test_cal_post.py``; planted fault ``stop_search``, caught by
       ``logic_rtl``
     - Met (run4). 62 clocks and no restart at every corner and sample, and ``stop_search`` is caught.
   * - R5
     - Codes whose edge lies above 1.33 MHz (codes 0 to 15 at ss_cold) had no defined edge, and a NaN
       could win the choice of the best code.
     - moderate
     - The edge is the last falling -0.5 dB crossing before the gain first drops below -20 dB. Codes with
       no edge are dropped by name.
     - ``tests/test_filtermeas.py`` on the LC prototype, the prototype scaled to 1.5 MHz and responses
       with no crossing (``tests/cases/``); ``make pytest``
     - Met. ``python -m pytest -q tests`` passes.
   * - R6
     - The filter was predistorted to code 14 while the replica read its 400 ns at code 14.3. Every
       corner rounded about a point 0.65 % off, up to 2 % at the low codes.
     - moderate
     - t0 is defined once, as the continuous t at which the typical edge is exactly 1 MHz. The replica's
       bank is the filter's less half an LSB (FIX 0.70 - 0.65/62).
     - ``cal`` bench, rows ``cal_code`` (sensed against best, within 1 LSB) and the calibrated edge
     - Met (run4). cal_code +1, +1, 0 and -1 at tt, ss_cold, ss_hot and ff_hot. How far the replica sits
       from the filter is G2.
   * - R7
     - With single-pole op-amps of 60 MHz GBW the ladder's ripple was 2.5 dB. Under 1 dB needed about
       200 MHz, which no op-amp reaches at 1.4 mW into int3's load.
     - serious
     - A phase-lead MIM across every input resistor (tau = 1/omega_t), with omega_t*tau held by the
       constant-gm bias, MIM Miller capacitors and poly resistors. CL was 415 fF from F1, 480 fF with the
       2 MHz mode's bank switches, and is 450 fF with the drawn twin gates.
     - ``ota`` bench (``gbw_mhz``, ``wt_rc``), own rows ``ota_wt_rc`` and ``last_peak``, the ripple row
     - Met (run4). Ripple 0.565 to 0.707 dB at the four corners; 0.617 to 0.781 dB on the drawn cells
       (run9).
   * - R8
     - Sized for int3's load at R_u = 20 kOhm, six op-amps needed 15 mW or more against the 11 mW row.
       Raising R_u raised the noise, which was already over its stretch goal at tt.
     - serious
     - R_u raised (whole numbers of a 10 kOhm unit since F3), one op-amp cell, and the replica op-amp
       powered down after DONE. The binding 250 uVrms is budgeted at ss_hot, and the 180 uVrms stretch
       gives way to power.
     - Row ``power`` at tt, row ``noise`` at every corner
     - Met (run4). Power 6.59 mW at tt. Noise 142.5 to 210.6 uVrms, with the stretch missed at ss_hot
       and ff_hot as planned.
   * - R9
     - The HD3 budget assumed 40 dB of loop gain at 600 kHz, where a noise gain of 3 to 5 leaves 25 to
       31 dB.
     - moderate
     - HD3 is budgeted from the real loop gain. The output stage's open-loop third harmonic at 0.25 V
       peak a side must be -35 dBc or less.
     - ``hd3`` bench, row ``hd3`` at every corner
     - Met (run4). -97.7, -97.4, -83.3 and -97.2 dBc at tt, ss_cold, ss_hot and ff_hot.
   * - R10
     - Comparator 4 mV and op-amp 2 mV, the op-amp counted twice, gave 17 mV at 3 sigma against the 16 mV
       sensing budget.
     - moderate
     - The op-amp's offset is stored at reset by R2's precharge, and the comparator's 3 sigma is 12 mV.
       F4 later showed that the replica op-amp's offset stays in, and the budget counts it.
     - Rows ``cmp_offset``, ``ota_offset``, ``edge_mismatch``; own rows ``sensing_budget`` and
       ``sensing_budget_pct`` (F4)
     - Met (run4). Comparator 2.24 mV and op-amp 1.30 mV sigma. edge_mismatch 0.9867 to 1.0123 MHz over
       30 samples. With the comparator drawn and extracted: 1.81 mV and 1.13 mV, edge_mismatch 1.0029 to
       1.0083 MHz (run9).
   * - Case 1
     - An op-amp could latch with its output at a rail at power-up, and no bench ramped the supply.
     - serious
     - The common-mode feedback drives the output sinks, and bleed currents keep stage 1 on with the
       input pair off.
     - Rows ``startup`` (ladder and bias, supply ramped from 0 V) and ``startup_ota`` (two otas, from 0 V
       and from every node at VDD)
     - Met (run4). Worst 13.7 mV (startup) and 13.6 mV (startup_ota), both at ss_hot, against 20 mV.
   * - Case 2
     - The replica op-amp had no wake-up time before the MSB decision. The first ota's slow common-mode
       loop made it real, with a 5.65 mV residue and a search that ended at code 16 at tt.
     - serious
     - The first reset lasts 6 clocks (62 of the 64 clocks), and the ota's common-mode loop was fixed
       (Design failures of colter-ladder).
     - ``sensor`` bench, residue on the first bit after SENSE_EN rises (``residue_first_mv``, inside own
       row ``sensor_residue``)
     - Met at every corner (run4).
   * - Case 3
     - The plan held the ota's GBW within 10 % at every corner, while its constant-gm bias makes GBW
       follow 1/(R*C) over the corners, as the phase lead needs.
     - moderate
     - The target is omega_t*R_u*C_lead with IB from the bias cell, and GBW may lie from 30 to 60 MHz.
     - ``ota`` bench, own row ``ota_wt_rc`` (0.81 to 0.99) in ``signoff/ladder.toml`` and
       ``signoff/crossings.toml``
     - Met at the four corners (run4, 0.817 to 0.947). Open at one crossing, see F1.
   * - F1
     - At ff_hot the last ripple peak sat 0.04 dB from collapse, and the phase lead did not track across
       crossings of MOS against passive corners. One crossing had 1.27 dB of ripple, another a collapsed
       last peak at every code and a 0.82 MHz edge.
     - serious
     - The bias core was rebuilt so that its reference device copies the op-amps' input pair, and CL is
       415 fF. Codes with a collapsed last peak are dropped by name from the best code.
     - Own rows ``last_peak``, ``last_peak_mismatch`` and ``ota_wt_rc``; ``signoff/crossings.toml``
       (8 crossings, the ota and the 32-code sweep)
     - Last peak and ripple met at every corner and crossing (run4), with the last peak at -0.13 to
       +0.22 dB over the corners and +0.10 to +0.32 dB over 30 samples. ``ota_wt_rc`` is open at one
       crossing (1.006 against 0.99 at fast devices, R and C high, 85 C, 1.98 V) after three attempts
       (Design failures of colter-ladder). It stands in ``signoff/pending``.
   * - F2
     - CI took 62 minutes on 8 cores against a 120-minute cut on machines that may have 2 cores.
     - moderate
     - Only ``cal`` and ``power`` calibrate by transient. Noise and hd3 bisect for their code, 5 or 6 ACs
       in place of 32, and the mismatch samples skip the sweep.
     - The CI log's time
     - Open. run4 took 3718 s alone on 8 cores. Continued as G3.
   * - F3
     - The peak gains spread 2 dB (V1 -1.5, X2 0, V3 -1.0, X4 +0.5, V5 0 dB) against the specification's
       equal peaks.
     - moderate
     - The ladder was rescaled on a 10 kOhm unit with k = (7/12, 1/3, 7/12, 1/3, 1) and whole units per
       resistor.
     - ``peaks`` bench, own row ``peak_spread`` (1 dB or less)
     - Met (run4). 0.57 to 0.84 dB.
   * - F4
     - The comparator reads the top plates, whose difference at T = RC equals the replica op-amp's input
       offset, so R10's fix did not remove it. At the specification's bounds 13.4 mV of the 16 mV budget
       was spent.
     - moderate
     - The budget and the sensor's texts were corrected. The ``sensing`` bench prints for every sample
       the op-amp term, the reset's injection and the comparator's offset, and their sum.
     - Own rows ``sensing_budget`` (sigma of 5.33 mV or less), ``sensing_budget_pct`` and
       ``sensing_shift``
     - Met (run4). Sigma 2.72 mV (0.34 %), from op-amp 1.19, injection 0.71 and comparator 2.01 mV. On the
       drawn cells (run9): 2.28 mV (0.28 %), from op-amp 1.58, injection 0.52 and comparator 1.65 mV.
   * - F5
     - The bank rows judged one 10 pF bank. By the kit's MIM model the bridging banks read 1.30 at code 31
       at cap low and 1.39 at cap high, and the replica bank read 0.34 % low against the integrators.
     - moderate
     - Each bank part is built of the fewest exact squares, with bit 4 as two of bit 3's size. The
       ``bank`` bench judges all ten sizes, one bench-local subcircuit placed once per size.
     - ``bank`` bench, rows ``bank_ratio_c0``, ``bank_ratio_c31``, ``bank_step`` and own row
       ``bank_track_replica`` at every corner
     - Met (run4). Ratio at code 31 from 1.333 to 1.364, steps up to 2.40 %, replica within 0.057 % of
       the integrators. The bench's sizes are those of CSCALE 0.9711, 1.8 % above the built 0.9536.
   * - F6
     - ``sensed_moves`` could not fail, because the transient ended nine clocks after DONE and a restarted
       search changes SENSED only 62 clocks later.
     - moderate
     - The transient ends two clocks after DONE, and ``cal_post`` counts DONE falling and SENSE_EN rising
       after DONE (``search_restarts``).
     - Own row ``search_restarts`` (0); ``tests/test_cal_post.py`` on a record with a restart
     - Met (run4). 0 at every corner and sample.
   * - F7
     - The trim range's margin was a third of an LSB at ss_hot, where the 1 MHz edge lay at code 0.34.
     - moderate
     - t0 was re-centred (CSCALE 0.9536, the replica's bank tied to it), and mismatch runs are recorded
       at the slow corners.
     - Own row ``code_margin`` (code of the 1 MHz edge within 0.5 to 30.5); ``make mismatch-slow``
       outside CI
     - Met (run4). 1.15 (ss_hot) to 29.49 (ss_cold), and 0.51 to 30.38 at the crossings (Design failures
       of colter-ladder, "Trim-bank units under 10 um a side"). In the ss_cold
       mismatch run 6 of 30 samples end at code 31 with edges of 0.975 MHz or more (Calibration in the
       mismatch run at the slow corners).
   * - F8
     - The schematics carried no estimated wire loads.
     - moderate
     - One rule of 0.1 fF/um, with 200 um for a net inside a block and 500 um between blocks, and the
       leaf cells' half perimeter for their own nets. The drawn cells' extractions replace their loads:
       the ota's first, then the comparator's, the bias cell's and the transmission gate's.
     - Every bench; ``cmp``, ``sensor`` and ``ota`` benches at tt compared with the loads and without;
       each drawn cell's own configuration (``signoff/ota.toml``, ``strongarm.toml``, ``bias.toml``,
       ``tgate.toml``)
     - Built on every level; every bench simulates the four drawn cells extracted (run9). The
       comparator's decision went from 0.55 to 0.86 ns at tt with the estimated loads and is 2.42 ns
       extracted (Design failures of colter-ladder, "Wire loads on the leaf cells", "The drawn comparator
       decides four times slower"). The open twin gates' extracted arrays took 0.2 dB off the 1 MHz
       mode's last peaks; CL and CL2 were set again ("The filter with the twin gates extracted").
   * - F9
     - Rows that the specification's CI paragraph names were not locked (stability with the common-mode
       loop, start-up, the logic's bench and flow, the main function at typical alone).
     - moderate
     - The lock now holds them.
     - Rows ``edge_typical``, ``stability``, ``stability_cm``, ``startup``, ``startup_ota``,
       ``logic_rtl``, ``logic_gates`` and the flow rows
     - Met (run4).
   * - F10
     - The idle replica's leakage through its closed switches lifted VCM by 13 mV at ff_hot.
     - minor
     - The VCM switches close only while RESET and SENSE_EN are both high.
     - Own row ``vcm_idle`` (within 2 mV), ``sensing`` bench with SENSE_EN low
     - Met (run4). 0.000 mV at every corner.
   * - F11
     - One planted fault of four existed, and the pending list did not name the others.
     - moderate
     - Four faults: ``rb_one_segment`` (caught by ``ota_wt_rc``), ``miller_wrong_output`` (caught by LVS
       in ``signoff/ota.toml``), ``stop_search`` (caught by ``logic_rtl``) and ``bank_bit3_squares``
       (caught by ``bank_ratio_c31``).
     - signoff's fault runs of ``signoff/ladder.toml`` and ``signoff/ota.toml``; since the cells were
       drawn, also ``strongarm.toml`` (``latch_gates_swapped``), ``bias.toml`` (``rb_copy_source``) and
       ``tgate.toml`` (``tgate_pmos_gate_on_en``), each caught by LVS
     - Met (run4). Ladder 3 of 3, ota 1 of 1. run9: ladder 4 of 4 (``twin_enable_inverted`` added; the
       R_b fault now planted in the drawing and the schematic alike), each drawn cell 1 of 1.
   * - G1
     - The whole-circuit transient resolves the trim search only with the benches' 0.2 ns clock edges.
       With 1 ns edges DONE never rose at tt, and with 2 ns edges the search ended at code 16 where the
       best code is 12.
     - serious
     - The step control, not the logic: across a slow edge the step grew to 0.8 ns and one step took the
       clock tree's and the flops' transitions at once. A source that nothing loads (VBRK in
       ``benches/dut.inc``) puts the breakpoints of a 0.2 ns edge where the clock crosses mid-supply, so
       the step restarts small there whatever the edge. With 0.2 ns edges they fall on the clock's own,
       and the cal bench costs nothing more. The datasheet accepts 0.2 to 2 ns.
     - ``make clock-edges``: the whole circuit's calibration with 0.2 and 2 ns edges at tt and ss_cold,
       and the trim search alone on a 0.1 ns step with 2 ns edges at every corner
       (``doc/clock-edges.md``); the ``cal`` bench at tt
     - Met (clock-edges). 62 clocks in every run, codes 13 and 30 at both edges, the search alone code 31.
   * - G2
     - cal_code reads +1, +1, 0 and -1 at the four corners while the 1 MHz codes lie near rounding
       boundaries, so the row says little about how far the replica sits from the filter. The spread is
       0.37 LSB or more, centred above zero.
     - moderate
     - The ``cal`` bench prints the replica's continuous crossing code (``code_rep``) and its offset from
       the filter's 1 MHz code (``code_offset_lsb``), at every corner and for every mismatch sample. The
       offsets straddle zero but span 1.06 LSB over the corners, wider than the row's window, so no
       centring of the replica meets it; the shift to the middle was not made, since it would put
       ff_hot's search one decision from a cal_code of -2.
     - Own row ``code_offset`` at every corner, ``code_offset_mismatch`` (printed) over the samples,
       ``make cal-crossings``; tests/test_code_rep.py (known answers, both orders, no bracketing pair)
     - Pending. -0.008, +0.682, +0.246 and -0.378 LSB at tt, ss_cold, ss_hot and ff_hot (cal bench,
       signoff sim, 2026-12-24); ss_cold misses by 0.18 LSB (design failures, "The replica's offset from
       the filter spans 1.06 LSB over the corners"). With the bank switches sized for the 2 MHz mode
       and CL 480 fF: -0.132, -0.561, +0.463 and -0.760 LSB, a span of 1.22 LSB (run8). With the cells
       drawn and extracted and CL 450 fF: -0.097, -0.502, +0.443 and -0.729 LSB, 1.17 LSB (run9).
   * - G3
     - CI took 61.7 minutes alone on 8 cores against the specification's 30. Every ``cal`` corner run
       solves 34 operating points by true gmin stepping, and hd3 runs at reltol 1e-4.
     - moderate
     - Operating points by Newton: nodesets on the bias core, the op-amps' first stages and the idle
       replica op-amp, read from each corner's own first operating point. hd3 at reltol 1e-3 (its floor
       -121 dBc at every reltol tried) with its stopped clock's edges past the record. The ota simulated
       from Magic's extraction with parallel fingers merged (184 devices into 43), a third off every
       whole-circuit transient.
     - The time of run5, a clean-clone ``.ci/run`` on 8 cores; the logs of every bench at tt (no gmin
       stepping); the cal bench's code, clocks and code_rep at tt, ss_cold and at half the largest step
     - Met for 40 minutes before the 2 MHz mode: 2136 s in run5, 2154 s in run6 alone on the machine.
       Open for the specification's aim of 30: the cal bench's 30 samples are most of the time. With the
       2 MHz mode's rows 2996 s in run8 (M5); with the three cells drawn 2924 s in run9.
   * - G4
     - The review table was not where the specification names it, the tests' inputs were built in code,
       three files cited a tracker entry, and one bench spelled out 70 instances.
     - minor
     - This table. The tests read their records from ``tests/cases/``, written by
       ``tests/cases/make_cases.py``. The files say what they are. The ``bank`` bench places one
       subcircuit of seven banks once per size.
     - ``tests/test_cases.py`` (the generator writes exactly the committed cases); ``python -m pytest -q
       tests``; the ``bank`` bench at tt and ss_cold before and after its subcircuit
     - Done. 81 tests pass (run5). The bank bench's 79 printed figures and 4 rows are identical before and after
       at tt and ss_cold (``signoff sim signoff/ladder.toml bank``).
   * - G5
     - The model computes the filter at s = j*omega only, so the long records that the specification
       gives to the model have no model to run on, and a receiver's verification team cannot place it in a
       testbench.
     - moderate
     - Real differential input and output ports, and the five integrators' state equations stepped by the
       trapezoidal rule at 0.5 ns from the same admittances as the AC form, BW2 included. The op-amp is
       1/A = 1/A0 + s/omega_t + (s/omega_2)^2, fitted at the edge: a single pole put the 2 MHz mode's last
       peak 0.6 dB low at ss_hot.
     - ``model_check`` (sines at 100, 500 and 900 kHz, and at 2 MHz with BW2 high, within 0.05 dB of the
       model's own AC; a step in each mode; BW2 raised mid-record); ``make model-long`` (36 tones for 1 ms
       in each mode against the AC, Long record through the real-number model)
     - Done. model_check 0 failures (run8); the long record within 0.00002 dB inside the edge and -93.6
       dB of the AC at every tone (``make model-long``).
   * - M1
     - The 2 MHz edge lands low, out of the calibration's reach. The lead cancels the op-amp's phase lag
       but not its gain loss, and the bank switches' Ron*C weighs twice. At ss_cold the edge at the
       sensed code is 1.892 MHz, 3 LSB off.
     - serious
     - The op-amps scale with the mode: the bias cell's BW2 legs raise IB0..IB4 1.8 times, which doubles
       the loaded omega_t at tt (1.90 times at ff_hot, 2.04 at ss_hot). The bank switches were widened to
       W = max(6, 65 um/pF C_bit), Ron*C_bit at most 0.21 ns at ss_cold (5.3 ns before). Without their lead
       the 1 MHz mode needed CL 480 fF (from 415) and CSCALE 0.9569 (design failures, "The banks' bit
       switches were part of the filter's lead").
     - ``cal`` bench rows ``edge2`` and ``cal_code2`` at every corner; ``bank_tau_sw``
     - Done. edge2 1.9906, 1.9838, 1.9345 and 2.0090 MHz and cal_code2 0, +1, +1 and 0 at tt, ss_cold,
       ss_hot and ff_hot (run8); bank_tau_sw 0.21 ns at ss_cold.
   * - M2
     - With the op-amps unchanged every phase deviation doubles at 2 MHz, and the last peak would span
       0.90 dB in a 0.85 dB window.
     - serious
     - As M1. The op-amps' second pole and the closed gates' load on the virtual grounds do not scale, so
       each twin carries a lead CL2 of 190 fF of its own, set between ss_hot and ff_hot.
     - ``last_peak2``, ``ripple2`` at every corner, ``last_peak2_mismatch`` and ``ripple2_mismatch`` over
       the 30 samples
     - Met, at the window's edges: last peak -0.350 dB at ss_hot (limit -0.35) and ripple 0.977 dB at ff_hot
       (limit 1.0) (run8); with the twin gates drawn and extracted and CL2 235 fF, -0.332 dB and 0.984 dB
       (run9). The corners span 0.83 dB of last peak, about the window; the op-amp's spread of
       omega_t with the mode (1.90 to 2.04 times) sets it.
   * - M3
     - The twin gate cannot meet its Ron and its capacitance at mid-rail. Sized for 300 Ohm at tt it is
       2.1 kOhm at ss_cold, and sized at ss_cold it puts about 0.45 pF on the virtual ground and moves the
       1 MHz mode.
     - serious
     - Each twin's gate was WN = WP = 225/N um, so that its Ron is 0.94 % of the string's 2 MHz resistance
       at ss_cold for every N. Drawn, it is an array of K units of 5 um (17 for three units), the fewest
       no higher in Ron: 0.80 to 0.94 %. The 1 MHz mode was signed off again with the open gates in place,
       extracted, after CL and CL2 were set again.
     - ``twin_gate_ron`` (bank bench, every corner), ``twin_gate_c_open`` and ``twin_gate_c_closed``
       printed; every 1 MHz row
     - Met. Ron 141 ohm at ss_cold (0.94 %), 35 ohm at tt; 84 fF open and 302 fF closed at ss_cold, 78 and
       449 fF at tt, as one schematic device (run8). Drawn and extracted (run9): Ron 0.94 % at ss_cold and 0.21 % at tt; 132 fF open and 406 fF closed at ss_cold, 125 and 568 fF
       at tt. Every locked row
       of the 1 MHz mode met (run9).
   * - M4
     - The 2 MHz edge budget did not add up, at 5.2 % (5.9 % with the gate's terms) against 5 %.
     - moderate
     - The budget is the 1 MHz mode's own error plus what does not scale with the mode, each bounded at
       ss_cold: bank switches 0.21 ns (about 0.8 % of the edge at 2 MHz), twin gates 0.94 % of the
       resistance (about 0.5 % of the edge), twin matching 0.2 %.
     - ``edge2`` and ``edge2_mismatch``
     - Met. The 2 MHz edges lie -3.3 to +0.5 % from 2 MHz at the corners (run8), the 1 MHz edges -0.7 to
       +0.9 %; the largest error, ss_hot's, comes with its low last peak, not with these terms.
   * - M5
     - The CI time was under-counted. Every 2 MHz row at every corner costs about 115 CPU-minutes on a run
       already at 62 minutes.
     - moderate
     - CI keeps the ``cal`` bench's one extra AC a run and the bisection at the four corners, and noise,
       HD3, power and the mode change at tt. noise2 and hd3_2 at every corner are ``make modes2-corners``,
       recorded in The 2 MHz mode at every corner.
     - The CI log's time (README)
     - 2996 s (49.9 min) in run8, against 2154 s before the 2 MHz mode; 2924 s in run9 with the three
       cells drawn. The README gives the slowest benches.
   * - D1
     - The datasheet claimed a held code across temperature and the 2 MHz mode beyond the corners.
     - moderate
     - Claims narrowed in datasheet, README and design notes; the 2 MHz failure is unfixed.
     - None; no configuration runs it
     - Open (reported runs)

Runs
----

run4
   ``.ci/run`` on a clean clone of the commit "Bisection for the noise and hd3 benches' code ..." with an
   empty HOME, alone on 8 cores: every configuration in ``signoff/``, the ladder's four locked corners
   and 30 mismatch samples at tt, the ota extracted in all six positions and the trim search as the
   stock flow's routed netlist. ota and ladder SIGNOFF PASS, crossings SIGNOFF OPEN on ``ota_wt_rc``
   ("colter-ladder", section "Results").

clock-edges
   ``make clock-edges`` on the commit "Clock edges from 0.2 to 2 ns ..." (its documents not yet
   committed), two runs side by side: SIGNOFF PASS, 1545 s (Calibration with slow clock edges). Its
   whole-circuit runs were repeated on the merge that brought the merged ota (``make clock-edges``,
   ended by another job before the search alone ran): 62 clocks and codes 13 and 30 at both edges again.
   The search alone's deck and netlist did not change.

run5
   ``.ci/run`` on a clean clone of the commit "ota fault: its build draws the GDS alone ..." with an empty
   HOME on 8 cores, 2026-12-24, two runs of another job beside it for its first 13 minutes: 2136 s, rc 0.
   ota SIGNOFF PASS, ladder SIGNOFF OPEN on ``code_offset`` (38 of 39 rows, faults 3 of 3), crossings
   SIGNOFF OPEN on ``ota_wt_rc``.

run6
   The same on a clean clone of the commit "Bank bench at the ladder's CSCALE 0.9536 ..." alone on the
   machine: 2154 s, rc 0, the same verdicts.

run7
   ``.ci/run`` on a clean clone of the commit "Merge branch 'main' into model" (b6c3e22), the 2 MHz mode
   built, with an empty HOME alone on 8 cores: 3979 s, rc 0. ota SIGNOFF PASS, ladder SIGNOFF OPEN on
   ``code_offset`` and ``startup2``, crossings SIGNOFF OPEN on ``ota_wt_rc``; faults 4 of 4.

run8
   The same on the commit "The power bench raises BW2 after DONE ..." (b4a3b50), where the power bench
   took the mode change: 2996 s, rc 0, the same verdicts.

run9
   The same on the commit "signoff/pending: the spread's half width" (dfe166a), with the comparator, the
   bias cell and the transmission gate drawn and every bench simulating the four drawn cells extracted:
   2924 s, rc 0. bias, ota, strongarm and tgate SIGNOFF PASS; ladder SIGNOFF OPEN on ``code_offset`` and
   ``startup2``, crossings SIGNOFF OPEN on ``ota_wt_rc``; faults 4 of 4.

``make codes``, ``make modes2-corners``, ``make model-long``
   The ladder over the 32 codes in both modes at the four corners; the 2 MHz mode's noise and HD3 at the
   four corners (The 2 MHz mode at every corner); a long record through the model (Long record through
   the real-number model).

``make mismatch-slow``
   30 mismatch samples of the calibration at ss_hot and at ss_cold, outside CI, on an earlier commit with
   Yosys's netlist of the trim search (Calibration in the mismatch run at the slow corners).

the bank bench before and after
   ``signoff sim signoff/ladder.toml bank --corner tt`` and ``--corner ss_cold`` on the commit before the
   bench's subcircuit and on the commit that brought it, each printed figure compared by value.
