Design review
=============

The FIRN plan (FIRN architecture) went through a design review before any
design work started. The reviewers had no part in writing the plan and were
given only the statement of work, the locked limits and the plan. Three of
them each looked for one kind of failure: ordinary operation, limits and mode
changes, and the budgets. A fourth read the same material with no kind of
failure assigned.

Each fault had to be shown with a concrete case worked through the plan. The
cases were worked with arithmetic, together with a few ngspice operating-point
runs on the kit's models. Those operating-point runs were made by the
reviewers, and they are the only simulations behind this table. Faults found
by more than one reviewer were merged into one row. The plan now carries every fix, and none of the requirements was relaxed to make
a fault go away. The full arithmetic of each case is in Design review of the
FIRN plan.

Findings
--------

The last column names the test or run that will cover each fault. None of
these benches, tests or studies exists yet. Each is held open by the ``plan:``
rows given in that column, which stand in the open-items list that CI prints.
Every bench also waits for the block it holds (``plan:block:fe_core`` or
``plan:block:firn_afe``).

Capacitances follow equation (5) of Highly-Sensitive Integrating Optical
Receiver With Large PIN Photodiode, with ``C_eq = C1^2 / (2 C1 + C2)`` and
the divider shunt ``C_sh = C1 (C1 + C2) / (2 C1 + C2)``.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 32 17

   * - ID
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - R1
     - Small-signal benches have no operating point with the reset open. With
       rst low, only leakage sets the level of ``in``. An operating-point run
       at tt (inverter Wn 2 um, Wp 6 um, L 0.25 um, switch 1/0.13 um) gave
       ``in`` at 0.612 V and ``tia`` at 0.095 V. The inverter sits at its
       rail, A1 is about 0, and the cm and loop benches read C_M and T of
       about 0, so the degeneration_widened fault could not make loop_gain
       fail.
     - high
     - The cm, loop and noise benches are command benches. In a copy of the
       extracted netlist, each switch that is open during integration (gate
       on rst, restore or clamp) is replaced by a large noiseless inductor
       across its channel. The reset-time bias then holds at DC while the
       switch is open at the analysis frequencies.
     - The substitution in benches/small_signal.tcl, used by the cm and
       loop benches (and by sizing/segments.py), with its tests in
       tests/test_substitution.py. tests/test_cm_loop.py checks that each
       small-signal figure moves by less than 1 % when the inductance is
       raised ten times. Still open: the noise bench and the
       degeneration_widened fault.
       ``plan:bench:noise``, ``plan:fault:degeneration_widened``
   * - R2
     - The cm bench measured equation (5) plus the divider shunt. At code 0,
       ``nc`` is at AC ground and the divider loads ``in`` with
       ``C1 (1 + k) / (2 + k)``, which is 9.2 fF for C1 = 10 fF and
       C2 = 100 fF. Code 0 minus code k then gives equation (5) plus 9.2 fF.
       With the planned A1 of 1.1 the bench would read 22 to 28 fF at code 1
       against the 20 fF row, at every corner.
     - high
     - C_M is defined as equation (5). The cm bench subtracts the shunt
       computed from the extracted C1 and C2, the hand sizing computes the
       same quantity, and the lowest code is sized on that definition.
     - The cm bench (benches/cm.tcl) subtracts C_sh computed from the MIM
       devices of the netlist it runs on. tests/test_cm_loop.py compares its
       figure at code 15 and typical with equation (5) from the A0 and A1 of
       the same run, within 15 %.
   * - R3
     - No window between c_m_high and loop_gain at the top code.
       ``T = C_eq |A0| A1 / C_total``, and C_eq moves by 10 % with the MIM
       corner, which the locked limits tie to slow and fast. C_sh also
       belongs in C_total. With A1 = 6.5 at code 15, T is 0.92 at tt, 1.01
       at slow and 0.82 at fast. Even with A1 fixed over corners the window
       is 2 %, and it is gone at the crossings.
     - high
     - The top code is sized on the schematic for C_M of at least 105 fF at
       the weakest locked corner and T of at most 0.75 at the strongest, with
       the MIM corner and C_sh counted. C_total is raised to about 200 fF,
       mostly by the Miller term. A1 is a ratio of like resistors, so T
       follows C_eq / C_int rather than A0.
     - The loop and cm benches (benches/loop.tcl, benches/cm.tcl) at every
       locked corner on the schematic, through signoff's loop_gain, c_m_low
       and c_m_high rows (doc/fe_core.md), the loop against
       C_eq abs(A0) A1 / C_total at typical in tests/test_cm_loop.py, and the
       window in the hand sizing report. At the crossings, loop_gain,
       c_m_low and c_m_high fail on the schematic.
       ``miss:fe_core_crossings``
   * - R4
     - A nominal one overdrives ``nc`` and the post-amplifier. The swing at
       ``nc`` is ``q T / (C_eq (1 - T))`` per electron, 0.4 to 0.8 mV at the
       planned values, so a 1,200-electron one needs 0.5 to 0.9 V against
       0.4 V of room. A gain-5 npn pair is linear to about 20 mV. The
       mid-level threshold falls to 40 to 70 electrons and 15 to 35 % of
       zeros read as ones. The 1,000-electron probes of cint, noise and cds
       clip and give wrong figures.
     - high
     - C1 = 20 fF and C2 = 100 fF (C_eq = 2.9 fF) bring the A1 needed for
       100 fF down to about 1.7 and the swing at ``nc`` to about 0.16 V per
       nominal one. The post-amplifier is an emitter-degenerated npn pair
       with a gain near 1, linear within 5 % for the pedestal plus 1,500
       electrons with twice that as margin. Probes carry 200 electrons, and
       the hand sizing keeps a swing table for every node.
     - A test that halving each probe charge moves its figure by less than
       2 %, and bit_errors at every corner and under mismatch.
       ``plan:test:probe_charge``, the cint bench, ``plan:bench:noise``, ``plan:bench:cds``,
       ``plan:bench:prbs``, and the swing table of sizing/report.md
   * - R5
     - The post-amplifier restore opened with the TIA reset. The npn pair
       then saw the reset kT/C (about 100 electrons rms), the pedestal
       multiplied by A1 and any light arriving ahead of the first sample,
       and each of these could steer it before that sample.
     - high
     - A separate restore phase holds the post-amplifier inputs until one
       tick before the CDS clamp falls. Everything that happens before that
       edge is stored on the coupling capacitors.
     - cds bench, cds_rejection row, with charge placed before the clamp
       edge.
       ``plan:bench:cds``
   * - R6
     - The continuous DC loop follows a bit. It crosses over at
       ``f_u A1 / (1 - T)``, not at f_u. At the planned 2.5 MHz bound, charge
       placed before the first sample is pulled back by 18 % or more within
       the 13 ns window. CDS rejection drops to about 14 dB against 30 dB,
       recovery at code 15 fails after an overload bit, and a run of seven
       ones shifts ``nc`` by about 0.1 V.
     - high
     - The DC loop senses ``nc`` only during rst and holds its output on a
       capacitor during integration. Data does not enter the loop, and its
       own injection lands before the first sample. After resetn the
       controller holds rst for 16 bits while the loop settles.
     - The recovery bench (benches/recovery.sp) at every locked corner on
       the schematic; still open: the cds bench, and the prbs bench with runs
       of seven ones.
       ``plan:bench:cds``, ``plan:bench:prbs``
   * - R7
     - npn collector-emitter voltage at the fast corner. With the bases
       restored to 1.0 V, a V_BE of 0.87 V at ff and -40 C puts the emitters
       at 0.13 V. A one steers the pair fully and the off collector rises to
       vpa = 1.65 V, which gives V_CE = 1.52 V against the 1.4 V row. The
       comparator preamplifier has the same fault.
     - high
     - Both npn stages take their base bias from vpa - 0.4 V (the
       post-amplifier restore level, and vth_p and vth_n for the
       preamplifier). The off-side V_CE is then 0.4 V + V_BE, about 1.3 V at
       every corner. The restore switches are PMOS with their well on the
       reference node.
     - prbs bench, npn_vce row at every corner.
       ``plan:bench:prbs``
   * - R8
     - sg13_lv terminal voltage at the latch and at the supply maximum. The
       preamplifier's off collector sits at vpa, so a latch gate on it sees
       1.65 V to vss. Apart from that, the plan's 1.32 V limit equalled vdd
       at the fast corner, and an inverter switching there overshoots to
       1.3226 V with 1 ns edges and 1.348 V with 100 ps edges. 1.32 V is the
       supply maximum and not the device rating.
     - high
     - The latch is driven through npn emitter followers, so no sg13_lv gate
       sees vpa. The row holds the kit's sg13_lv rating, the 1.5 V maximum
       drain-source voltage in the kit's LV MOS model card, on every terminal
       pair (the model's own safe-operating limits are 1.6 V). No sg13_lv
       device may span vpa to vss.
     - prbs bench, lv_terminal_voltage row at every corner.
       ``plan:bench:prbs``
   * - R9
     - Reset settling was set at the wrong node. A residual delta on ``in``
       when reset opens reaches ``tia`` as about 47 delta at the top code, so
       the 2 mV row needs delta of 40 uV or less. A 1/0.13 um transmission
       gate has 109 kOhm at ss, -40 C, 1.08 V (1.2 ns time constant, 3.4 time
       constants in 4 ns) and leaves 0.3 to 1.7 mV on ``in``.
     - medium
     - The requirement is an ``in`` residual of 40 uV or less when reset
       opens, at the worst code. The reset transmission gate and its
       half-size dummies are sized at ss, -40 C, 1.08 V. The injection of the
       larger switch is budgeted at the fast corner against the pedestal
       row.
     - The recovery bench (benches/recovery.sp, benches/recovery.tcl) at
       every locked corner on the schematic, through signoff's recovery and
       pedestal rows, and its tests in tests/test_recovery.py. The 1 ns reset
       case against the sizing's reset model misses
       (``miss:recovery_reset_model``). At ss, -40 C, 1.08 V recovery fails
       on the schematic.
       ``miss:fe_core_crossings``
   * - R10
     - CI time is tight. 14 PRBS runs of about 3 core-minutes each (1.3 ms
       per Newton iteration for 200 PSP devices) plus DRC, LVS and extraction
       come to 70 to 85 core-minutes. That is 35 to 45 minutes on 2 cores
       against the plan's 45-minute budget.
     - medium
     - The CI burst is a fixed count of 8 preamble and 40 data bits, and the
       full 127-bit run is kept outside CI. The first change that adds the
       prbs bench measures the CI time on 2 cores and reports it in its
       closing note.
     - CI time on 2 cores, reported with the first prbs bench.
       ``plan:study:ci_time``, ``plan:bench:prbs``
   * - R11
     - The transient benches carry no reset kT/C. The .tran noise is sized
       from a .noise run with the reset open, so it leaves out the reset
       kT/C (about 96 electrons rms frozen on ``in`` at every reset). The
       bench could then report no bit errors for a chain that the real
       per-bit offset would saturate.
     - medium
     - At each reset opening the prbs bench adds a charge on ``in`` drawn by
       trrandom with rms ``sqrt(kT C_in)``. It repeats for a fixed seed.
     - prbs bench, bit_errors and bit_errors_mismatch rows.
       ``plan:bench:prbs_reset_ktc``, ``plan:bench:prbs``

Smaller corrections
-------------------

The same review corrected two figures of the first inverter sweep. The gain
spread of 22 to 31 belongs to the crossings, and the locked corners give 25.0
to 26.6. The inverter current spreads by 6.5 times over the locked corners,
not by 5. Both now stand in FIRN architecture, section Design targets from the
paper, recomputed.

A later change to the architecture gets the same kind of review, and its
findings are added to this table.

Second review
-------------

A second reading of the plan and the specification raised three more cases,
found without simulation. Each was taken through the hand sizing (sizing/report.md,
written by ``make sizing``), which works from ngspice sweeps of the kit's devices
and shows each case before the blocks exist. All three hold for the plan. The
sizing itself turned up two more (S4 and S5), and the plan now carries their
fixes as well.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 32 17

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - The npn post-amplifier has no headroom. With its bases held at
       vpa - 0.4 V, a V_BE of about 0.9 V leaves the emitters near 0.05 V at
       vpa = 1.35 V and below zero when cold, while a linear pair needs drop
       across its emitter resistors and about 0.1 V for its MOS tail. The
       comparator preamplifier sits at the same level.
     - high
     - The sizing puts a 3 to 1 capacitive attenuator between nc and the
       bases and restores the bases to vpa - 0.1 V. The tail node then stays
       at 0.36 V or more at the locked corners with twice the pedestal plus
       1,500 electrons on the bases, and the off-side V_CE is at most 1.14 V.
       At ss, -40 C, 1.08 V the tail node falls to 0.15 V. The block is not
       drawn yet.
     - Post-amplifier table of the sizing report.
       ``plan:case:post_amp_headroom``, ``plan:block:post_amp``
   * - S2
     - The TIA settles too slowly for CDS to remove the reset charge and the
       pedestal. The review's estimate was 1.65 ns against the 2 ns before
       the first sample. The sizing's nodal model (in, tia, nc and mid) puts
       the time constant at code 15 at 1.15 ns at typical and 1.88 ns at
       slow, because the positive feedback slows the VGA pole by 1/(1 - T).
       A transient of the transistor-level inverter and switch with the same
       divider and VGA (sizing/crosscheck.py, at tt) gives 1.14 ns.
       CDS rejection at 2 ns is then 9 to 23 dB against the 30 dB row. A cds
       bench that places its charge during rst would hide this.
     - high
     - No sizing of the planned circuit meets 0.55 ns at every code: the
       best of the candidates is 1.88 ns at slow. The rule stands as a listed
       miss. The report gives the delay from rst to the first sample that 30
       dB would need at each corner. The cds bench must place its probe charge
       just after rst falls.
     - Settling table of the sizing report, and the cds bench when built.
       ``miss:sizing_tia_settling``, ``plan:case:cds_probe``,
       ``plan:bench:cds``
   * - S3
     - The comparator followers cannot reach the planned 0.8 V latch input.
       The preamplifier collectors cannot rise above vpa, and one V_BE below
       them is about 0.6 V at best. An NMOS-input latch barely conducts at the
       low end.
     - medium
     - With the preamplifier at vpa - 0.1 V and a gain of 6, the followers sit
       at 0.48 to 0.72 V at the locked corners and 0.41 V at ss, -40 C, 1.08 V.
       The latch is to have PMOS inputs on vdd. The block is not drawn yet.
     - Swing table of the sizing report (follower column).
       ``plan:case:comparator_latch``, ``plan:block:comparator``
   * - S4
     - An sg13_lv PMOS switch on a vpa-level node is over its rating. The
       post-amplifier bases and the CDS references sit at vpa - 0.1 V, which
       is 1.55 V at the fast corner. A PMOS switch there, driven low from vdd
       logic to turn it on, sees 1.55 V from gate to source against the
       1.5 V of the lv_terminal_voltage row.
     - high
     - The restore and clamp switches on vpa-level nodes are sg13_hv PMOS
       devices, drawn as a new primitive (hv_switch) with its own drc, lvs,
       pex and kit LVS items. Every sg13_lv device stays on the vdd side.
     - prbs bench, lv_terminal_voltage row at every corner, and the
       hv_switch cell items.
       ``plan:primitive:hv_switch``, ``plan:klvs:hv_switch``,
       ``firn:drc:hv_switch*``, ``plan:bench:prbs``
   * - S5
     - Binary degeneration weights give uneven C_M steps. The degenerated
       pair's gain saturates towards g_m R_L / 2, so each added binary
       segment buys less gain than the last. The sizing finds steps of up to
       21.5 fF at slow, the largest between codes 1 and 2, against the 10 fF
       step rule of the plan.
     - medium
     - The controller decodes the 4-bit code into 15 thermometer lines
       (th1 to th15), each switching one degeneration segment, and the
       segment values are sized for equal C_M steps. The fe_core schematic
       holds the rule, with steps of 7.6 to 8.3 fF at the locked corners.
     - C_M steps of the schematic in doc/fe_core.md (sizing/segments.py),
       and the cm bench (benches/cm.tcl), which writes every code's
       abs(C_M) into its run folder at each locked corner.

Review of the changed plan
--------------------------

The changes that the second review and the hand sizing brought into the plan
(settling rule, clamp_delay, hv_switch, attenuator, PMOS-input latch, VGA
weights) went to one more reviewer, who had only the requirements, the plan
and the sizing report. The cases were worked with short ngspice runs on the
kit's models and with a copy of the sizing code. The 0.55 ns settling rule
and every row stand as they were.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 32 17

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - The settling paragraph of the plan named only the term at ``tia``.
       The VGA's load resistance times everything on ``nc`` is a second
       term, and the positive feedback stretches it as well. At slow, code
       15, the load is 12.9 kOhm, the divider's shunt alone puts 19 fF on
       ``nc`` and T is 0.647, which makes this term about 0.7 ns. No lever
       the plan named could move it.
     - high
     - ``nc`` is driven by a low-impedance stage from the VGA's load node.
       The fe_core schematic uses a PMOS source follower with its well on
       its source, so the load node sees only the follower's gate.
     - settle bench at every code and locked corner, and the attempts table
       in doc/fe_core.md.
       ``firn:spec:tia_settling`` (stretch row), ``miss:fe_core_settling``
   * - C2
     - A current-defining element in the inverter's supply leg does not fit
       in 1.08 V. The inverter already spends vdd on its two gate-source
       voltages. Leaving 0.10 or 0.15 V for a bias device drops g_m at slow
       from 0.796 to 0.563 or 0.456 mS, and tau at slow rises from 1.88 to
       2.24 or 2.53 ns.
     - high
     - The option is dropped. The inverter is self-biased across the full
       rail (XINV in schematic/fe_core.spice sits directly on vdd and vss).
     - settle and cint benches at slow.
       ``firn:spec:c_int_eff``
   * - C3
     - A clamp_delay counted in bit ticks fails at 100 Mbit/s. With 20 ticks
       per bit a tick is 0.5 ns there, so the 8-tick maximum is 4 ns, which
       gives 19 dB at slow against the 6.5 ns that 30 dB needs. At 50
       Mbit/s the long settings leave 7 or 8 ns of window and about 3 noise
       sigmas of margin at mid-level.
     - medium
     - The controller runs from a fixed 1 GHz clock and counts clamp_delay
       in 1 ns ticks at both rates. The noise and bit-error benches run
       with the window the chosen delay leaves.
     - controller and prbs bench at both rates.
       ``plan:control:firn_ctrl``, ``plan:bench:prbs``, ``plan:bench:noise``
   * - C4
     - The settle bench read ``tia``, but CDS samples ``nc`` behind the
       post-amplifier's attenuator, and ``nc`` lags ``tia``. At slow, code
       15, a 7 ns delay gives 34.6 dB at ``tia`` and 27.4 dB at ``nc`` with
       the attenuator's 10 fF on it, so a delay chosen from ``tia`` would
       fail cds_rejection.
     - medium
     - The settle bench reads ``nc`` with 10 fF on it (benches/settle.sp).
       clamp_delay is chosen from the cds bench, run on the fe_core,
       post_amp and cds_sampler schematics.
     - settle bench; cds bench.
       ``plan:bench:cds``
   * - C5
     - Four binary weights cannot meet the 10 fF step rule. A free search
       of the four weights and the fixed part (300 random starts in the
       sizing model), holding the code 1 and code 15 limits, reaches 12.2
       fF at slow at best. A smaller input pair cannot reach the top-code
       gain at the planned current and load drop.
     - medium
     - The controller decodes the code into 15 thermometer lines, and each
       line switches one degeneration segment. The fe_core schematic sizes
       the segments for equal C_M steps at typical (sizing/segments.py).
     - The cm bench (benches/cm.tcl) at every code and locked corner; the
       C_M steps of the schematic in doc/fe_core.md.

The same reviewer found that the CDS clamp's own kT/C is not removed, since
its opening is the first sample. The plan now says so, and the noise bench
will count it (``plan:bench:noise``).

Review of the fe_core schematic
-------------------------------

The fe_core schematic departs from the plan's VGA. The plan's NMOS pair,
DC-coupled to ``tia``, leaves its sources at 0.02 to 0.16 V over the locked
corners (the hand sizing showed this), so
the schematic uses a PMOS pair whose input is coupled from ``tia`` through a
MIM capacitor and restored during rst, with a follower on ``nc``. A new
primitive, mim_cap, carries the coupling and hold capacitors. One reviewer
with no part in that change read the requirements, the locked limits, the
plan and the schematic, and worked its cases with ngspice runs on the kit's
models. The failing figures below are the reviewer's. We reproduced F2 in our
own runs (97.7 fF at fast); the others were not run again in their old form.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 32 17

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - F1
     - The first DC loop imported the previous bit. Its 10 uA amplifier saw
       the data while its output switch was open, ran to 1.02 V, and dumped
       that charge onto the hold capacitor when rst rose. At code 15 the
       dark bit after a 5,000-electron bit read +4.6 mV at typical, +24.5 mV
       at slow and -6.1 mV at fast at ``tia`` 2 ns after reset opened,
       against the 2 mV recovery row.
     - high
     - The amplifier now runs on about 60 nA, and both its tail and its
       output are cut outside rst. It cannot move g2 by more than about a
       millivolt per bit, and it sees nothing between resets.
     - The recovery bench (benches/recovery.sp) at every code and locked
       corner on the schematic: 0.37 to 0.48 mV (doc/fe_core.md).
   * - F2
     - abs(C_M) at code 15 read 96.8 fF at fast against the 100 fF row. The
       segments had been sized on a small-signal copy that replaced the open
       switches by inductors, which also removed the mid reset switch's
       capacitance (about 4.6 fF on ``mid``).
     - high
     - sizing/segments.py keeps every switch and puts its inductor across
       the channel. The divider went from k = 2 to k = 1, which raises C_eq
       by a third, and the segments were sized again: abs(C_M) at code 15 is
       115 fF at fast.
     - The cm bench (benches/cm.tcl) at every code and locked corner on
       the schematic: 114.9 fF at code 15 at fast (doc/fe_core.md).
   * - F3
     - The VGA tails were enabled through an NMOS pass from pb whose gate
       sat at vdd, in weak inversion. After code 0 or a supply ramp the tails
       took 1.4 to 4.6 us to come on, longer than the 16 settling bits and
       the CI burst.
     - high
     - The tails have their own diode (pbt), fed by an NMOS leg of the bias
       through the enable switch, so pbt is a low-impedance node whenever
       nc_en is high. nc_en low opens the leg and pulls pbt to vdd.
     - prbs bench from power-up.
       ``plan:bench:prbs``
   * - F4
     - At ss, -40 C, 1.08 V, vb (an NMOS gate voltage) rose to 0.41 V and
       the tails kept 88 mV, below their saturation voltage. The tails then
       shunted the degeneration: abs(C_M) at code 1 was 76 fF and the loop gain
       0.90.
     - medium
     - vb is now a replica: a PMOS at the pair's current density under an
       rppd drop of 0.25 V from vdd. The tails keep 0.22 to 0.26 V at the
       locked corners and both crossings.
     - crossings study.
       ``plan:study:crossings``
   * - F5
     - At ff, 85 C, 1.08 V the pair and cascode sat at the edge of triode,
       and abs(C_M) at code 15 fell to 54 fF with C_int,eff at 6.4 fF.
     - medium
     - The replica vb of F4 puts the pair back at 0.34 V and the cascode at
       0.21 V there. On the schematic, C_int,eff and abs(C_M) at code 15
       still miss their rows at that crossing.
     - crossings study.
       ``miss:fe_core_crossings``
   * - F6
     - C_int,eff at fast, code 15, had 4 % of margin to the 5 fF row before
       extraction.
     - low
     - The larger C_eq of F2 leaves more room at the top code.
     - cint bench after extraction.
       ``firn:spec:c_int_eff``

The same review found the pedestal at the rst edge small (-0.1 mV at typical,
+0.5 mV at slow, after the dummied mid switch), the positive loop's gain at
most 0.66 over frequency and codes at the locked corners, and 59 rms
electrons of noise at typical, code 15, for fe_core alone. It did not run
extraction, mismatch, the passive-against-transistor crossings, code changes
between non-zero codes, or 100 Mbit/s.


Third review: the measured schematic
------------------------------------

The fe_core schematic was measured three ways before the plan changed: a
second simulation with decks written apart from the project's, a probe of
eight schematic variants at typical and slow, and a random draw of twelve
mutants of the measurement code (fast tests only, ten caught). A reviewer
then worked the changed plan against the design as built, with
operating-point, .ac and .noise runs on copies of the schematic. The cases
are given in full in Design review of the FIRN plan, section Third review.
Rows D3 and D5 are built in the next change, The DC loop across code
changes, and D4 with the planted faults.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 32 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The settle figure read a ring as a lag. At typical, code 15, the step
       at ``nc`` was 11.5 % past its final value at the first sample and rang
       at 170 to 185 MHz. The bench took the magnitude of the missing part,
       so its one-pole tau_ns (0.79 ns) described a lag that was not there.
     - medium
     - settle reports the largest part still missing at ``nc`` from the
       first sample to the second, with its sign (lag or overshoot) and its
       time. tau_ns is gone.
     - Settle cases in tests/test_benches.py on logs written by
       tests/cases/settle_logs.tcl: a lag and an overshoot of the same size
       give the same figure with opposite signs.
   * - M2
     - A one-sample figure flattered a ringing response. At typical, code
       1, the first sample fell 0.14 ns from a zero crossing and read -3.1
       dB, where the largest error after it was -8.5 dB.
     - medium
     - The same window figure. The settle bench now reads -8.5 dB on that
       schematic (commit e50b2d0).
     - A ring whose first sample sits on a zero crossing reads its first
       later peak (tests/test_benches.py).
   * - M3
     - cm's C_sh left out the mid switch, about 4.7 fF on ``mid`` at
       typical, so abs(C_M) read about 0.5 fF high at every code and
       equation (5) missed the bench by about 10 %.
     - low
     - C2, and so C_sh and C_eq, takes every capacitance on ``mid``. cm
       measures a copy of each device on ``mid`` in its own deck, and stops
       on a device that reaches a signal net.
     - test_cm_against_equation_5 in tests/test_cm_loop.py, within 5 % at
       typical.
   * - M4
     - T at code 15 was 0.791 at slow on the schematic, against the plan's
       0.75 rule that leaves room for extraction below the 0.8 row.
     - high
     - The rule stands. The redesigned VGA is flat in frequency, and T at
       code 15 is now 0.636, 0.624 and 0.576 at typical, slow and fast on
       the schematic. The units are fitted again on the extraction.
     - loop bench on the schematic (doc/fe_core.md) and after extraction.
       ``firn:spec:loop_gain``
   * - M5
     - Two mutants of the measurement code passed every fast test:
       cint_hand.tcl with its duplicate-instance test flipped, and the cm
       deck at 25 kHz instead of 25 MHz.
     - low
     - A case for each.
     - test_hand_check_refuses_mid_switch_twice in tests/test_benches.py,
       test_cm_deck_analyses_at_25_mhz in tests/test_cm_loop.py.
   * - D1
     - No VGA could give 30 dB at 2 ns at slow, because the TIA's output
       pole set a bound. With an ideal flat VGA, tau times C_int,eff stayed
       at 2.41 ns fF at slow, code 15.
     - high
     - The VGA's own pole is raised well above the TIA's (60 uA tails, 5
       kOhm loads, a 90 uA follower), pb and the held gate no longer slow
       the step (pbt still does, miss:bias_pbt_recovery), and the TIA's
       reset switch is halved. The inverter stays at
       4/8 um, because C_int,eff at fast and abs(C_M) at slow bind before
       its current does. The default clamp_delay is 4 ticks, the least
       that gives 30 dB at every code at slow, which keeps 825 of the 1,200
       electrons of a nominal one.
     - settle bench at every code and locked corner, the attempts table in
       doc/fe_core.md, and the vga bench.
   * - D2
     - Damping the segmented degeneration made the top code slow. At slow,
       code 1 had 85 kOhm of degeneration, its source-capacitance zero near
       14 MHz and its pole near 230 MHz, a gain peak of 16 times.
     - high
     - The gain code is a capacitive attenuator at g1: fifteen units
       switched from g1 to vss by th1 to th15, ahead of one fixed
       degeneration of about 200 Ohm. Every code has the same poles.
     - vga bench: the pair's peaking and -3 dB frequency at every code.
   * - D3
     - Leaving code 0 left g2 far from balance: 0.244 V below vb at
       typical, which the loop needed about 110 bits to trim.
     - high
     - The loop is held while nc_en is low, and g2 is preset to vb on every
       code load (port ``preset``), in the next change.
       ``plan:case:code_load``
     - recovery deck case after a code load.
   * - D4
     - degeneration_widened on the third segment could not fail loop_gain
       once the peak was damped.
     - medium
     - The fault widens the fixed degeneration XDEG by a width typed ten
       times too large, stated in the patch before its run.
     - ``plan:fault:degeneration_widened``
   * - D5
     - The held gate rode on vb, a slow and noisy bias node (29 kOhm, 3.9
       ns at typical), and carried 29 electrons after CDS at typical.
     - medium
     - Cg2 is tied to vss in this schematic, and vb's own time constant is
       now 0.24 to 0.30 ns (vga bench at the three locked corners). The preset of g2 and the noise bench's bias
       term come with the next changes.
     - ``plan:bench:noise``, ``plan:case:code_load``
