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
     - logic testbench: pd rising in every state, a second wake-up, rst_n in every state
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
