Calibration logic through the OpenROAD flow
===========================================

The calibration state machine cal_fsm is placed and routed by the stock OpenROAD flow scripts of the machine on
ihp-sg13g2. The flow runs from its own installation and writes every result, log and report into a folder given to
the run script, so `make build` runs it into build/flow/ and the flow bench runs it afresh into its own folder. The
routed netlist of build/flow/, with its fill, tie and clock-tree cells, is then written as SPICE by Yosys and
simulated at transistor level in the powerdown bench, behind the always-on wrapper described in the note "Leakage
of the calibration logic".

The I/Q macro's state machine cal_fsm_iq goes through the same flow with its own floorplan into build/flow_iq/
(note "Calibration logic of the I/Q macro").

The flow bench's rows must describe the netlist that the powerdown bench simulates, so the bench ends by comparing
its own routed netlist (6_final_cells.v) with that of build/flow/ (flow/same_netlist.sh), and fails when they
differ or either is missing. We chose the comparison over a single shared run because the benches run in folders
of their own, possibly side by side, and the powerdown deck includes a fixed path under build/. A bench that wrote
there could change the netlist under a running powerdown simulation. The flow is deterministic on one thread, so
the two runs agree unless build/flow/ is stale or the flow changes, and both of those must fail.

The routed netlist is also simulated as logic. `make logic-test` runs the RTL's testbench tb/cal_fsm_tb.sv once
against rtl/cal_fsm.sv and once against build/flow's routed Verilog (6_final.v) with the kit's Verilog models of
sg13g2_stdcell. Icarus leaves out the models' specify blocks, so the gate-level run checks function and not timing.
Each run must print exactly one failure count, and it must be zero.

Floorplan
---------

The block is small, so we give the die and core areas directly instead of a utilisation.

.. list-table::
   :header-rows: 1

   * - Item
     - Setting
   * - Die
     - 100 x 100 um
   * - Core
     - 20 to 80 um in both axes, snapped to 15 rows of 3.78 um (3375 um\ :sup:`2`)
   * - Power grid
     - the platform's TopMetal1 and TopMetal2 ring and stripes, Metal1 rails
   * - Routing
     - Metal2 to Metal5, tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5, layer adjustment 0.3
   * - Placement density
     - 0.5
   * - Fill
     - sg13g2_fill_1 and sg13g2_fill_2 only, because decap cells leak in power-down

Constraints and corners
-----------------------

The clock is defined on clk_n at 50 ns. Every register takes the falling edge of clk_n (the RTL inverts it), and
every port is timed from that edge.

.. list-table::
   :header-rows: 1

   * - Port
     - Constraint
   * - clk_n
     - 50 ns clock, driven by sg13g2_nand2_1 (the clock gate of the wrapper)
   * - pd, rst_n, comp
     - input delay 10 ns late and 1 ns early, driven by sg13g2_nand2_1 (pd) and sg13g2_buf_1
   * - outputs
     - output delay 10 ns late and 0 ns early, 5 fF load
   * - all
     - derate 0.95 early and 1.05 late, fanout at most 8

The flow times and repairs two corners in one session. Synthesis maps on the typical Liberty.

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty of sg13g2_stdcell
   * - slow
     - 1.35 V, 125 C
   * - fast
     - 1.65 V, -40 C
   * - synthesis
     - 1.5 V, 25 C

The Liberty's fanout limit of 8 holds for the clock tree too, so sinks are clustered by 8 at most with buffers
100 um apart. Timing is not repaired inside the clock tree step. It is repaired right after it, with the SDC read
again so that the clock is propagated, and with a hold margin of 0.1 ns.

Results
-------

Every figure below comes from the routed layout of one run, `signoff sim signoff/mixer.toml flow --out
/tmp/flow/runs/flow`, with parasitics extracted by the flow (OpenRCX). The bench takes 84 s on one thread. A rerun
with the netlist comparison, `signoff sim signoff/mixer.toml flow --corner tt --out /tmp/model/flow`, gave the same
counts and slacks in 66 s and found its routed netlist equal to that of build/flow/.

.. list-table::
   :header-rows: 1

   * - Cells
     - Count
     - Area (um\ :sup:`2`)
   * - sequential (sg13g2_dfrbpq_1)
     - 17
     - 833
   * - combinational
     - 82
     - 815
   * - inverters
     - 7
     - 40
   * - port, fanout and hold buffers
     - 21
     - 161
   * - clock buffers and clock inverters
     - 5 and 20
     - 154
   * - fill
     - 402
     - 1372
   * - total without fill
     - 152
     - 2003

The cells fill 59% of the core. The clock tree has one inverter for each register, because the flow clones the
inverter of the RTL's inverted clock next to every register before it builds the tree.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - violations (routing DRC, antennas, unrouted nets, slew, capacitance and fanout)
     - 0
     - at most 0
   * - slack_slow_ns, worst of setup and hold
     - 0.275 ns (hold, count[0] to itself)
     - at least 0
   * - slack_fast_ns, worst of setup and hold
     - 0.126 ns (hold, count[0] to itself)
     - at least 0
   * - worst setup slack, both corners
     - 39.25 ns (recovery of rst_n at slow)
     -

The repair after the tree found one endpoint under the hold margin (wake_sync[1], 0.081 ns) and inserted one
sg13g2_dlygate4sd3_1. Antennas and unrouted nets are checked at the end of the final stage, because the stock
final report checks neither.

Power-down with the routed netlist
----------------------------------

The powerdown bench now simulates the routed core, with its 402 fill cells, on the gated supply. The kit's fill
cells hold no devices, and their subcircuits are empty, so they are simulated as such. The routed netlist carries
no wire parasitics, which do not bear on leakage. The analog blocks are simulated from their schematics and the
mixer core extracted.

.. list-table::
   :header-rows: 1

   * - Corner
     - idd_ua at 85 C
     - vce_max_v
     - Command
   * - fast
     - 0.516 uA
     - 0.619 V
     - `signoff sim signoff/mixer.toml powerdown --corner fast --out /tmp/flow/runs/pd_fast`
   * - tt
     - 0.116 uA
     - 0.741 V (at 27 C)
     - `signoff sim signoff/mixer.toml powerdown --corner tt --out /tmp/flow/runs/pd_tt`

The same bench read 0.518 uA at fast with the synthesised netlist. The routed core holds 152 cells against 91, but
its leakage is set by the header pMOS, so the current hardly moves. The limit is 1 uA.

Problems met
------------

No row failed. These problems were met while setting up the flow and its netlist:

- The stock final stage reports no antenna check, so the first bench run had no antenna count and failed. The
  final stage now runs check_antennas and counts unrouted nets in a step of its own.
- The stock routed Verilog leaves out physical-only cells such as fill. The final stage now writes a second netlist
  with every cell and its supply pins.
- Yosys can't parse the kit's standard-cell Verilog (edge-sensitive ifnone paths, unnamed primitive instances),
  and the Liberty lists pins in another order than the SPICE subcircuits. The build keeps a run-time copy of the
  Verilog with only its ports, and appends VDD and VSS, which is the subcircuits' order for every cell that the
  flow may place (a test checks this against the kit).
- write_spice writes the top module's instances without a subcircuit around them. The top attribute is cleared
  before it runs, and the build checks the pin order of the subcircuit that the wrapper instantiates.
