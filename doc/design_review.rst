Design review
=============

The plan was reviewed before design work by reviewers who worked cases through it by hand, and a
second reading of the plan added three cases (R1 to R3). After the first cut a second round read its
netlists and the revised plan (DR9 to DR18), and a third round read the landed macro and its CI
(DR19 to DR27). Each finding is kept here with the test or run that
covers it. A finding that no run covers yet is marked pending, and its row is in signoff/pending.
Figures are from the schematic periphery with the drawn cell, precharge and array extracted, and
name their run in the README's table of results.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - Two steps of 27.5 mV, 3 mV of pulse droop and 2.6 mV of settling residue add up to more
       than the 55 mV window, so a threshold just under code 0 can lock code 2.
     - serious
     - Steps of 25 +- 1 mV, residue under a tenth of a step before a trial (N_SETTLE of 40 cycles,
       at least the measured settling to 2.5 mV), and a sweep on the regulated rail itself.
       Thresholds and the locked level are both the rail just before the pulse.
     - reg_step prints every step and ``t_settle_fine_ns``; the macro bench prints
       ``wl_margin_mv``. Every step lies between 18.9 and 25.5 mV at the six corners, and the
       residue falls under 2.5 mV within 333.2 ns at ss_hot, the slowest corner
       (``t_settle_tenth_ns``), inside N_SETTLE. The 25 +- 1 mV step budget was replaced by DR16.
   * - DR2
     - A plain 5T OTA loop cannot reach 50 degrees without losing step accuracy.
     - serious
     - Miller capacitor with a nulling rppd from VDD_WL to the pass gate, pass sized for 105 mV
       at ss_cold code 15.
     - reg_loop over all codes: 57.58 degrees worst (tt, code 0) over the six corners. The loop
       gain of 40 dB at every code was replaced by DR16.
   * - DR3
     - A sweep that starts a level with the cell already holding the first write's value reports
       the lower direction.
     - serious
     - Every level starts with each cell holding P, so its ~P and P writes flip every cell both
       ways. After a level that fails, the next levels lie above it, where a cell left holding ~P is
       tested in its failing direction by the P write and its other direction passed lower down.
       A threshold is the lowest level from which every higher level passes.
     - tests/test_sweep_asym.py (a cell made asymmetric by a series gate source in both signs, the
       answer is the higher direction), and the count of cells that pass, fail and pass again
       printed by the macro bench.
   * - DR4
     - The search starting before the rail is up raises CAL_ERR on a good cell, and cells left
       holding ~P let a trial pass wrongly.
     - serious
     - RST_N low for 1 us after the ramp while the regulator starts (N_START is now 4 cycles),
       read-back of the initial pattern with one retry.
     - The controller testbench (a rail that comes up 125 cycles late, retry cases), the logic
       bench over threshold maps (a rail that rises from 0 after reset, and one that starts 100
       cycles late: CAL_ERR for a cell that needs 948 mV, a lock after the retry for one that
       needs 931 mV), and the macro bench, whose row 15 powers up holding ~P.
   * - DR5
     - The read-access budget was closed at -20 C only.
     - serious
     - Transistor path budgeted at 2.1 ns at ss_cold, replica bit line on VDD_WL for SAE.
     - read_access at ss_cold at -20 C and 85 C: 2.71 and 2.66 ns at -20 C, 2.74 and 2.66 ns at
       85 C (clean-clone CI of bc7cc41): met.
   * - DR6
     - The CI budget did not add up.
     - serious
     - Two samples for the macro rows and a time budget a run.
     - Every macro run prints its CPU time: 1245 to 3955 s with mismatch and 902 s without in the
       clean-clone CI of bc7cc41 (5361 s on 8 cores, 492 CPU minutes), over budget and pending
       (DR15). The first cut's CI on a clean clone took 1731 s on 8 cores.
   * - DR7
     - Finite OTA gain leaves a level error that moves with corner, so a threshold near code 0 is
       judged against the wrong level.
     - serious
     - The macro bench judges a threshold against the measured level of code 0, and reg_step
       prints every settled level and ``level_error_mv``.
     - reg_step: 11.4 mV at tt, 74.2 mV at ff_hot and 23.9 mV at sf_cold: pending (DR16).
   * - DR8
     - Bit-line power over the array's share because the word line stays high to the clock edge.
     - minor
     - The word line of a read ends right after SAE.
     - analog_power at tt, 0.248 mW.
   * - DR9
     - The replica word line carried half a real word line's load, so SAE fired early at low codes.
     - serious
     - The replica word line is driven by a wl_driver and carries the other 28 pass gates of a word
       line and its wire estimate. The macro bench prints the smallest data-line split at SAE over
       every read, and at the lowest code that the run reads.
     - The project row sense_split (``macro.split_min_mv`` at least 6 sigma of the sense offset plus
       20 mV, 50.3 mV) at every corner with mismatch: 50.8 to 112.2 mV in the clean-clone CI of
       bc7cc41: met.
   * - DR10
     - The word-line PMOS was five times too weak for its stated rise at 0.6 V.
     - serious
     - 6 um in four fingers, four times the first cut.
     - The project row wl_rise (``macro.wl_rise_lowest_ns``, 10 to 90 % at the lowest code that the
       run pulses, at most 1 ns) at every corner, and read_access: 0.11 to 0.28 ns, read access 1.92 ns
       at tt without mismatch and 2.66 to 2.74 ns at ss_cold (clean-clone CI of bc7cc41): met.
   * - DR11
     - The headroom corner is fs_hot code 15, and the bias followed VDD.
     - serious
     - Every regulator current is VREF over a 60 kOhm rppd. reg_step and reg_loop print the pass gate,
       its distance from the OTA's balance voltage and the load's saturation margin at codes 0 and 15.
     - reg_step and reg_loop at every corner: the NMOS load keeps 14 mV or more of saturation margin
       (fs_hot code 15), and the output PMOS leaves saturation at ff_hot (-107 mV), which is the
       level error listed under DR16.
   * - DR12
     - A forced-rail sweep recovers from droop faster than the regulated rail of a trial.
     - serious
     - The sweep keeps the loop closed at the locked code, steps the bench's VREF, repeats the
       trial's writes and reads and judges on the storage nodes. Note that the regulator's currents
       now scale with VREF by the few percent that the sweep steps it.
     - cal_margin at every corner with mismatch: 21.5 to 43.4 mV in eight runs of the clean-clone
       CI of bc7cc41; at ff_hot the rail hardly follows VREF, no cell fails in either sample and the
       post script prints no margin, so the row is pending with the level error.
   * - DR13
     - WLEN and WE_P were not interlocked with column select and data at ff_hot.
     - serious
     - First fixed with a tog output from the controller. Since DR20 and DR27 every access input
       passes a latch in the periphery that closes at the rising edge, so row, column and data are
       settled before the edge that starts the access.
     - The project row input_interlock (``macro.interlock_margin_ps``, enable after the last of
       column select and data, at least 50 ps) at every corner: 213 to 509 ps in the clean-clone CI of
       bc7cc41, 211 ps at the ff_passive_wcs crossing. The row address is held in
       the macro bench, so its path is covered by its gate count (three gates after the buffer
       against six on the enable), not by a run.
   * - DR14
     - A bit cell or precharge drawn without ties fails its own DRC and LVS.
     - serious
     - Every leaf holds its substrate and n-well ties on the edges that mirrored neighbours share.
     - drc and lvs of sram_cell (signoff/sram_cell.toml) and of precharge and sram_array
       (signoff/sram_array.toml) pass, and layout/kit_rules.py finds every N+ area within 1.21 um of
       a tie.
   * - DR15
     - The search alone used up the macro's CPU budget.
     - serious
     - An idle cycle no longer toggles the timing block, the operating point skips gmin stepping,
       the user test is one pass of P and ~P, and the sweep scans only inside the search's bracket.
       DR21 carries it on.
     - See DR21.
   * - DR16
     - Loop gain of 40 dB and steps of 25 +- 1 mV are out of reach for a 5T OTA.
     - serious
     - Steps of 12.5 to 30 mV, residue under 0.5 mV within N_SETTLE, settling closed by bandwidth, and
       the level error a project row of 15 mV.
     - reg_step: every step 18.9 to 25.5 mV, settling 130.5 to 263.2 ns, fine settling at most
       502.1 ns. reg_level misses at ff_hot (74.2 mV), sf_cold (23.9 mV) and ss_hot (15.8 mV) after
       three recorded attempts: pending.
   * - DR17
     - With mismatch, writes near a threshold stop the transient as well as the supply ramp.
     - serious
     - The run starts from the operating point with the supplies up, which removes the ramp. A cut of
       the ss_cold 85 C seed-2 run showed the cause: a step of up to 250 ps across a cell flip whose
       regenerative time constant is about 25 ps, which the charge error control does not see
       (chgtol is 20 times a storage node's charge), a Newton attempt that diverges, and retries
       that start from the diverged iterate because the kit's OSDI devices have no prediction step.
     - function at every corner with mismatch: 0 bit errors in all ten runs of the clean-clone CI
       of bc7cc41, every run finished. The step guard credited for it turned out to fire only in a
       run's first microsecond and was removed. With the port latches of DR20 the runs stop again,
       with and without mismatch, now at clock edges with the circuit quiet. Copies of the stopping
       decks show a Newton attempt that yields NaN and retries that start from it, the same stop in
       a copy without XSPICE and in one without control-section stops, and a stop that depends on
       the exact first step after the clock's breakpoint (doc/design_notes.md, Macro bench). The
       stops at clock edges came from the pulse clock, which lost the breakpoint at the end of a
       rising edge when a step landed one rounding step short of its start. With every corner of the
       clock written out and ten gmin steps before source stepping, six of twelve mismatch runs
       finish in the clean-clone CI of 2b110b0 (four before), with 0 bit errors. The other six
       stopped where the sense amplifier, the output latch or a written cell regenerates inside a
       long step. A step guard in the bench (benches/step_guard.spice), a sine on 1 pF switched on
       through adc_bridge inputs, now bounds the step to about 100 ps while the clock is high in an
       access cycle and to about 20 ps while a sense stage or a row-15 cell is between its rails:
       all 13 macro runs finish with 0 bit errors in the clean-clone CI of bdbf1ee and in
       `signoff sim signoff/moswlvm.toml macro` on the tree of f31117d (tests/test_step_guard.py
       checks the guard's steps on a small deck).
   * - DR18
     - A correct lock at code 0 could score below 10 mV through the sweep's quantization.
     - moderate
     - A lock at code 0 is judged at the measured code-0 level itself, and where every cell passes
       there the threshold counts as below the lowest code.
     - tests/test_macro_post.py, test_margin_quantized_at_code0 (0.634 V lock and level, 35 mV).
   * - DR19
     - One pass width cannot keep the pass gate inside the OTA's window at every corner: ff_hot
       needs 0.743 V with 8 um, ss_cold runs out of headroom with 4 um.
     - serious
     - A pass graded in segments, the number on chosen once before the search from the pass gate's
       position against the mirror's balance point.
     - Open: the regulator's window is the next part of the work (signoff/pending, regulator_window,
       cal_margin and reg_level). reg_step at ss_hot, the new corner, gives 15.8 mV of level error.
   * - DR20
     - A user read waited for tog, a controller output that the routed controller drives up to 1.15
       ns after CLK.
     - serious
     - ADDR, DIN, WE and EN are latched in the periphery (port_latch, transparent in the low phase),
       behind a mux (in_mux) that takes the controller's outputs until CAL_DONE. The controller's
       outputs are constrained from the CLK pin and carry their routed delays into the macro bench.
     - read_access: 2.08 and 1.97 ns at ss_cold and 2.10 and 2.03 ns at ss_hot (macro bench,
       schematic periphery, extracted cell, clean-clone CI of bdbf1ee). The port bench gives the pin setup and hold at every corner (doc/datasheet.md).
   * - DR21
     - 550 idle and 50 access cycles a macro run, 13 to 17.5 CPU minutes even with shorter waits.
     - serious
     - N_START of 4 cycles, N_SETTLE of 40, one ~P and P pair a sweep level in a coarse-then-fine
       scan, the other rows' final decoder gates as gate loads, port latches that close only for an
       access, and the CPU time of each phase printed.
     - A search over one row is 248 cycles. CPU: 645 s at tt without mismatch and 853 s with
       mismatch (ss_cold sample 2, search 613 s, sweep 198 s) with eight runs on the machine, over
       the 600 s budgeted. With the step guard of DR17 every run finishes: 820 to 1037 s with
       mismatch and 663 s without in the clean-clone CI of bdbf1ee (signoff/pending, macro_budget).
   * - DR22
     - The model's mean is compared with the mean of 12 swept cells, which hides an error in sigma.
     - serious
     - Predict each swept cell from its drawn shifts and print the errors cell by cell.
     - Open: signoff/pending, model_cell_by_cell.
   * - DR23
     - The failing-bit count uses nominal levels and a fresh cell's chance of failing at the lock.
     - moderate
     - Measured levels, instances drawn cell by cell, the CAL_ERR rate printed.
     - Open: signoff/pending, fail_bits_64k_sf_cold.
   * - DR24
     - tests/test_plots.py skipped itself in CI because matplotlib was not installed.
     - minor
     - scripts/setup.sh installs matplotlib, and the test imports it without a skip.
     - tests/test_plots.py, test_draws_every_plot, in every CI run.
   * - DR25
     - Model runs of 20 to 25 CPU minutes hit the bench's 30-minute limit on a busy machine.
     - serious
     - Every bench's limit at least three times its slowest run: macro 50 minutes, model 80.
     - The CPU time that every macro and model run prints; the model's own budget is open
       (signoff/pending, model_budget).
   * - DR26
     - A segment switch in use moves the level, and a VDD detector cannot choose the state.
     - serious
     - The state chosen once on a settled rail before the search and held until reset.
     - Open with DR19 (signoff/pending, regulator_window).
   * - DR27
     - Search outputs that leave after tog start a write on the old column, CAL_DONE reaches the mux
       mid-cycle, and a user write could see the port change while its word line runs on.
     - serious
     - tog is gone: every access input passes a latch closed at the rising edge. The row, column,
       data and wr latches reopen only after WLEN and WE_P have fallen (NOR of new, WLEN and WE_P),
       and CAL_DONE passes the same latch and rises in an idle cycle.
     - The macro bench prints the setup and hold of every search output and of the user path and
       the latches' reopening after the write: at ss_cold sample 2, setup 8.3 ns and hold 1.07 ns for
       the search outputs, reopening 360 ps after the later of WLEN and WE_P. The port bench moves ADDR0
       and DIN exactly at the falling edge of a write without corrupting either cell at all five
       corners.
   * - DR28
     - reg_step settled the 0-to-15 step against a level still creeping, so ss_hot read 294.6 ns
       instead of 303.5 ns.
     - minor
     - Full-scale steps held 3 us, Miller capacitor cut to 0.45 pF.
     - reg_settling: 263.2 ns at ss_hot.
   * - R1
     - No row checks the absolute level of VDD_WL, so a regulator that cannot bring code 0 below
       0.75 V at ff_hot still passes cal_margin while the real margin is 100 mV.
     - serious
     - The project's own row reg_level holds ``reg_step.level_error_mv`` to 15 mV at every
       corner.
     - reg_level: met at tt, ss_cold and fs_hot (11.4 to 12.4 mV), missed at ff_hot (74.2 mV),
       sf_cold (23.9 mV) and ss_hot (15.8 mV) after three recorded attempts: pending.
   * - R2
     - The direct sweep reads back at the trial level, so an SAE fault below some level looks like
       a write threshold and the sweep agrees with a wrong lock.
     - serious
     - The sweep judges every write on the cells' storage nodes. The search still reads at the
       trial level.
     - The macro bench's sweep, and tests/test_sweep_asym.py, which judges the same way.
   * - R3
     - The model's reference sweep leaves out the write path, so model and reference agree while
       both are 60 mV off the macro.
     - serious
     - The model's reference sweep must write through wl_driver, write_driver, colmux2, the
       bit-line load and the 10 pF rail, with the pulse timing of sram_crit.
     - The model bench fits and sweeps on one deck: the timing block and row decoder driven as the
       controller drives them, wl_driver on the 10 pF rail, colmux2, write_driver, the column's
       sixteen extracted cells and the pair's second column. model_agreement at every corner and
       sample: 0.1 to 15.4 mV against 30 mV (tt 14.6 and 1.3, ss_cold 15.0 and 2.2, ff_hot 14.5 and 0.1, sf_cold 15.4
       and 1.4, fs_hot 14.4 and 0.7). The planted fault of a column-mux select slip stops the bench instead of
       moving its figure, so it is kept out of the sign-off (signoff/pending, fault_circuit_model).
