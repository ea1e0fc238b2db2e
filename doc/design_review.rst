Design review
=============

The plan was reviewed before design work, and a second reading of the plan added two cases
on the controller. Each finding
below was worked through as a concrete failing case. The table gives the fix adopted and the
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
     - The sram bench prints the charge of each block per read (``q_ctrl_pc``, ``q_dec_pc``,
       ``q_array_pc``, ``q_pre_pc``, ``q_sa_pc``, ``q_wd_pc``) from the top's separate supply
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
     - ``signoff/iricol.toml`` lists the four cells. The extracted check (pex of slice4 in the
       sa_decide deck) comes with the layout, which is pending.
   * - 4
     - Circuit faults patched into the schematic never reach a netlist extracted from the GDS,
       so they would not be caught once slice4 is drawn.
     - Blocks the planted faults
     - A fault in a drawn block patches its layout script together with its schematic, with
       ``build = "make layout"``.
     - Not built yet. The four faults come with the layout, the model and the controller's
       bench, and are listed in ``signoff/pending``.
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
     - The controller's SPICE netlist is to be written from the flow's routed netlist with its
       wire capacitance, and used in the sram and standby benches.
     - Not built yet: the controller's flow is pending, and so is this case
       (``ctrl_routed_netlist`` in ``signoff/pending``).
