Design review
=============

The plan was reviewed before design work by readers who had no part in it. They worked concrete cases by hand from
the kit's model and Liberty files and ran no simulation. A second reading of the plan added cases R1 to R3. Each
row gives the failing case, its severity, the fix and the bench or test of this repository that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With finite loop gain the post-amplifier gives G = A0 x / (1 + x + a A0), about 1 dB at typical and 0.1 dB
       at fast, so the total gain at fast fell below 6 dB.
     - blocks gain, function
     - Gain moved into the core (quad at 0.5 mA into R3 near 500 ohm). The post-amplifier is a near-unity buffer
       with CF1/CF3 = 1.2.
     - gain bench at every corner; if_chain bench prints the post-amplifier's closed-loop gain (pa_gain_db) at
       every corner
   * - 2
     - With a matched input, source- and pin-referred IIP3 are the same number, so the budget had 6 dB too much.
       The cascade gave about -3 dBm at slow.
     - blocks iip3
     - Pair at 2 mA per side with k1 near 120 ohm; IIP3 judged at slow, where the gain is highest.
     - iip3 bench at slow (and every corner)
   * - 3
     - R1/R2, the quad tails, R3/R4 and the post-amplifier were missing from the noise budget, and capacitive
       degeneration raises Gm near 3 LO, so folding grows.
     - risks nf_dsb
     - Every term budgeted; the X/Y pole placed by a gain against folding trade.
     - noise bench, which prints each contribution's share and the folding share
   * - 4
     - A sign-only search leaves up to one LSB on one side, and a comparator pair of single instances has 3.7 mV
       sigma, so one of 30 samples would fail about half the time.
     - risks offset
     - Half-LSB cell on during the search; comparator pair of 16 unit instances per side.
     - offset bench, 30 samples, printing comp_offset_mv of each sample
   * - 5
     - A transistor-level clock buffer running at 20 MHz draws 0.5 to 1 uA in power-down, and the bench saw none of
       the logic's own current.
     - blocks pd_current
     - clk enters through a NAND2 with pd low, so nothing toggles asleep.
     - powerdown bench at 85 C with clk running; the whole logic is simulated as synthesised standard cells at
       transistor level there
   * - 6
     - The logic had no power-down state: with the clock gated in HOLD, a rising pd was never seen and the next
       wake-up kept a stale code with ready high.
     - risks wake, offset, vce_powerdown
     - pd forces OFF asynchronously, and its fall is released through a two-flop synchroniser into WAKE.
     - logic testbench and the logic bench around the model: pd rising in every state, a second wake-up, rst_n in
       every state
   * - 7
     - A PTAT cell whose npn collectors are pulled to vcc in power-down puts 1.575 V across them.
     - risks vce_powerdown
     - The bias cell opens each npn collector from its mirror and ties it to its grounded base in power-down.
     - powerdown and wake benches report the VCE of every npn of the macro, found from the netlist
   * - 8
     - After fast_settle falls, the post-amplifier bases relax with rpi (CF1 + Cpi), 105 to 290 ns, and their
       common mode needs about 2 us if it starts at vcc.
     - blocks offset, risks wake
     - SETTLE of 16 clocks; the base common mode is set by the weak bias from vb_pair, where fast_settle leaves it.
     - wake bench prints the base common mode and the common-mode and differential errors when the search starts
   * - 9
     - The base shot noise of the post-amplifier pair flows into CF1 at 10 MHz, and the base bias devices add as
       much.
     - risks nf_dsb
     - CF1 of 4 pF; both terms budgeted.
     - noise bench prints share_post_amp_base_shot and share_post_amp_base_bias
   * - 10
     - The wake bench could run past the tool's default time.
     - cosmetic
     - The wake bench stops at 4 us and sets its own minutes.
     - wake bench entry in signoff/mixer.toml
   * - R1
     - fast_settle left the post-amplifier bases at vcc, where pMOS base-bias devices supply no current, so the
       bases were still moving at the last decision and part of the trimmed offset came back after ready.
     - risks offset
     - The weak base bias is a 60 kohm resistor from vb_pair, and M1/M2 charge the bases to vb_pair itself, so only
       the base current's drop (about 25 mV of common mode) is left to settle. offset_post_mv is the largest
       offset from ready to at least 10 us later.
     - offset bench (hold_us printed)
   * - R2
     - CF3/CF4 kept the voltage they had when disconnected, and reconnecting them in HOLD moved both bases by about
       0.3 V at slow.
     - risks offset
     - While cal_en is high the free plates are held at the midpoint of two equal resistors between the follower
       outputs, and a RECONNECT state keeps ready low while the loop settles.
     - offset bench; wake bench
   * - R3
     - Only the clock NAND and the interface buffers were transistors in the powerdown bench, so the standard-cell
       leakage of the logic was missing from idd_ua.
     - risks pd_current
     - The powerdown bench runs the synthesised logic as standard cells at transistor level.
     - powerdown bench at 85 C

Review of the first landed circuit
----------------------------------

The first whole circuit was then read as at a design review, with extra runs of its benches at other stimuli and
corners. Its cases L1 to L7 are below. The figures come from the schematic with the estimated wire loads unless
the row says that the mixer core was extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The gain spread 3.7 dB over the corners, mostly as the product of R3 and C_EE. It read 6.9 dB at fast and
       6.15 dB at ss transistors with bcs passives (85 C, 1.425 V), and IIP3 read -1.84 dBm at slow and -2.04 dBm
       at ff transistors with wcs passives (-20 C, 1.575 V), too narrow a window for a drawn core.
     - blocks gain extracted, iip3 at the crossings
     - The quad loads R3/R4 are rsil, whose temperature coefficient lifts the gain hot and lowers it cold. Over the
       four corners the spread fell from 5.0 to 3.3 dB. Gain is 7.85 dB at fast and 7.10 dB at
       slow_devices_fast_passives, IIP3 -1.69 dBm at slow and -1.82 dBm at fast_devices_slow_passives. The
       margin aims (7.5 dB and -1 dBm) are still missed at three of the four corners after three recorded
       attempts (the note on the gain window) and stand in signoff/pending.
     - gain and iip3 benches at every corner; ``make crossings``
   * - L2
     - With another mismatch draw, calibration left up to 9.0 mV, and three samples ended worse than they began.
       The free plates of CF3/CF4 stepped by the followers' mismatch when they were reconnected, and the step
       decayed through the weak base bias for microseconds after ready.
     - blocks offset
     - CF3/CF4 stay on the followers. During calibration the followers are driven from the midpoint of the IF
       pins, so reconnection moves each plate by half the residual offset only (the note on the offset after
       reconnection). Over 60 samples at tt (two draws) the offset after calibration is 0.21 to 4.12 mV.
     - offset bench, 30 samples in CI; ``make offset-100``
   * - L3
     - At slow, -20 C the power-down state came from source stepping, which left the comparator's set-reset latch
       at its balance point, drawing 32.8 uA.
     - risks pd_current, vce_powerdown
     - The latch is cleared while comp_en is low, and the powerdown and wake benches reach power-down from a
       supply ramp with pd high (the note on the comparator latch in power-down). The cold reading is 0.10 uA.
     - powerdown bench at every corner, at its own temperature and at 85 C
   * - L4
     - The post-amplifier's base common mode seemed to move 17 to 168 mV during the search.
     - risks offset, wake
     - The bench sampled a ripple at twice the LO. Averaged over 200 ns the common mode moves a few millivolts,
       the tail of the base-current drop across the base resistors, and the differential error is 0.13 mV (the
       note on the post-amplifier base common mode).
     - wake bench, base_cm_error_mv and base_diff_error_mv at every corner
   * - L5
     - The stability bench opened only the post-amplifier's loop, not the bias cell's.
     - blocks stability
     - The bias cell brings its loop out at the M6 gates (sense and loop_in, joined at the level above). The
       stability bench opens it by double injection in a second bias cell with the macro's loads and prints
       each loop's phase margin. The bias loop has 70 to 71 deg with 50 dB of loop gain at every corner. Once the
       L2 fix kept CF3/CF4 on the followers, the post-amplifier's loop had no break left in the bench, so it is
       now opened the same way at the follower bases, in a copy of the netlist made by the bench (command
       bench stability): 65.8, 69.1 and 71.0 deg at slow, tt and fast, with a loop gain of 3.3 to 3.9 at
       10 MHz (``signoff sim signoff/mixer.toml stability --corner CORNER``, extracted core).
     - stability bench, pm_bias_deg and pm_post_amp_deg
   * - L6
     - The noise estimate held the quad fully switched, so its noise and the LO port's during the LO transitions
       were not counted.
     - risks nf_dsb
     - The noise bench holds the LO at 64 levels over half a period (its flat-topped waveform, scaled by the
       transfer to the quad bases from an .ac run), reads the quad's and LO port's noise at the IF at each, and
       adds the time average as share_quad_switching. At tt the term is 0.97 of the source noise, and the
       estimate rose from 12.9 to 13.07 dB (before the rsil quad loads).
       Once the core was extracted its devices were renumbered, so the bench's name patterns no longer found
       the pair and the quad. Their noise went to "other" and the frozen-phase term read zero (13.33 dB). The
       bench now finds the core's npn by the nets on their bases in the netlist it simulates, and reads
       13.54 dB at tt with share_quad_switching 1.02 (``signoff sim signoff/mixer.toml noise --corner tt``,
       extracted core).
     - noise bench, share_quad_switching
   * - L7
     - The sign-off alone took 1795 s on 8 cores before extraction, faults and the model.
     - risks CI time
     - Each run is cut to what its figure needs, with only the nodes its measures need: the offset bench holds 2 us
       after ready and fits the IF's settling, the gain bench fits the drift out of a 0.2 us window, the wake bench
       runs 2.7 us and the powerdown bench 3 us, and the noise post-processing is linear. The whole run, with the
       model, the logic's bench and flow and every fault, took 1552 s at commit a162613 (design note "CI time").
     - time printed by .ci/run

Review of the signed-off macro
------------------------------

The landing that drew the core, added the model, the logic's bench and flow, and the datasheet was read as a whole,
with the noise bench's raw files split by device, the benches rerun at other corners and stimuli, the macro used
from a clean clone as a new user would, and ``.ci/run`` run on a machine with a second load. Its cases S1 to S11
are below, with figures from the extracted core unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The calibration switches SF7/SF8 (pMOS 4u/0.13u) sit in series with the follower bases inside the CF3/CF4
       loop, so their channel noise reached the IF pins nearly one to one: 2.8 of 22.6 noise shares at tt. The
       noise figure read 13.54 dB at tt and 14.28 dB at fast, over 14 dB there.
     - risks nf_dsb, misses 14 dB at fast
     - SF7/SF8 ten times wider, CF1..CF4 from 4 to 6 pF with RB7/RB8 from 60 to 40 kohm so that the base settling
       against SETTLE is unchanged, and the pair tail from 1.0 to 1.4 mA (design note "Post-amplifier noise and
       linearity"). 12.95, 12.42 and 13.80 dB at tt, slow and fast. The charge injection at the cal_en edge and
       the base settling are in the design note "Post-amplifier calibration".
     - noise bench at every corner (row nf_dsb_corners); offset, wake and stability benches
   * - S2
     - The DAC fault was caught by trim_range, which Python computes from the DAC's operating points, so no CI run
       showed a circuit change moving a figure that the SystemVerilog model computes. trim_range was also the mean
       of its two ends (81.5 mV at tt against 78.8 mV on the code-31 side).
     - blocks the model's fault
     - The model bench runs eight model wake-ups with the block runs' DAC steps, half-LSB cell and mid-code offset,
       the offset stepped by an eighth of an LSB, and the row model_cal_residual holds the worst residual to
       0.75 LSB. The fault dac_half_polarity puts the half-LSB switch's drain on the wrong IF pin and reads 1.39 to
       1.40 LSB at every corner. trim_range is now the smaller end.
     - model bench at every corner, faults dac_half_polarity and dac_unit_width
   * - S3
     - ``+gm=3.0e-3`` (a misspelt name) ran, exited 0 and gave the tt gain.
     - risks model_gain at slow and fast
     - The model stops with ``$fatal`` on a parameter without a plusarg unless ``+typical`` is given, and on any
       plusarg that names neither a parameter nor one of the testbench's own. The model bench gives all 22
       parameters. A run that starts awake starts with its bias settled, as the gain deck starts from its
       operating point.
     - tests/test_mixer_model.py (a parameter left out, a misspelt name, an unknown plusarg, bias at time 0),
       model bench
   * - S4
     - In the extracted core lo_p coupled 4.15 fF to on and 1.36 fF to op, and lo_n the reverse, because the
       mirrored strap order put lo_p beside on. That left 2.8 fF of differential LO coupling on op/on.
     - cosmetic at 10 MHz, LO feedthrough
     - The LO straps keep their places on both sides, so each LO line lies beside op on one side and beside on on
       the other. The differential coupling is now -0.01 fF, and the layout note gives all four couplings.
     - core's drc, lvs and pex (signoff/mixer_core.toml), scripts/lo_coupling.py on the extracted netlist
   * - S5
     - The noise bench held the quad with 0.59 V between its bases against a 0.177 V crest from lo_input. The held
       estimate may also count a quad device's own noise twice.
     - cosmetic, method
     - The bench scales its hold current so that the held drop equals the crest that its own .ac run finds at the
       quad bases (0.173 V held for a 0.176 V crest at tt). The double count is at most the frozen-phase term,
       0.25 dB at tt (design note "Post-amplifier noise and linearity").
     - noise bench, lo_base_swing_v and hold_drop_v
   * - S6
     - The powerdown bench used the netlist of ``make flow``, while the flow bench's rows came from a second flow
       run in its own folder, and nothing compared the two.
     - risks pd_current, flow rows
     - The flow bench compares its routed netlist with that of build/flow and fails when they differ or either is
       missing. ``make logic-test`` also runs cal_fsm_tb against the routed netlist with the kit's cell models.
     - flow bench, ``make logic-test``, tests/test_same_netlist.py
   * - S7
     - On a machine with a second load the IIP3 bench (940 to 990 s quiet) ran past its 40 minutes at every
       corner.
     - risks every landing
     - The IIP3 and gain benches tie the logic to its reset state with the kit's tie cells instead of running it
       in d_cosim, and the IIP3 run stops at 1.3 us: 6 to 7.5 minutes a run. Every bench's time-out is at least
       three times its quiet run (design note "CI time").
     - .ci/run, doc/ci_time.rst
   * - S8
     - ``make`` printed nothing for 15 of its 16 minutes, then one line of figures without units or meaning.
       ``make plots`` read another run folder than ``make`` writes, the README gave no venv step, and Magic was
       neither named nor checked.
     - ecosystem
     - ``make`` names each stage and its log before it starts, runs the wake and noise benches at tt into
       build/typical and ends with where the results are and what each figure means. ``make plots`` draws from
       build/typical and stops with a message when a run is missing. The README gives the times and the venv step,
       and names Magic, which .ci/run now checks.
     - ``make`` after ``make clean`` (10 min 46 s on 8 cores), ``make plots`` with and without its runs
   * - S9
     - The datasheet defined neither the corners nor the rows, how to include the ``mixer`` subcircuit was found
       only in code, and the core's area and the blocks not yet drawn were not stated. A user's own deck that
       includes spice/mixer.sp ran without the logic and gave no error, because ngspice lowercases the d_cosim
       path and leaves ``$ROOT`` in it unexpanded.
     - ecosystem
     - The datasheet has a section on simulating the macro (ports, files, the corner libraries, the ``$root``
       link, ``mixer_routed``, the bench sources, an example deck), the model's ports and parameters, the drawn
       area and the blocks not drawn, and the corners, crossings and a line for each row.
     - the datasheet's example deck at tt
   * - S10
     - Eight fixed-seed mismatch samples of the IIP3 bench at slow read -1.49 to -2.05 dBm, one under -2 dBm. IIP3
       followed the IF output common mode, so mismatch moved the IF chain's operating point.
     - blocks iip3 over mismatch
     - The post-amplifier's output IP3 raised (S1), with the row iip3_margin at -1 dBm for room.
       Eight fixed-seed samples at slow now read -0.73 to +0.15 dBm (sigma 0.28 dB), the nominal sample
       -0.40 dBm (record "IIP3 at slow over mismatch").
     - iip3 bench at every corner (rows iip3 and iip3_margin), ``make iip3-mismatch``
   * - S11
     - The IF was still settling when calibration started and after ready. In the worst sample of another draw it
       read -1.2 mV at ready and -3.9 mV later, and two of 30 samples ended worse than before calibration.
     - risks offset
     - After ready the IF only approaches the offset that the search left, with the closed-loop high-pass time
       constant, and the charge injection of the wider SF7/SF8 is under 0.01 mV. The search itself misread,
       because SB (1u, about 2 kohm) passed 2.1% of each trim step to the bases, which returned with about 300 ns.
       SB is now 10u/0.13u, and the worst sample at tt after calibration is 3.87 mV (design note "Calibration with
       the resized post-amplifier"). The offset bench holds 3 us after ready, and its measure bounds a sample
       whose fit leaves under 0.5 mV to go instead of refusing it.
     - offset bench, 30 samples at tt in CI; tests/test_offset.py

Review of the next-stage plan
-----------------------------

The plan for the stage after sign-off (margins, then the I/Q pair) was read by one reviewer who had no part in it.
P1, P2 and P5 concern a gain trim, which was not taken. P3 and P4 shaped the I/Q macro.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A gain trim that holds R3 x C_EE constant would undo the deliberate temperature slope of the rsil loads,
       moving the gain by +1.3 dB at -20 C and -1.35 dB at 85 C.
     - risks gain, iip3
     - Gain trim not taken.
     - gain and iip3 benches at every corner
   * - P2
     - The gain, IIP3 and noise benches run the macro in reset, so they would never see a trimmed core.
     - blocks iip3
     - Gain trim not taken.
     - none needed
   * - P3
     - One RC-CR stage leaves the I/Q amplitudes 1.8 dB apart at fast, and behind the buffer and the base network
       the quads would get at most 0.116 V of LO.
     - blocks iq_gain_error, iq_image_rejection
     - Two polyphase stages with their poles either side of 905 MHz and tied inputs, so the amplitudes stay equal
       at any RC. The quad bases take their DC through the network, with no second divider.
     - lo_quadrature and iq benches at every corner (rows iq_lo_balance, iq_gain_error, iq_image_rejection)
   * - P4
     - Twice the analog leakage and twice the logic put the power-down current at 0.92 to 1.02 uA before the LO
       buffer.
     - risks iq_pd_current
     - Logic behind a pd header with clamped outputs, as in the single macro. The powerdown bench reads the
       analog part and the logic on their own ammeters.
     - iq_powerdown bench at 85 C at every corner (idd_analog_ua, idd_logic_ua)
   * - P5
     - A 2.6% step of C_EE moves the gain by 0.21 dB, not 0.11 dB.
     - cosmetic
     - Gain trim not taken.
     - none needed

Review of the I/Q macro as designed
-----------------------------------

Once the I/Q macro had its LO path and benches, its plan (design note "I/Q macro") and the first LO design were
read by a reviewer who saw only the specification and those two notes and worked cases by hand and with small
runs of its own. The figures in the first column are the reviewer's estimates unless they name a bench. Q1 was
also seen on the first run of the iq bench (phase error 5.77 degrees at tt).

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - The polyphase network sets quadrature on the fundamental only. The flat-topped LO's third harmonic passes
       it with the wrong phase relation, so the I and Q zero crossings stood about 72 degrees apart while the
       fundamentals stood 89.4 degrees apart, and the quads follow the crossings.
     - blocks iq_phase_error, iq_image_rejection
     - A second-order low-pass around each follower takes the third harmonic from -16 to about -30 dBc at the
       quads (design note "LO buffer and quadrature network"). The LO deck prints the third harmonic and the
       zero-crossing error, and the IF phase is judged on the iq bench.
     - iq bench at every corner and 2 mismatch samples; lo_quadrature bench
   * - Q2
     - A follower driving the capacitive network turns negative above 6 GHz, which a 0.1 to 6 GHz sweep can't
       show.
     - risks iq_lo_buffer_passive
     - The lo_buffer bench sweeps to 40 GHz with the pins on 50 ohm and open. The first buffer read -229 ohm at
       slow with the pins open, and a 21 kohm resistor from vcc at each base now holds it positive.
     - lo_buffer bench at every corner (rows iq_lo_buffer_passive and iq_lo_buffer_passive_open)
   * - Q3
     - The LO pins are not terminated, so the level at the followers depends on the source, and the margin on the
       LO amplitude is thin.
     - risks iq_lo_amplitude
     - The datasheet gives the LO port as a high-impedance input with its open-circuit level and waveform.
     - lo_quadrature bench at every corner (row iq_lo_amplitude)
   * - Q4
     - The follower sinks were sized for the fundamental only, and the narrowed footers cut them further.
     - risks iq_lo_amplitude, iq_lo_phase
     - Sinks of 24 units with wider footers. With a sine at the pins the phase error was unchanged, so slewing
       does not set it.
     - lo_buffer and iq benches at every corner
   * - Q5
     - The power leaves out the logic's share.
     - risks iq_power
     - iq_power is read from the wake bench after ready, with the logic clocking in d_cosim behind its
       transistor-level clock gate and buffers.
     - iq_wake bench at tt (row iq_power)
   * - Q6
     - Nothing was seen to reset the gated logic at wake-up.
     - risks iq_wake
     - pd_in holds the sequencer's asynchronous clear until 10 to 15 ns after pd falls, as in the single macro,
       and the routed wrapper's outputs are clamped while it is high.
     - I/Q logic bench (pd and rst_n in every state, a second wake-up); iq_wake bench
   * - Q7
     - The followers' state before wake-up depends on how sleep began, which sets the step through the coupling
       capacitors.
     - risks iq_vce_wake
     - The wake bench reaches power-down from a supply ramp with the LO running throughout, and reads every npn.
     - iq_wake bench at every corner (row iq_vce_wake)
   * - Q8
     - Two mismatch samples can't show a margin against 3 degrees and 0.3 dB.
     - risks iq_phase_error over mismatch
     - The two fixed-seed samples stay in CI. The errors at the corners come from the LO path, which mismatch
       moves by 0.1 degree at tt.
     - iq bench, 2 samples at tt
   * - Q9
     - The four LO lines carry equal wire loads in the benches, while 10 fF more on one pair gives 0.31 dB and 1.06
       degrees.
     - risks iq_lo_balance, iq_phase_error
     - The LO lines must be routed matched when the I/Q top is drawn. The datasheet lists this among the blocks not
       yet drawn.
     - none yet: the I/Q top level is not drawn
   * - Q10
     - A phase error without a sign passes a network that turns the wrong way, which keeps the image.
     - risks iq_image_rejection
     - Row iq_quadrature_sense holds Q leading I for the 915 MHz tone, and ``make iq-image`` measures the image
       directly in the sideband that the receiver keeps.
     - iq bench at every corner; record "Image rejection of the I/Q macro, measured directly"
   * - Q11
     - The single macro's IIP3 row is a different circuit from a channel of the I/Q macro.
     - risks iip3 of the I/Q macro
     - A two-channel IIP3 run takes about 30 minutes, so it is a record at slow outside CI, with the model's figure.
     - ``make iq-iip3``
   * - Q12
     - The held-switched noise estimate does not count noise while the quads switch.
     - risks iq_nf
     - The I/Q noise bench adds the frozen-phase term of the single macro at the LO levels read from a transient
       at the quad bases, with the hold currents found by a sweep.
     - iq_noise bench at tt (row iq_nf)
   * - Q13
     - Both DACs step and both comparators strobe on the same edges over one bias cell.
     - risks iq_offset
     - The offset bench runs the whole I/Q macro with both channels on the shared bias, and the logic bench drives
       I and Q to codes far apart in both orders.
     - iq_offset bench, 3 samples at tt; I/Q logic bench
   * - Q14
     - No start-up row covers the bias cell under the loads of two channels and the LO buffer.
     - risks startup
     - Bench iq_startup with both channels' loads and the buffer's sinks.
     - iq_startup bench at every corner (row iq_startup)

Review of the documents
-----------------------

A reading of the README and the datasheet against runs of the macro at its corners found the case below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - IF common mode stated 0.13 V high; corner noise rows silent on source temperature; pd/rst_n power-up
       rule missing.
     - ecosystem
     - Port tables, deck, noise rows, power-up rule corrected.
     - example deck at tt (common mode); no run for the others
