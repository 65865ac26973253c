Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and
were given only the requirements and the plan. Each finding below was shown with
a failing case. A second review of the plan added cases S1 to S4, the review of
the first landing L1 to L4, and the review of the plan for the drawn sense core
V1 to V6. C1 was found by the sweeps of ``make corners``, and F1 by the
timing testbench of the sequencer's flow. The review of the drawn core, the
model and the flow added N1 to N4, the review of the plan for power-down,
flow-through and the 1-kbit macro P1 to P7, the review of power-down and
flow-through T1 to T5, and the review of the plan for the simulation cost U1
to U3. The last
column names the test or run that covers each finding, or the pending item that
stands for it while the covering part is not built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - LRST released only at SAE, so the sense node and the latch worked one
       after the other and Q came 0.55 ns late at tt and 1.45 ns at ss. A sense
       node starting at 0 V biased the decision towards 0.
     - Serious
     - The latch holds SN at its own trip voltage while LRST is high. LRST falls
       at fall k-1 and SAE regenerates at rise k.
     - ``read`` prints ``q_slack_ns``. ``offset`` uses the read's own timing.
   * - R2
     - The kit's sf corner is fast NMOS and slow PMOS, so the OTA ceiling was
       checked at its easiest corner and had about -125 mV at fs, 105 C.
     - Serious
     - Ceiling, I_on floor and settling are budgeted at fs, 105 C, the PMOS
       headroom at sf, -40 C.
     - ``stability`` prints ``ceiling_margin_mv``, ``tail_margin_mv`` and
       ``clamp_vds_margin_mv`` at every corner.
   * - R3
     - A matched pfet_01v8 mirror leaves the clamp about 3 mV of VDS at sf,
       1.62 V, -40 C, and rejection falls to 3.8 dB.
     - Serious
     - The conveyor's mirror is pfet_01v8_lvt.
     - ``stability`` (``clamp_vds_margin_mv``) and ``psrr`` at every corner.
   * - R4
     - A read of k + 2 cycles dropped every second read at SAE_DLY = 7.
     - Serious
     - WLEN falls at fall k and the read ends at rise k+1, which may start the
       next read, so a read takes k + 1 cycles.
     - The Icarus run of the RTL (``tests/test_sequencer.py``) reads back to
       back at SAE_DLY = 0, 1, 6 and 7.
   * - R5
     - With every bit changing on every read only two patterns appear.
     - Serious
     - Sixteen reads rotate 0x0, 0xF, 0x5 and 0xA, one a row, each column
       group four times, every bit changing both ways at least twice.
     - ``tests/test_image.py`` and the check in ``scripts/make_array.py``.
   * - R6
     - Ripple edges every 38.46 ns against reads every 40 ns sweep only 25 ns
       of the cycle, and with both starting together no edge lands in the
       active window.
     - Serious
     - The ripple's delay is chosen to bring edges of both polarities closest
       to rise 0, fall k-1, rise k and fall k over the sixteen reads, and
       ``read`` prints each read's edge phases. The 0.5 ns asked for cannot be
       met: one polarity's phase steps by 3.08 ns from read to read, and the
       best delay leaves one event 1.25 ns from its nearest edge.
     - ``tests/test_timing.py``, with the 0.5 ns case kept as an expected
       failure and listed in ``signoff/pending``.
   * - R7
     - The bitline pole falls with the clamp current, so the loop has little
       margin as an off cell cuts the clamp off.
     - Serious
     - No bleed during a read. ``stability`` sweeps the clamp current from the
       ff, 105 C leakage up to I_on and prints the worst margin.
     - ``stability`` (``pm_sweep_min_deg``).
   * - R8
     - The locked rows at the first per-run budgets needed 246 CPU minutes.
     - Serious
     - Per-run budgets of 5 minutes (read), 30 s (offset sample), 1 minute
       (psrr, stability) and 3 minutes (model).
     - The CI log's stage times.
   * - R9
     - DOUT registered at 7.5 ns gives about 8.1 ns of access at k = 1 against
       the 8 ns stretch limit.
     - Minor
     - None. The stretch row is printed as unmet.
     - ``fast_access`` row of ``read``.
   * - R10
     - RST_N left ROW and CSEL unknown until the first read.
     - Minor
     - Reset sets ROW to 0 and CSEL to 0001.
     - The Icarus run's reset test.
   * - R11
     - A model faster than the transistors fails a max-only row by its sign.
     - Minor
     - The model bench prints the absolute error.
     - Row ``model_settling`` (``model.settling_error_pct``) at every corner,
       ``tests/test_model.py`` (a faster and a slower model give the same
       figure).
   * - R12
     - WLEN and ROW change on the same edge, so the previous row fires for
       about 0.3 ns, and an unbuffered WLEN takes about 1.6 ns at ss.
     - Minor
     - WLEN leaves the sequencer through a buf_4. LRST falls half a cycle
       after the transient.
     - ``read`` (bit errors on every read).
   * - R13
     - An idle conveyor sits in cutoff, so each read of a 1 starts with the
       bitline dipping to 31 to 50 mV.
     - Serious
     - A standing current holds the loop live while IDLE is high (S4).
     - ``read`` prints ``x_dip_mv``.
   * - R14
     - A pfet_01v8 input pair cannot give 100 mV of both tail and ceiling
       margin.
     - Serious
     - Each margin at least 40 mV at its worst corner, the pair's length
       balancing them.
     - ``stability`` prints both margins at every corner.
   * - S1
     - Access and offset rows sit in a configuration of kind models and name
       no extracted netlist, so they can pass on schematics while the layout's
       sense-node and latch capacitance never reach them.
     - Serious
     - colmux4, conveyor, refmirror and latch are drawn, and each has its
       layout key in ``signoff/tatrom.toml``, so every testbench simulates their
       extractions and a missing layout fails the run.
     - ``read`` and ``offset`` at their corners, and each block's own
       configuration (DRC, LVS and one row on the block alone).
   * - S2
     - The read runs use Yosys's gate netlist, while the routed macro adds a
       clock tree and buffers on SAE and Q that eat the latch's 1.1 ns.
     - Serious
     - The sequencer's SPICE subcircuit is written in the build from the
       flow's final routed netlist, with its tree, inserted buffers and the
       extracted capacitance of each net, and every read run uses it.
     - ``read`` (access, ``q_slack_ns``, bit errors) at every corner on the
       routed sequencer, and the ``flow`` testbench's rows.
   * - S3
     - An image that repeats by ADDR[1:0] lets a decoder that ignores the row
       address read the sixteen words without error.
     - Serious
     - Each column group reads all four patterns, and every stuck or swapped
       address bit and every swapped predecoded line changes one of the
       sixteen words. ``scripts/make_array.py`` refuses an image that breaks
       either rule.
     - ``tests/test_image.py``.
   * - S4
     - A newly selected bitline left at 0 V by the previous read starts with
       the standing current already off, so the OTA saturates before the
       wordline arrives.
     - Serious
     - The conveyor has an IDLE port. Its standing current stays on until the
       wordline rises, timed by a replica wordline in the row decoder. The
       offset run starts with the selected bitline at 0 V.
     - ``read`` (``x_dip_mv``, reads that change group), ``offset``.
   * - L1
     - No bitline carried more than 3 coded drains, so the phase-margin row
       never saw the full bitline load, and a fully coded column ran untested.
     - Serious
     - ``psrr``, ``stability`` and ``wordline`` run on an array typed by
       ``scripts/make_array.py`` from the all-ones image in ``tests/cases/``.
       The 48 words that ``read`` does not read are all 0xF, because every
       decoder fault still changes a word read, so each bitline of the read
       carries 14 coded drains.
     - ``psrr`` and ``stability`` at every corner, ``tests/test_image.py``.
   * - L2
     - ``benches/offset.sp`` included the standard cells by one machine's
       path.
     - Minor
     - The include is gone. The kit's cells reach every testbench the same way.
     - ``offset`` in the sign-off run.
   * - L3
     - On a read of a 0 the clamp is cut off, so X rises 130 to 200 mV above
       VCLAMP, against a single 50 mV budget.
     - Serious
     - The budget holds X within 50 mV below VCLAMP on bits that read 1. X on
       bits that read 0 is recorded.
     - Row ``x_dip`` (``read.x_dip_mv``), ``read.x_rise_mv`` printed, and
       ``doc/corners.rst`` at SAE_DLY = 7.
   * - L4
     - Sixteen continuous reads bring a ripple edge no nearer than 1.25 ns to
       each read event, against the 0.5 ns of R6.
     - Minor
     - ``read`` keeps the best ripple delay. One supply edge of each polarity
       is stepped in 0.5 ns through a read's window at fs and ss.
     - The edge sweep in ``doc/corners.rst`` (``make corners``).
   * - V1
     - psrr and stability read devices by their schematic names, which an
       extracted conveyor renumbers.
     - Serious
     - Benches probe the nets TAIL, GC and PG labelled in the conveyor's top
       cell and currents through their own 0 V sources. The saturation
       voltages come from kit devices of the same size that the bench holds at
       the conveyor devices' own terminal voltages, which gave the device's
       own figure to within 1e-15 V in a ``signoff sim`` run of
       ``stability`` at sf on the schematic.
     - ``stability`` and ``psrr`` at every corner on the extracted conveyor.
   * - V2
     - A fault that patches only a drawn block's schematic changes nothing
       that is simulated.
     - Serious
     - Both conveyor faults patch the schematic and the layout script alike
       and rebuild both: the standard-Vt mirror and the narrow mirror output
       unit, which moves the model's copy gain A_cv.
     - The ``[[fault]]`` entries of ``signoff/tatrom.toml`` (caught by
       ``clamp_headroom``) and ``signoff/conveyor.toml`` (caught by
       ``conveyor_copy_error``).
   * - V3
     - The standing current keeps about I_on in the clamp, so a read of a 1
       barely moves the sense current and the settling row measures nothing.
     - Serious
     - The model switches I_idle with IDLE, and the settling figure is taken
       on a read of a 0 from idle with a band of 0.1 I_on, nan where the
       transistor step is under I_on/2.
     - Row ``model_settling`` at every corner, ``tests/test_model.py``.
   * - V4
     - Benches share no results, so a logic bench cannot read the model
       bench's parameters.
     - Serious
     - The logic bench makes its own parameters at tt in the same run, with
       the model bench's own code (``tatrom/model.py``).
     - Row ``logic_bench`` (``logic.failures``), ``tests/test_logic_bench.py``.
   * - V5
     - No crossing set the passives against the transistors, while the clamp
       loop's margin rests on a res_high_po and MIM zero.
     - Serious
     - ``make corners`` runs ss with low and ff with high resistors and
       capacitors.
     - ``doc/corners.rst``.
   * - V6
     - Six refmirror units in one row cannot centre every output on the
       diode.
     - Minor
     - Every unit is drawn as two halves, each output's halves symmetric about
       the diode at the centre, with a dummy at each end.
     - LVS of ``signoff/refmirror.toml`` and its row ``refmirror_ratio_error``.
   * - C1
     - Reads back to back at SAE_DLY = 7 leave 2.5 ns between WLEN's fall and
       the next rise 0. After a read of a 0 the clamp gate has slewed down for
       35 ns, X falls 254 mV below VCLAMP when the standing current returns, and
       4 bits read wrong at ss (the first ``make corners`` run, on schematics).
     - Serious
     - WLEN rises at rise k-2 (rise 0 for k of 1 and 2), so every delay runs the
       analog path with the timing of k = 2.
     - The Icarus run of the RTL and gates (``tests/test_sequencer.py``), and
       the back-to-back case of ``doc/corners.rst``.
   * - F1
     - The routed sequencer missed setup by 0.95 ns with the slow cold
       Liberty and a 5% derate: the falling-edge registers decoded the count
       within half a cycle, and DOUT loaded Q through a 0.70 ns enable
       multiplexer ahead of a 0.47 ns setup.
     - Serious
     - The falling-edge conditions are decoded a cycle early into rising-edge
       registers, and DOUT is clocked through a kit clock gate that passes
       only fall k. The analog outputs' budgets follow what each block needs.
       Access rises by about 0.5 ns (13.65 ns at ss).
     - Rows ``flow_setup``, ``flow_hold`` and ``flow_routed``, and ``read``
       (access, ``q_slack_ns``) on the routed sequencer.
   * - N1
     - ``make read`` simulated every leaf cell from its schematic, so a user's
       read differed from the extracted path that the sign-off run judges.
     - Minor
     - ``make read`` builds the sign-off command's extractions and simulates
       colmux4, conveyor, refmirror and latch from them, and prints the
       netlist of each block.
     - ``tests/test_read_word.py``; ``make read ADDR=37`` at tt read 0xF with
       13.15 ns of access.
   * - N2
     - The corners and mismatch records described the sequencer's Yosys gate
       netlist, before the flow, the clock gate and the move of WLEN.
     - Minor
     - Both records are made again on the circuit with the power-down and
       flow-through modes. On the gated sequencer (8d5b2e8) the supply edge
       sweep, the crossing reads at ss_hot and ff_passive_high, standby at the
       five locked corners and flow-through at tt, ff, sf and fs ran again,
       each into a record of its own. The sense path's blocks did not change,
       so the mismatch record stands.
     - ``doc/corners.rst``, ``doc/corners_edge_sweep.rst``,
       ``doc/corners_crossing_reads.rst``, ``doc/corners_standby.rst``,
       ``doc/corners_flow_through.rst``, ``doc/mismatch.rst``.
   * - N3
     - On a decision to 0 the latch's source follower M17 drew 34 to 42 uA
       against the feedback pull-down while SAE was high, and would hold it in
       a latch parked at 0.
     - Serious
     - A series NMOS on SAE_B cuts M17 off while SAE is high, in the
       schematic and the layout.
     - ``signoff/latch.toml`` (DRC, LVS, ``latch_delay``); row ``standby``
       after PD in a read of 0x0; ``offset`` at ss.
   * - N4
     - WLEN's fall had 0.049 ns of setup slack at ss_n40C_1v60, so any gate
       added on it would fail the locked setup row.
     - Serious
     - PD's gate on WLEN sits in the row decoder, and every output is
       constrained by what its analog load needs. 0.2 ns of setup slack is
       aimed for and 0.035 ns is reached, on READ's path into the wordline
       toggle.
     - Rows ``flow_setup``, ``flow_hold``, ``flow_routed``; pending item
       ``setup_slack_aim``.
   * - P1
     - In power-down the reference cell (gate at VDD) kept the reference
       conveyor, its mirror and the four sinks on, the bias filter kept the
       10 uA flowing and a latch parked at 0 added M17's current, about
       200 uA against 2 uA.
     - Serious
     - The reference cell's gate is the reference wordline RWL, low in
       power-down. The bias cell opens its diode's path and puts the filter
       transistor's gate on PD_B. M17 is cut off while SAE is high.
     - Row ``standby`` (after PD from idle and in a read of 0x0); planted
       fault ``reference_gate_on_vdd.patch``, caught by it.
   * - P2
     - VBP returns 1.1 V through the saturated filter transistor, 0.35 to
       1.2 us at fs and 105 C, so the first reads would meet starved tails.
     - Serious
     - A transmission gate bypasses the filter transistor while WAKE is high
       and PD low. N_WAKE (40 clocks) is set from the ``wake`` testbench,
       which starts in the power-down state, with 30% margin at its slowest
       corner. The testbench holds every analog block of the macro, with
       stand-ins for the sequencer and the row decoder and WAKE falling N_WAKE
       clocks after PD's synchronised fall.
     - Row ``wake`` at every corner; the read rows under ripple start in
       power-down.
   * - P3
     - A PD pulse wholly within a stopped clock was never synchronised, so no
       wake-up count started.
     - Serious
     - PD sets both synchroniser flops asynchronously and RST_N does not
       clear them.
     - Row ``logic_bench`` (PD with the clock stopped); the sequencer's
       Icarus testbench.
   * - P4
     - A PD gate on WLEN failed the locked setup row by up to 0.25 ns.
     - Serious
     - WLEN is gated in the row decoder; LRST and SAE are parked through
       their own driver cells (and2b_4, nand2b_4).
     - Rows ``flow_setup``, ``flow_hold``.
   * - P5
     - Flow-through rows at five corners, a power-down start on every read
       run and 1-kbit reads at six conditions added 280 to 430 CPU minutes to
       CI, and a 1-kbit read at sf would pass the read row's time-out.
     - Serious
     - Only the five reads under ripple at SAE_DLY = 2 start in power-down,
       and only the tt one holds the standby window; flow-through at k = 1
       runs at ss in CI, where its access is longest, and at tt, ff, sf and fs
       in ``make corners``. The 1-kbit testbench reads eight words from the
       settled power-down state, at ss and fs only, with its other corners in
       ``make corners``, and one read at ss was timed before its
       configuration was written (2,050 CPU seconds beside seven other runs).
     - The sign-off run's time in the closing record of each landing;
       ``doc/corners.rst``; the 1-kbit configuration's rows ``read_ripple``,
       ``access``, ``decoder_rows``, ``wordline_delay``, ``psrr``,
       ``phase_margin`` and ``standby``, run by ``make signoff-1k`` outside
       CI (pending ``kbit_ci``).
   * - P6
     - An ungated clkbuf_16 root draws about 19 uA at 200 MHz, 36 uA with the
       synchroniser, against 20 uA with the clock running.
     - Minor
     - The clock is gated at the CLK port ahead of the tree, and the
       synchroniser and the DOUT clock gate's input take the port's clock.
     - Row ``standby_clocked``.
   * - P7
     - A flow-through latch closing at rise k+1 closes on the edge that
       clears Q (hold slack about -0.10 ns at ff).
     - Minor
     - The latch is open from rise k and closes at fall k.
     - Rows ``ft_access``, ``ft_read``, ``flow_hold`` (both DOUT modes
       timed); row ``logic_bench`` (both values of FT).
   * - T1
     - Thirteen whole-circuit reads made the sign-off too long for a 2-core
       landing; ``make read`` paid minutes of model expansion.
     - Serious
     - ``bypass=1`` on every whole-circuit testbench but standby (whose
       sub-uA leakage it misstates); ``make read`` and the model's block runs
       use the sign-off's start-up lines; the sequencer's tree is gated (U1);
       the wake testbench is short; flow-through runs at ss alone in CI.
     - Design notes, Integration settings of the whole-circuit testbenches
       (both settings side by side); pending ``ci_time`` until the budgets of
       the simulation cost hold, with the CI runs' times in the README.
   * - T2
     - The column switch's 0.3 ns dip of every X fell inside the X window
       (49.3 mV at tt, 52.2 mV at the slow and hot crossing).
     - Serious
     - ROW and CSEL leave from an early clock gate of their own, with WLEN.
     - Row ``x_dip`` at every corner; the crossing reads of ``make corners``
       (both inside the 50 mV row on 8d5b2e8); pending ``x_dip_aim`` for the
       35 mV aimed for.
   * - T3
     - The locked setup row was met by 5 ps.
     - Minor
     - READ passes only the start gate and one mux; a down count; a nand2
       select between the DOUT latches. 0.2 ns at ss_n40C_1v60 is not reached.
     - Rows ``flow_setup``, ``flow_hold`` (both DOUT modes); pending
       ``setup_slack_aim`` with the three attempts in the design notes.
   * - T4
     - The standby testbench raised PD before LRST fell at ss.
     - Minor
     - PD rises 2 ns after fall 5, and the post-processor checks LRST and SAE.
     - Row ``standby``; the standby case of ``make corners`` at five corners.
   * - T5
     - The datasheet gave no output hold time after the edge that changes
       DOUT.
     - Minor
     - ``read_post`` prints ``dout_hold_ns``, the first crossing of any bit
       after fall k (rise k in flow-through).
     - The datasheet's timing table at ff in both modes, from the CI run and
       the flow-through case of ``make corners``.
   * - U1
     - An idle tree still set every time point, and the first budgets could
       not close.
     - Serious
     - The port's clock gate is enabled by READ, busy and waking as well as
       by the synchronised PD; only the tt read under ripple keeps the
       power-down window; the wake testbench holds the analog blocks with
       stand-ins; budgets recomputed.
     - Row ``logic_bench`` (back-to-back reads at SAE_DLY 0, 1, 6 and 7, READ
       after a read's last, RST_N and PD idle and mid-read), rows
       ``flow_setup`` and ``flow_hold`` (READ into the gate's latch in both
       modes); pending ``ci_time``.
   * - U2
     - The saving of the gated tree on the supply current was overstated.
     - Minor
     - The supply current is recorded before and after, with the sequencer's
       own share from a run of the sequencer alone.
     - Design notes, Gated clock tree; row ``supply_current``.
   * - U3
     - Three sections gave three CPU budgets.
     - Minor
     - One budget table, in the plan's section on the simulation cost.
     - Pending ``ci_time`` cites that table.
   * - U4
     - No wait was given before the first read after power-up, and currents
       left out the kit cells' own capacitance.
     - Minor
     - Datasheet: the PD sequence for that read, and figures with extracted
       cells.
     - Pending ``standby_clocked_cells``.
