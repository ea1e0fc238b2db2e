Design review
=============

The plan was reviewed before design work, and a second reading of the plan added two cases
on the controller. After the first cut, the revised plan was read against the first cut's
cells, benches and sizer, which were exercised on copies, and that added cases 11 to 19. A
review of the drawn core, with probes on copies of its column decks, added cases 20 to 25. Each
finding below was worked through as a concrete failing case. The table gives the fix adopted and the
test or run in this project that covers it. Where that test is not built yet, the finding is
listed in ``signoff/pending`` and the table says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A read at tt cost 2.7 to 3.5 pJ: 21 input flops clocked every period behind muxes
       (1.6 to 2.4 pJ), unbudgeted SAE, PRE_N and sense-amplifier nodes, and full-swing
       bitlines (0.83 pJ).
     - Blocks read_energy
     - A and WE load through an lgcp_1 clock gate once per accepted access and D only on a
       write, so only the four sequencer flops clock every period. The bitcell's read current
       is sized for a partial bitline swing. Every line is budgeted, and the sizer's energy
       objective counts the column's share of SAE and PRE_N.
     - The sram bench prints the charge of each block per read (``q_ctrl_fc``, ``q_dec_fc``,
       ``q_array_fc``, ``q_pre_fc``, ``q_sa_fc``, ``q_wd_fc``) from the top's separate supply
       pins, beside ``e_read_pj``.
   * - 2
     - The SR latches hold Q between reads, so a read of 0x5555 after 0x5555 moves no output.
       An edge measure then fails, keeps an old value or finds the next read's edge. The first
       read after power-up starts from latches in an unknown state.
     - Blocks read_access and readback
     - One untimed read of row 15, then rows 0 to 15, then the inverse written and read on rows
       15, 10, 5 and 0, so every timed read toggles all 16 outputs. A bit counts only if Q held
       its complement at E1 and the written value at E3. A timed read without 16 transitions
       gives a failing access time (999 ns). sa_decide makes an untimed decision of the other
       sign first.
     - ``tests/test_measure.py``: a synthetic record with one output that never moves must give
       the failing access time and fewer than 320 bits; the slowest read must set the access
       time whether it comes first or last. The sequence is typed out by
       ``scripts/gen_benches.py``.
   * - 3
     - Drawn blocks listed only under their parent would be simulated as schematics with no
       warning, and the bitcell had no bench of its own.
     - Blocks the extracted rows
     - bitcell, rowdec, slice4 and ctrl are the listed cells from the first cut, and
       precharge, senseamp and writedrv are files of slice4's schematic. ``benches/bitcell_write.sp``
       holds one bitcell on a loaded bitline pair.
     - ``signoff/iricol.toml`` lists the four leaf cells and gives slice4 and the bitcell their
       layout keys, so sa_offset, sa_decide and sram simulate both extracted, and the run
       names each figure's netlist. ``signoff/slice4.toml`` and ``signoff/bitcell.toml`` run
       DRC, LVS and each cell's own row on its extraction. Covered by the clean-clone CI run of
       commit e9604c4, which ran all three configurations.
   * - 4
     - Circuit faults patched into the schematic never reach a netlist extracted from the GDS,
       so they would not be caught once slice4 is drawn.
     - Blocks the planted faults
     - A fault in a drawn block patches its layout script together with its schematic, with
       ``build = "make layout"``.
     - ``signoff/slice4.toml`` plants two faults with ``build = "make layout"``. The input
       finger on the wrong drain patches the layout script alone and was caught by lvs in the
       clean-clone CI run of commit e9604c4. The tail at ten times its length patches the
       layout script and the schematic, but it can catch nothing while slice4_decision fails
       without it, so it is listed in ``signoff/pending``. ``signoff/iricol.toml`` plants the
       model's fault (the equalizer gated by SAE, patched into the layout script and the
       schematic, with ``build = "make layout"``) and the controller's (sense enable on the
       wordline's edge, patched into the RTL). In the clean-clone CI run of commit 58e75b5 the
       first was caught by model_agreement and the second by ctrl_bench.
   * - 5
     - The offset budget held only the threshold term. Length mismatch alone gives about 4 mV
       at ff for a minimum-length pair, and an 8-sample estimate near the limit lets the
       30-sample row fail about half the time.
     - Blocks sa_offset_sigma (risk)
     - Pair lengths above minimum. The sizer requires 6 mV or less from 8 seeds at both ss and
       ff, and the chosen candidate is run with the row's 30 seeds at all five corners.
     - ``tests/test_sizer*.py`` rejects a candidate at 7.9 mV from 8 seeds. The sa_offset bench
       runs 30 seeds at all five corners in every sign-off run.
   * - 6
     - A whole-circuit run of about 3,400 PSP devices takes about 27 minutes, close to the
       default 30-minute time-out, and on 2 cores CI comes near its 120-minute limit.
     - Risk to CI
     - ``minutes = 60`` on the sram and standby benches, the KLU solver (the cold corners ran
       past 60 minutes with the default one), clock gating in place of 21 muxes, and only
       measured nodes saved.
     - The timed sram runs at every corner, before and after KLU, are recorded in the sram
       run-time note in ``doc/notes``.
   * - 7
     - In the slow Liberty, E1 to SAE is about 0.55 ns and E0 to WL about 0.74 ns, longer than
       first budgeted, and the precharge was sized only at ss although its PMOS are slowest at
       fs.
     - Costs margin
     - Control-path budgets taken from the slow Liberty (0.75 ns and 0.6 ns). Precharge,
       equalizer and reset PMOS are checked at fs as well as ss.
     - The sram bench prints ``t_e0_wl_ns``, ``t_e1_sae_ns`` and ``t_restore_ns`` at every
       corner, unlocked.
   * - 8
     - With the clock stopped from time zero and no mismatch, cells and latches can start near
       VDD/2 at ff and draw tens of uA against a 10 uA limit.
     - Risk to standby and first reads
     - The standby bench sets every cell, SR latch and register with ``.ic`` from a list typed
       out by ``scripts/gen_benches.py``, pulses RST_N, and averages the current only after
       every storage node is checked within 10 % of its rail. The sram bench's untimed first
       read settles the SR latches.
     - ``measure/standby.py`` refuses a record with any storage node off its rail
       (``tests/test_measure.py``), and the standby bench prints ``v_rail_error_max_v``.
   * - 9
     - The address flops are clocked through lgcp_1, which adds 0.1 to 0.2 ns at ss, while a
       WLEN flop clocked directly would reach the predecoder first. The old row is then pulsed
       at the start of every access, and during a write that pulse overwrites another row.
     - Blocks readback (risk at every corner)
     - The sequencer flops, WLEN among them, are clocked through an always-enabled lgcp_1 of
       their own, so WLEN and A_q see the same clock insertion delay, and the dummy WLEN stage
       in rowdec keeps its inverter of margin.
     - The sram bench prints ``v_wl_unsel_max_v``, the highest unselected wordline over every
       access, and ``signoff/iricol.toml`` holds it to 0.3 V at every corner as a row of its own.
   * - 10
     - The sram bench simulates the Yosys netlist of the controller, while the routed one adds a
       clock tree, port buffers and wire load. That changes the skew between A_q, WLEN and PRE_N
       and can add 0.3 pJ or more per read.
     - Risk to read_energy and readback
     - ``make ctrl`` runs the stock flow on the controller and writes its SPICE netlist from the
       routed netlist, with each net's extracted wire as the kit's ``cparasitic``. The sram and
       standby benches simulate that netlist.
     - The sram and standby benches of the clean-clone CI run of commit 58e75b5, which
       simulated the routed controller. Against the Yosys netlist (run of commit ad45aeb) the
       access time at ss rose from 3.33 to 3.76 ns, E0 to the wordline at ss from 1.26 to
       1.77 ns, and the read energy at tt from 3.52 to 4.24 pJ, of which the controller's
       supply rose from 1.44 to 2.19 pJ.
   * - 11
     - At ss with a 50 mV input, a PMOS isolation pair gated by SAE cuts the input gates off
       the bitlines while the tail is still off. The gates then follow TAIL down by about
       0.5 V, the pair's current drops more than tenfold, and the cross-coupled NMOS mismatch
       is no longer divided by the pair's gain.
     - Blocks sa_decision
     - The input gates stay on the bitlines while the pair integrates, and no isolation opens
       before the column has decided. The common-mode kickback that remains is paid within the
       bitline line of the energy table, and neither SAE edge may lift a bitline above VDD.
     - The sa_decide and sa_offset decks on floating bitlines with 16 columns of SAE load, at
       every corner, and ``v_bl_max_v`` of sa_decide and ``v_bl_over_vdd_mv`` of the sram
       bench, printed unlocked.
   * - 12
     - At tt, SAE at 12 fF a column with wire is 0.31 pJ a read before PRE_N, a buf_16 costs
       about 80 fJ of internal energy an edge, the controller's flops and clock gates come to
       at least 0.6 pJ, and the first cut's output chain and a 1 um2 cross-coupled NMOS gate
       add about 0.7 pJ, so the energy lines summed to more than 2 pJ.
     - Blocks read_energy
     - Every line of the energy table is priced from its devices and the kit's Liberty: at most
       8 fF a column on SAE and 3 fF on PRE_N, buffers sized for their edges, a minimum output
       chain, a cross-coupled NMOS pair near 0.3 um2, and at most 18 fC a column from the
       bitline node. The table has almost no margin.
     - The sram bench's charge of each block per read at tt, recorded against each line in the
       read-energy note in ``doc/notes``.
   * - 13
     - With drain and source unordered, the tail and an input device share TAIL and match the
       differential-pair rule, and so do the input device and the cross-coupled NMOS at MID,
       the write driver's enable and data devices, the SR latch stacks, and precharge and
       keeper at BL. Taken in line order, the tail claims an input device and the real input
       pair is never tied.
     - Blocks the sizer
     - Each channel is oriented from the rails (the nets on bulk terminals) by the shorter path
       of same-type channels, a device with both terminals equally far is no pair candidate,
       and series stacks are never pairs.
     - ``tests/test_sizer_patterns.py``: the stacks stay untied, beside renamed, reordered and
       drain-source-swapped copies of each cell.
   * - 14
     - The first cut's CI run took 61 minutes on 8 cores and about 420 core-minutes (256 for
       the 150 offset samples, 155 for the five sram runs), over 3 hours on a 2-core machine
       against CI's 120 minutes.
     - Risk to every landing
     - 180 core-minutes for a whole ``signoff run``: the sram bench at most 20 minutes a corner,
       the offset samples 60 core-minutes, the rest 20. The offset deck forces no 1 ps step,
       runs seven bisection steps after its end checks and sets its input without parsing the
       circuit again.
     - The README's table of each bench's time per run and in all, from the last CI run.
   * - 15
     - With SAE tied low, the offset deck's bisection printed 59.94 mV for every seed, so the
       30-sample sigma was 0 and passed both the row and its stretch goal.
     - Hides sa_offset_sigma
     - Before the search, the deck simulates both ends of its bracket and prints
       ``offset_mv = 999`` and ``bracket_ok = 0`` unless the decisions are opposite and at
       the rails.
     - ``tests/test_benches.py`` applies ``tests/cases/patches/sae_low.patch`` to a copy and
       runs the deck at ss, which must print the failing figure; the same test failed with
       the end check removed.
   * - 16
     - The decision deck's buf_16 drove one slice4 (about 220 fF) where the controller drives
       16 columns (about 0.86 pF). With the other twelve columns added, the decision at ss
       went from 421 to 552 ps.
     - Hides sa_decision
     - PRE_N, SAE and WDEN in both sense-amplifier decks come from dfrbpq_1 flops and the
       controller's own buffer cells, loaded by the other twelve columns' gates as the same
       kit devices, typed out from the cells by ``scripts/gen_column_load.py``. The sizer
       simulates the same decks.
     - sa_decide at every corner in CI, and ``tests/test_benches.py``, which fails when the
       bench's buffer cells differ from the controller's.
   * - 17
     - Both decks drove each bitline from an ideal source through 2 kohm, so kickback
       recovered within about 50 ps, while in the array the bitline floats on about 30 fF.
     - Hides kickback
     - The bitlines are precharged by the slice's own precharge and then float on the array's
       wire and fifteen cells' junctions. Level switches with charge-cancelling dummies set
       the input while they float and release before SAE.
     - sa_decide prints the lowest bitline of the timed read (``v_bl_min_v``) and the highest
       over the run (``v_bl_max_v``), unlocked. The first cut on these decks is recorded in the
       column-bench note in ``doc/notes``.
   * - 18
     - Renaming the senseamp's nets lost 8 true ties and invented 7 false pairs, renaming
       precharge's ports dropped its pair, writing the BLB side's drains and sources the other
       way round lost the input and cross-coupled pairs, a 2:1 mirror became 1:1, a cascode
       mirror was missed, and a saturated offset search at ss also marked ff.
     - Blocks the sizer
     - The structural rules above, cells joined through slice4's instance lines, mirrors that
       keep their ratio, cascodes found, and saturation kept per corner.
     - The renamed, reordered and drain-source-swapped copies in ``tests/test_sizer_patterns.py``,
       and the sizing record in ``doc/sizing``.
   * - 19
     - Dropping the feasibility factor or taking the best of all points left the loop tests
       passing, tied lengths were never unequal, the offset rule was tested at ss only, and in
       the measurement tests a best-of in place of a worst-of, one summed supply, a dropped
       complement condition, an energy window shifted by a period and a 12.5 ns standby record
       all passed.
     - Hides faults
     - A binding constraint in the loop test, unequal lengths in a tied pair, the offset rule
       at ss and ff (6.0 mV accepted, 7.9 mV rejected), records whose reads and writes differ
       in either order, supply currents that differ from pin to pin, and a standby record
       shorter than its averaging window, which must fail.
     - ``tests/test_sizer_*.py`` and ``tests/test_measure.py``; the mutations applied to copies
       and the test that caught each are listed in the measurement-test note in ``doc/notes``.
   * - 20
     - 10 mV on one cross-coupled NMOS gate moved the offset by 9.4 mV at ss and at ff: the
       input pair left saturation before the outputs split, so the latch NMOS pair, at 0.3 um2
       a side, and not the input pair set the sigma.
     - Blocks sa_offset_sigma
     - The sa_sensitivity bench measures each pair's share, and the sizer searched the latch
       pairs' W and L with the input pair, the tail, the resets and a MID load. Its choice
       keeps a 0.32 um2 latch NMOS a side behind a 4.1 um2 input pair on a wide tail; on the
       extracted slice the latch NMOS still reaches the input at 0.84 to 1.03, and the row
       stays open (note on the sense amplifier's decision time and offset).
     - The sa_sensitivity bench prints every pair's sensitivity at tt in each sign-off run
       (it runs for the column_offset row), and ``make sensitivity`` at ss and ff by hand;
       sa_offset_sigma at every corner on the extracted slice, in the clean-clone CI run of
       commit a01da25.
   * - 21
     - At ss the SAE edge took 245 ps at the tails and the first output inverter tripped only
       when OUT was near 0.2 V, 265 ps before SR on the drawn slice.
     - Blocks sa_decision
     - An output stage that trips high (a wide PMOS on OUT against a minimum NMOS) with both
       SR nodes driven, at most two stages from OUT to SR. A local sense-enable driver per
       column was tried and taken out, because its two stages cost about 160 ps against the
       sharper edge (note on the sense amplifier's decision time and offset).
     - sa_decide prints the SAE edge at the tails (``t_sae_rise_ps``) beside the decision at
       every corner on the extracted slice, in the clean-clone CI run of commit a01da25.
   * - 22
     - The column alone took 2.05 pJ at tt before the controller's 2.19 pJ.
     - Blocks read_energy
     - Taken up by the read-energy work that follows this one.
     - Not covered yet; ``iricol:spec:read_energy`` stays in ``signoff/pending``.
   * - 23
     - The routed controller's energy came from one supply pin, with about 1.7 pJ of it
       unexplained.
     - Blocks read_energy
     - Taken up by the read-energy work that follows this one.
     - Not covered yet; ``iricol:spec:read_energy`` stays in ``signoff/pending``.
   * - 24
     - With no mismatch, columns 0 and 3 of the extracted slice read -16.4 and +12.7 mV at tt,
       because each column coupled to its neighbours' bitlines and outputs.
     - Hides a systematic offset
     - VSS rails on Metal1 to Metal3 at every column boundary, so every column sees the same
       neighbours.
     - The column_offset row (the largest nominal offset of the four columns at tt, at most
       2 mV) on the sa_sensitivity bench, in the clean-clone CI run of commit a01da25.
   * - 25
     - The sizer's reduced run rejected every candidate against a 600 ps flip and a 50 mV
       bitline limit, tighter than any row, and its space held none of the latch areas.
     - Blocks the sizer
     - Constraints from the rows with a margin (360 ps at every corner, 6 mV from 8 seeds at
       ff and fs, restore, equalize, 0.2 V over VDD) and a space of fifteen sizes in three
       levels: the input pair, tail and MID load; the latch pairs, resets and equalizer; the
       output stage and SR set devices.
     - The sizer's full run of 20 initial and 40 guided candidates, whose table is in
       ``doc/sizing``; ``tests/test_sizer_*.py`` hold the constraints and the level search.
   * - 26
     - The datasheet named no Q load, input activity or read history for its access, energy and
       model rows, and gave the worst decision at ss.
     - Misleads users
     - Conditions stated; worst decision at slow devices, 1.08 V, 125 C.
     - The datasheet's tables.
