Calibration logic of the I/Q macro
==================================

The I/Q macro mixer_iq has two channels, each with its own comparator and trim DAC, and one set of calibration
controls. Its state machine cal_fsm_iq runs both offset searches in the same SAR clocks, so a wake-up takes exactly
as long as in the single macro, and ready rises at the same edge. cal_fsm_iq instantiates cal_fsm unchanged for
channel I and for the shared controls, and adds a 5-bit register for the Q code. The single macro's RTL, netlist,
benches and rows are untouched.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk_n
     - in
     - gated clock from the input NAND, every register on its falling edge
   * - pd
     - in
     - high asleep, clears the state and both codes
   * - rst_n
     - in
     - low clears the state and both codes
   * - comp_i, comp_q
     - in
     - comparator of channel I and of channel Q, high when the channel's IF output is positive
   * - trim_i[4:0], trim_q[4:0]
     - out
     - trim codes of the I and Q DACs, 16 in reset
   * - half, fast_settle, cal_en, comp_en, strobe, ready
     - out
     - shared by both channels, as in cal_fsm

The SPICE wrappers keep the order of the pins in spice/mixer_iq.sp (vcc, gnd, clk, pd, rst_n, comp_i, comp_q,
trim_i0 to trim_i4, trim_q0 to trim_q4, then the shared controls). cal_logic_iq runs the core in d_cosim from
build/logic/cal_cosim_iq.vvp, and cal_logic_iq_routed runs the routed core of build/flow_iq/ on a supply gated by
the pMOS header of the single macro. Both carry the clock gate, the wake delay, the output isolation of the single
macro's wrappers and one input buffer for each comparator.

Search
------

The sequencer raises strobe for the second clock of each bit, and it takes the decision of channel I on the edge
that ends the strobe. The Q register is enabled by strobe, so it decides from comp_q on the same edge. Both
comparators are sampled at that edge only, so either may resolve late in the strobe as long as it has settled
before that edge.

During the search every bit below the trial bit is clear, so the Q register finds its trial bit as the lowest set
bit of its own code and needs no copy of the sequencer's bit counter. After the fifth decision no trial bit is
left, and strobe stays low until the next wake-up. pd and rst_n clear trim_q to 16 together with the sequencer,
just as they clear trim_i.

Verification
------------

The following runs must each print their count, and every count must be zero:

- tb/cal_fsm_iq_tb.sv checks every output at every edge against the expected sequence, and both codes at every
  strobe and at the end. It covers 18 fixed pairs of I and Q offsets (codes on both sides of mid-scale, different
  codes on I and Q, both ends of the range) and 40 random pairs (seed 915). A comparator resolving 45 ns after the
  strobe rises, on one channel while the other resolves at 5 ns, is run for 12 pairs on each channel. Second
  wake-ups run with and without a drift on one channel, and pd and rst_n are asserted after every edge of the
  sequence. The bench prints `failures = N`.
- The same bench runs against the routed netlist (6_final.v of build/flow_iq/) with the kit's cell models. As for
  cal_fsm, Icarus leaves out the specify blocks, so this run checks function and not timing.
- tb/logic_iq_reset_tb.sv holds rst_n low with pd high and low and the clock running or stopped at either level,
  and prints `reset_unknown_outputs = N` for the 16 outputs.

benches/logic_iq.sh compiles and runs the RTL bench and the reset test afresh into the folder given as its argument
or in SIGNOFF_DIR. `make logic-test` runs all three together with those of cal_fsm. The planted fault
tests/faults/iq_logic_q_takes_i_comparator.patch makes the Q search take comp_i for its first bit. With it applied to
a copy of the project, benches/logic_iq.sh printed `failures = 946`, and 0 without it.

Place and route
---------------

flow/config_iq.mk includes the single macro's flow/config.mk and changes only the design, its sources, its SDC
(flow/cal_fsm_iq.sdc, the constraints of cal_fsm with comp_i and comp_q in place of comp) and the floorplan.
Synthesis gives about 1980 um\ :sup:`2` against 1510 um\ :sup:`2` for cal_fsm, which would fill 59% of cal_fsm's
core, above its placement density of 0.5. The die is therefore 110 x 110 um with the core from 20 to 90 um in both
axes (17 rows, 4473 um\ :sup:`2`). The corners, the derates, the clock tree, the repair after it and the final
checks are those of cal_fsm (note "Calibration logic through the OpenROAD flow").

`make flow-iq` runs the flow into build/flow_iq/ and writes the transistor-level netlist
build/flow_iq/cal_fsm_iq_routed.spice, whose pin order the build checks against the routed wrapper.

Results
-------

Every figure below comes from one run, `FLOW_THREADS=1 make flow-iq`, read with `python3 -m mixmeas flow
build/flow_iq`. The flow's steps took 36 s on one thread.

.. list-table::
   :header-rows: 1

   * - Cells
     - Count
     - Area (um\ :sup:`2`)
   * - sequential (sg13g2_dfrbpq_1)
     - 22
     - 1078
   * - combinational
     - 98
     - 918
   * - inverters
     - 7
     - 40
   * - port, fanout and hold buffers
     - 30
     - 227
   * - clock buffers and clock inverters
     - 5 and 24
     - 203
   * - fill
     - 585
     - 2007
   * - total without fill
     - 186
     - 2466

The cells fill 55% of the core.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - violations (routing DRC, antennas, unrouted nets, slew, capacitance and fanout)
     - 0
     - at most 0
   * - slack_slow_ns, worst of setup and hold
     - 0.282 ns (hold, trim_q[4] to itself)
     - at least 0
   * - slack_fast_ns, worst of setup and hold
     - 0.128 ns (hold, count[0] to strobe)
     - at least 0
   * - worst setup slack, both corners
     - 39.31 ns (state[2] to comp_en at slow)
     -

The repair after the tree found one endpoint under the hold margin (wake_sync[1], 0.090 ns) and inserted one
sg13g2_dlygate4sd3_1, as in cal_fsm.

To run flow/run.sh for both designs, it now takes the design configuration as an optional second argument, and
cal_fsm's remains the default. A run of `make flow` with the changed script gave a routed netlist equal to the one
built before the change (flow/same_netlist.sh).

Open items
----------

- No bench runs cal_logic_iq_routed through a whole wake-up at transistor level yet, so the core's supply drop on
  the header at a clock edge and its share of the I/Q macro's power-down current are not known.
- signoff/mixer_iq.toml does not exist yet, so no row judges benches/logic_iq.sh or the I/Q flow.
