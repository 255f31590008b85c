Design review of the plan
=========================

Before any circuit was drawn, the plan was checked against the requirements by working concrete
cases through it by hand (headroom, range, stability and start-up at the worst corner, the
logic's sequences and the CPU time of the longest run). Only faults that could be shown with a
failing case were kept. A second reading of the plan added cases C1 to C4. The plan carries every
fix below, and no limit of the specification was eased.

Each row names the test or run that covers it, with figures from the last CI run, on the
schematics except for the detector and pump, which are drawn and simulated from their extraction.
A run marked *later* belongs to a part that is not built yet and stands in
``signoff/pending`` until it is.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The divided clock crossed into the reference domain as a sampled toggle. At 3.4 GHz
       (fdiv near 106 MHz) some reference intervals hold two edges, a 128-cycle window reads
       120 instead of 136, every fast band reads slow and the search ends at code 0.
     - high
     - Two free-running Gray counters on fdiv (one on each edge), sampled on the falling
       reference edge. Only the rising-edge counter watches for loss of lock.
     - logic bench cases count_bank_top, count_bank_bottom, count_rise_at_sampling_edge,
       count_fall_at_sampling_edge and count_drifting_across_sampling_edge
   * - R2
     - One count of a 128-cycle window was 25 MHz, half a band step, and the search kept the last
       code that read fast. A band 1.5 steps wide then leaves the loop railed 13 to 45 MHz short.
     - high
     - Count both fdiv edges (12.5 MHz a count), add a fifth trial on the neighbouring code, and
       make every band at least 2 steps wide at the worst corner.
     - logic bench cases boundary_* (a target below, on and above two band boundaries); ``vco``
       row band_overlap (73.1% least, at slow)
   * - R3
     - Lock judged on window counts. A loop railed 5 to 7.5 MHz short slips once every few
       microseconds yet reads M in most windows, so lock is declared and never lost.
     - high
     - Lock and loss of lock are judged on phase through the detector's late flag (64 clean
       cycles for lock, 4 flags in 16 cycles for loss). cal_fail when the search ends at code 0
       or 15 still more than a band from target.
     - logic bench cases railed_band_slow_side, railed_band_fast_side, divider_leading_3ns,
       divider_lagging_3ns, unreachable_80mhz and unreachable_125mhz
   * - R4
     - The detector reset was an AND of up and dn into the active-low RESET_B, so both flops
       stayed cleared and the pump never acted.
     - high
     - A NAND of up and dn, through the delay and gated by en, drives RESET_B.
     - ``pfd`` bench (equal up and dn pulses at zero error) and ``loop_tran`` (net up time of
       137 ps a cycle and 0.91 mV more on C1 after a 50 ps late start at tt)
   * - R5
     - The pump sees the whole overlap of up and dn (0.40 to 0.50 ns at tt, about 0.93 ns at
       slow). With 5% up/down mismatch the static phase error reaches 47 ps at slow.
     - high
     - Budget the whole overlap (0.35 ns at tt, 0.6 ns at slow), match up and down within 2%
       over the vtune window and the two paths within 5 ps, for at most 17 ps.
     - project rows pfd_overlap_tt (0.326 ns at tt) and pfd_overlap (0.461 ns at slow);
       *later*: ``pfdcp`` rows static_phase_error and static_phase_error_mismatch
   * - R6
     - Phase margin fell below 55 degrees at slow, where the filter RC grows by 1.35, and the
       varactors' 0.25 to 0.45 pF on vtune pulled the third pole to 13 MHz.
     - high
     - C2 with R1 puts the second pole near 6 MHz (3.3 pF with 8 kOhm), and C3 counts the
       varactor load (0.4 to 0.5 pF in all).
     - ``nahvel_lpf`` holds R1, C1 and C2 of the table. The varactors alone put 0.55 pF on vtune,
       so C3 is a 1 pF MIM plus that load with R3 at 4 kOhm, which keeps the third pole near
       26 MHz and grounds the varactors' common node. ``scripts/loop_linear.py`` gives 59 to 63
       degrees over 150 to 450 MHz/V at 96 uA; ``model`` row phase_margin, 58.86 to 59.74
       degrees over the corners (clean-clone CI run at commit a17498c)
   * - R7
     - Trim set for K_VCO at vmid while the loop locks wherever 3.2 GHz falls in the band. With a
       tanh C-V the gain drops to 97 MHz/V 25 MHz from vmid and the bandwidth to 0.57 MHz.
     - medium
     - K_VCO within 20% over about 0.8 band step either side of vmid, and the model evaluates
       the loop at the lock point of each code.
     - ``model`` rows bandwidth_min and bandwidth_max, each code at its own lock voltage (0.713
       to 1.267 MHz)
   * - R8
     - vmid from a resistive divider charged C1 through 9 kOhm in 1.26 us, so the first count
       ran 30 MHz low.
     - medium
     - During preset the pump's buffer takes vmid and drives vctrl. The first trial waits 128
       reference cycles.
     - project row preset_settle: vctrl within 5 mV of vmid in 99 ns at tt and 103 ns at slow,
       against the 1.28 us wait
   * - R9
     - Preset was released at an arbitrary phase, up to 10 ns off, which needs a frequency
       excursion beyond a band's reach and slips cycles at slow.
     - medium
     - Divider and detector are held in reset after the search and released with preset on one
       reference edge, so the loop closes with about 1 ns of error.
     - ``loop_settle`` starts from a 1.00 ns error (first_error_ps) and settles in 1.61 us at tt;
       logic bench cases close_on_one_edge_tt, _slow and _fast
   * - R10
     - A band 1.5 steps wide overlaps by 33.9%, and a 0.6% MSB error or a 4.8% loss of varactor
       swing uses the whole margin above 30%.
     - medium
     - Each band at least 2 steps wide at the worst corner, the bank built from identical unit
       cells.
     - ``nahvel_vco`` bank of unit cells; ``vco`` rows band_overlap and band_width at every corner
   * - R11
     - A behavioural oscillator at 3.2 GHz needs 800,000 steps for 5 us of settling, over 15
       minutes a corner.
     - medium
     - Oscillator and divide-by-32 become one phase accumulator driven by vtune.
     - ``loop_settle`` prints time_points: 55,002 for 2.47 us at tt; its run is sized from the
       model's settling at each corner (1.78 to 3.75 us)
   * - C1
     - The late flag sampled up alone. When the divider leads by 3 ns, the reference edge
       resets dn within the late delay, so late stays low and lock is declared with a 3 ns
       error.
     - high
     - A second flop samples dn four delay cells after the divided edge and is re-sampled on the
       delayed reference clock; late is the OR of both flags.
     - project rows late_lead, late_lag and late_zero at every corner; logic bench cases
       divider_leading_3ns and divider_lagging_3ns on the plant's late flag. The logic with the
       drawn detector's own late flag is not simulated yet
   * - C2
     - No bench checked that the converter receives a usable 3.2 GHz clock. The output buffer is
       outside the loop, so a collapsed output at slow would pass every row.
     - high
     - ``loop_tran`` counts the oscillator periods at the output of the converter's clkinv_16,
       with crossings of 20% and 80% of vdd required in every period.
     - ``loop_tran`` rows lock_transistors_tt and lock_transistors (32 periods counted at the
       clkinv_16 output in every cycle); project row converter_clock on the ``c2c`` bench
   * - C3
     - A trim table set per corner passes bandwidth at every corner, yet a chip has one table.
       With the typical table, slow gives 0.66 MHz and fast 1.47 MHz.
     - high
     - One reset table (or an on-chip gain measurement) used by the model at every corner, with
       K_VCO taken over the whole range of lock voltages.
     - One reset table from ``scripts/trim_table.py`` over the loop cases of the three corners and
       the three crossings;
       ``model`` rows bandwidth_min and bandwidth_max at every corner (0.736 to 1.284 MHz,
       clean-clone CI run at commit a17498c)
   * - C4
     - A code chosen 0.8 band step off target at -40 C needs vtune near 1.2 V. Warmed to 125 C
       the varactor threshold falls by about 0.15 V and the loop needs 1.35 V, outside the window.
     - medium
     - Bands wide enough for search error plus drift over temperature and supply, and a bench
       that keeps the code chosen at one temperature extreme and reads vtune at the other.
     - ``drift`` rows drift_lock_min and drift_lock_max at slow and fast (pending, see F12)

Review of the first loop
========================

The first loop's netlists, decks, logs and waveforms were read at tt, slow and fast, and the
oscillator was run again at code 6 and tt with longer runs and with 1 pF on vtune. The revised
plan then went to one more reading. No limit of the specification was eased. The runs named
below are those of the last CI run (``signoff run signoff/nahvel.toml``), on the schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The vco bench fed vtune through a bare resistor and read within 5 ns of start, so it gave
       193 MHz/V at code 6 and vmid where the loop's own tuning runs gave 377 MHz/V.
     - high
     - Every bench reads the oscillator one way: vtune through ``nahvel_lpf`` from a source on
       vctrl, 10 ns runs at a 6.25 ps step read over the last 4 ns. The vco bench and
       ``nahvel/oscillator.py`` (the loop benches and the model) use the same circuit and loads.
     - ``vco`` reads 3208.3 MHz and 213.8 MHz/V at code 8 and vmid at tt; ``loop_settle``'s own
       runs at band 8 read 3209.6 MHz and 217.3 MHz/V (0.04% and 1.6% apart)
   * - F2
     - K_VCO of 326 to 424 MHz/V at vmid and about 90 MHz/V near 1.1 V; the crossover was
       already 1.3 to 1.5 MHz at the lowest pump current.
     - high
     - Varactors AC-coupled and biased from a threshold replica, W 128 a side; budget 150 to
       240 MHz/V at the lock voltage of every code that holds 3.2 GHz.
     - project rows kvco_lock_min (129.9 MHz/V at slow, pending) and kvco_lock_max on ``vco``;
       ``model`` rows bandwidth_min and bandwidth_max (0.713 to 1.267 MHz)
   * - F3
     - Pushing equalled K_VCO (-166 to -298 MHz/V), about 300 ps pp for 20 mV at 1 MHz.
     - high
     - Varactor bias from vref, off bank plates on vref. Two attempts recorded in
       doc/failures.md; the tank's common mode, ib_vco and vref still follow vdd.
     - project row pushing on ``vco`` (pending); ``model`` row supply_jitter_stretch
   * - F4
     - loop_tran's divided edge walked 47 ps (tt) and 123 ps (fast) in ten cycles in the
       direction of the injected error.
     - medium
     - See F13.
     - ``loop_tran``: the idle run walks 0.23, -15.29 and -0.40 ps at tt, slow and fast
   * - F5
     - The varactor works in inversion while the specification names an accumulation varactor.
     - low
     - The nfet_01v8's body is the substrate, so no accumulation device exists in it. README says
       so, and the schematic's notes too.
     - README
   * - F6
     - icp_ref's resistor was 0.35 um wide and R1 1.41 um, so Icp times R1 drifted with the
       resistor corners.
     - medium
     - icp_ref's resistor is nine units of W 1.41 and L 51, and R1 is three of the same units.
     - ``bias`` prints icp_ref_ua; ``model`` bandwidth rows at slow and fast
   * - F7
     - loop_settle used the varactor load fitted at tt at every corner.
     - low
     - The load is measured at each corner from the charge a step on vtune draws.
     - ``loop_settle`` reads 0.645, 0.733 and 0.494 pF at tt, slow and fast
   * - F8
     - The plan took K_VCO as growing with the cube of frequency across the bank; at 3.2 GHz the
       tank's capacitance is the same in every band, so only the lock voltage matters.
     - medium
     - "Every code" is every code that holds 3.2 GHz, each at its own lock voltage and trim.
     - ``model`` walks the bank from the search's band
   * - F9
     - Neither bias in the revised plan kept the tuning on the window.
     - high
     - AC coupling from vref, a stack of a level device and a one-finger varactor replica.
     - ``vco`` rows at tt, slow and fast; ``drift`` rows (pending: the oscillator slows by
       about 7% from -40 to 125 C for a cause not yet found)
   * - F10
     - One trim entry absorbs only about 1.8 to 1 of K_VCO spread.
     - high
     - K_VCO budget at every lock voltage; one table that the model derives from the loop
       cases of the three corners and three crossings (``scripts/trim_table.py``).
     - ``model`` rows bandwidth_min and bandwidth_max at every corner
   * - F11
     - Off bank units held their plates at vdd, and the PMOS pair's n-well sat at vdd.
     - medium
     - Bit inverters run from vref. The PMOS pair's source is vdd, so its body is on its source.
     - project row pushing (pending)
   * - F12
     - The varactor's threshold falls 0.17 V from -40 to 125 C, so a code chosen cold can need
       1.38 V hot.
     - medium
     - The replica bias tracks the threshold; bands at least 2.5 steps wide.
     - project row band_width on ``vco`` (3.42 steps at slow); ``drift`` rows (pending)
   * - F13
     - A start within 0.3 MHz does not bound loop_tran's walk, since the oscillator creeps
       1.8 MHz over its first 100 ns.
     - medium
     - The acting and idle runs start from one state, which a floating-filter run of the
       oscillator fixture places at 3.2 GHz, and the correction is their difference.
     - ``loop_tran`` rows lock_transistors at every corner: corrections of -10.20, -10.25 and
       -7.64 ps against a 50 ps late start
   * - F14
     - Drawn, the detector's whole overlap reached 0.490 ns at tt and 0.697 ns at slow (0.35 and
       0.6 allowed): the kit flops' own extracted parasitics slowed the reset-to-Q of the
       dfrtp_4 far more than the wiring did.
     - high
     - dfrtp_1 flops, each with a buf_2 on Q so that the reset loop sees a light node; the
       drivers resized for the buffers' edges. Since F17 the flops are dynamic flops of custom
       devices, and the drawn overlap reads 0.255 / 0.323 / 0.210 ns (signoff sim at bb2d6ba).
     - ``pfd`` rows pfd_overlap_tt and pfd_overlap, and pfd_overlap_drawn in
       ``signoff/nahvel_pfdcp.toml``, all on the drawn cell
   * - F15
     - Drawn, the pump balanced 64.5 / 95.3 / 66.9 ps away from zero offset (tt / slow / fast,
       30 allowed). Both PMOS steering switches sat under threshold while up and upb crossed at
       mid-supply, so the up current stalled into up_common and its charge went to idle.
     - high
     - Make-before-break drivers in the pump (a nor2_4 with tied inputs on each PMOS gate, a
       nand2_4 on each NMOS gate). They were taken out once because the closed loop settled 50 to
       77 ps early; a fault of the detector (its reset race, F16) and one of the bench (the loop
       deck's divided clock with a 194 ps edge against the reference's 25 ps, doc/failures.md),
       and with both mended they came back. The mismatch spread stays open.
     - ``pfdcp`` row static_phase_error: 19.5 / 18.4 / -17.2 ps, extracted (CI run at commit
       094b0f1); static_phase_error_mismatch misses (-105.3 to 132.0 ps over 24 seeds, pending);
       the fault cp_idle_sense is caught by the row idle_offset of ``signoff/nahvel_pfdcp.toml``
       (the idle branch's offset from vctrl, at most 3 mV; 406 to 495 mV under the fault)
   * - F16
     - The detector's reset pulse (0.33 to 0.36 ns drawn at tt) ended as soon as the first flop's
       Q fell, while the dfrtp_1's master latch, with CLK high, resets only through two series
       0.42 um hvt PMOS. At a 100 ps step the drawn up flop was left set 3 times in 300 cycles
       at tt and fired 85 extra short pulses, which made the agreement runs jump by 500 ps.
     - high
     - An o21ai_1 and a dlygate4sd3_1 hold rb low until a reset has lasted the delay; rb gains
       one gate input (doc/failures.md). The dynamic flops of F17 keep the hold: an a21oi_1 on
       rst with the same delay cell, and a reset gate whose release cannot outrun it.
     - project row pfd_reset_pulse on ``pfd`` (at least 0.66 ns, twice the width that failed);
       model_agreement on ``agreement`` (6.70 / 5.58 / 16.24 %, CI run at commit 094b0f1)
   * - F17
     - With mismatch the pump's balance spreads about 57 ps rms (-105 to 132 ps over 24 seeds),
       while up and dn overlap for only 0.31 ns; the idle buffer's offset was the suspect.
     - high
     - pfdcp prints for every seed the idle branch's offset, the detector's own skew and the
       overlap, and a fit (``scripts/balance_fit.py``) shares the spread among them. The
       detector's skew carried it (36.8 ps rms), so its kit flops and buffers became dynamic
       flops of large devices: the skew is now 2.97 ps rms and the spread at lock 9.7 ps rms.
       What remains sits in the pump's steering pairs at the window's ends; two schematic mends
       of those pairs and their drivers still miss, and the row stays pending after three
       recorded attempts.
     - ``pfdcp`` row static_phase_error_mismatch and its per-seed figures (signoff sim at
       bb2d6ba, hand runs in doc/failures.md); pending
   * - F18
     - The oscillator slows 7.1% from -40 to 125 C (fast, code 8, 0.85 V), and the preset at
       vdd/2 sits too near the window's top at fast.
     - high
     - For the oscillator's issue: preset at 0.47·vdd, drift at most 0.8%.
     - ``drift`` rows drift_lock_min and drift_lock_max, pending
   * - F19
     - Pushing is -95 to -236 MHz/V at slow, largest at code 0: the swing is likely clipped by
       the supply.
     - high
     - For the oscillator's issue: a current-limited core, then a regulator only if more than
       5 MHz/V remains.
     - ``vco`` row pushing, pending; stretch row supply_jitter_stretch
   * - F20
     - K_VCO falls to 123 to 130 MHz/V at 1.2 V at slow.
     - medium
     - For the oscillator's issue: one varactor section; the logic may measure K_VCO at two
       preset voltages if the bandwidth leaves its window.
     - ``vco`` row kvco_lock_min, pending; ``model`` bandwidth rows
   * - F21
     - bandwidth_min and the phase margin at slow sit close to their limits.
     - medium
     - The trim table is derived again after every oscillator or pump change.
     - ``model`` rows bandwidth_min (0.7428 MHz at slow) and phase_margin (56.17 deg), CI runs at
       commits c42cf54 and da5c270
   * - F22
     - No bench reads device stress at 1.89 V; the varactor's gate peaks 2.02 V above the
       substrate at ff and -40 C.
     - low
     - For the oscillator's issue: a ``stress`` bench at every corner.
     - not built yet
   * - F23
     - The plan said late looks at up and dn after the reference edge only, which misses a
       leading divider.
     - low
     - The design samples dn after a delayed divided edge; the plan's text is corrected.
     - ``pfd`` rows late_lead, late_lag, late_zero in ``signoff/nahvel_pfdcp.toml``
   * - F24
     - CI took 26.9 minutes before the noise estimate, the flow and the bring-up code.
     - medium
     - Each new bench measured; the loop runs cut (device bypass in the settling runs, the
       detector's input capacitance in loop_tran's floating run, the pump's preset run at 1 ns,
       the idle-sense fault moved off the faults phase).
     - README's CI time: 25.4 minutes in the clean-clone CI run at commit da5c270, 31.2 minutes
       at cbeb7c1 with the settling deck at trtol 3 (over the aim, open; doc/failures.md)
   * - F25
     - The steering did not finish inside the overlap: drivers at half current 190 to 230 ps
       after their inputs against an overlap of 210 to 320 ps, so the charge followed the gates'
       trajectories.
     - high
     - Three-stage drivers of custom devices on each of the eight gate lines, make-before-break
       from the middle stage's P and N ratio; drawn, the gates swing 10 to 90% in 37 to 54, 51
       to 66 and 29 to 48 ps at tt, slow and fast, against 60% of the overlap, 114, 145 and 83 ps
       (hand run, pfdcp at 0.85 V).
     - ``pfdcp`` switch_width per seed; row static_phase_error_mismatch
   * - F26
     - One steering pair was a follower at every vtune, so the common node stepped by the pair's
       own Vgs mismatch (dn_common 17.4 mV rms at 1.25 V).
     - high
     - Complementary switches of lvt halves on every branch.
     - ``pfdcp`` up_common_step_mv and dn_common_step_mv per seed
   * - F27
     - up_common carried the 23 trim cascodes' drains, about 330 fF drawn.
     - high
     - One cascode a side beside the switches, the trim units behind it, its gate level from a
       diode whose replica current follows the trim.
     - ``pfdcp`` common_ff: 60.2 and 59.7 fF at tt, 62.6 and 62.8 at slow, 57.6 and 57.7 at
       fast (up_common, dn_common), clean-clone CI run at commit 27d231c
   * - F28
     - The idle buffer's lvt PMOS pair alone gave about 4.4 mV rms of offset.
     - high
     - lvt input pairs of 50 and 100 um² a device, long standard-threshold fold sources and
       mirror.
     - ``pfdcp`` buffer_offset_mv per seed: 0.93 mV rms over the 24 seeds at lock (CI run at
       27d231c); row idle_offset
   * - F29
     - pfdcp's 1.4 ns pulses end before the dynamic flops re-arm, and the sliding-offset run was
       not repeated on them.
     - low
     - The bench's note names the 5 ns check on the dynamic flops; the sliding-offset run is
       part of the pfd bench.
     - ``pfd`` row pfd_extra_pulses in ``signoff/nahvel_pfdcp.toml``; by hand at slow and fast
       with 8 seeds on the grown detector (doc/failures.md)
   * - F30
     - The oscillator carries most of the random-jitter estimate through bias noise.
     - medium
     - For the oscillator's bias-noise issue.
     - *later*
   * - F31
     - The varactor-gate path's sensitivity is assumed, not measured.
     - low
     - For the oscillator's bias-noise issue.
     - *later*
   * - F32
     - Supply-induced jitter counts the oscillator's pushing alone.
     - medium
     - For the supply-induced jitter issue.
     - *later*
   * - F33
     - ``make loop`` failed on a fresh clone: loop_settle needs the extracted detector.
     - medium
     - ``make loop`` builds the layout and its extraction first.
     - ``make loop`` on a fresh clone with an empty HOME: locked at tt in 4.6 minutes (commit
       33d8eec)
   * - F34
     - The static-error allocation did not add up to its total.
     - low
     - Buffer carrier 0.32 fC rms, detector flops grown, 5.7 ps rms in all.
     - ``pfdcp`` carriers, ``scripts/balance_fit.py``: 5.1 ps rms at lock over the 24 seeds of
       the CI run at 27d231c (4.8 ps at 86fff27); the top of the window spreads wider and the
       row stands in pending (doc/failures.md)
   * - F35
     - Complementary switches of standard devices leave a hole in the window at ss, 1.71 V and
       -40 C.
     - high
     - lvt halves (pfet_01v8_lvt at L 0.35); sweep of vctrl at trim 15 at tt and at the cold
       crossing, recorded in doc/failures.md.
     - hand run in doc/failures.md; ``pfdcp`` steps per seed
   * - F36
     - Standard-threshold input pairs leave a gap in the buffer's input range near vmid.
     - high
     - lvt input pairs kept, offset reached by area.
     - input range by hand at the three corners and both crossings (doc/failures.md); row
       idle_offset
   * - F37
     - The clock path's delay follows an unregulated vdd.
     - high
     - For the supply-induced jitter issue.
     - *later*
   * - F38
     - The first order of the steps beyond the specification did not work.
     - medium
     - K_VCO measured by the logic first; second coil on a second core; programmable divider.
     - the plan's order
   * - F39
     - An RC on the varactors' gate level lowers K_VCO at the crossover.
     - medium
     - For the oscillator's bias-noise issue.
     - *later*
   * - F40
     - The drawn pump was channel-routed, 86,260 um², with 188 fF of wire on up_common.
     - medium
     - Redrawn as function blocks, each row with its own metal2 straps and straight metal3
       columns between rows, no trunk columns or channels: 176.1 x 152.9 um (26,924 um²),
       up_common and dn_common 18.4 and 15.4 fF of wiring, the switches, cascodes and common
       nodes side by side in the core (layout/nahvel_cp.tcl, doc/layout_pfdcp.png).
     - ``signoff/nahvel_pfdcp.toml`` area of nahvel_cp; ``pfdcp`` up_common_wire_ff and
       dn_common_wire_ff (clean-clone CI run at commit 27d231c)
   * - D1
     - The model used the pump's DC current, not its charge slope at the balance (1.2 to 1.6
       times more); fast read 1.69 MHz.
     - high
     - Slope measured per code; table from six loop cases; filter 1.5 times lower.
     - ``model`` bandwidth and phase_margin rows
   * - D2
     - The datasheet gave late as about 1 ns, said enable low turned every block off, and named
       neither the bandwidth's kind nor ref's drive.
     - medium
     - Four dlygate4sd3; buffers stay biased; open-loop unity gain; inv_4 drive.
     - doc/datasheet.md; no bench
