Real-number model
=================

The model (rtl/mixer_model.sv) is the whole macro as a few real-valued equations around the real calibration
sequencer. It runs in Icarus Verilog with a fixed analog time step (step_s, 10 ps in the model bench) and instantiates
cal_fsm as ``sequencer``, clocked as in the macro: clk_n is the NAND of clk and not pd, and the sequencer sees pd
through the wake RC of cal_logic, which holds it asleep for 12 ns after pd falls. Its ports are those of the macro,
with the RF, LO and IF as differential voltages at the pins.

Equations
---------

Every time step the RF pin voltage v goes through the following, with b the bias share:

- Pair: i_rf = b gm c(v), where c(v) = v - 4 v^3 / (3 A^2) is flat past its peak at |v| = A/2, and A is the pin
  amplitude of the intercept, A^2 = 2 x 100 ohm x P_IIP3.
- Quad: i_if = (pi/2) k sgn(v_LO) i_rf + i_n. Hard switching converts with 2/pi, so the factor pi/2 makes the
  conversion the measured k.
- IF pole: v_p follows R_IF i_if through a first-order low-pass at f_p.
- Post-amplifier: v_post = G (v_p - v_slow), where v_slow follows v_p through a first-order low-pass at the
  high-pass corner f_hp, or at f_hold while fast_settle (or pd) holds the bases.
- Offset: v_off = b (V_os + sum over bits of (t_k - m_k) dV_k + h dV_h), where t is the code at the DAC, m the mid
  code 16 and h the half-LSB cell. V_os is the offset at the mid code with the half-LSB cell off.
- Output: if_out = v_post + v_off.
- Bias: b rises as 1 - exp(-t / tau_b) from the fall of pd, and is 0 in power-down. A run that starts with pd low
  starts with b = 1, as a transistor deck does from its operating point.
- Noise: i_n is white, sqrt(2) b gm k e_n, where e_n = sqrt((F - 1) k T x 100 ohm) is the added input density for
  the DSB noise factor F. It is added after the quad as both sidebands, so the LO harmonics fold none of it in
  again (the noise bench's F already counts the folding).
- Comparator: on the rising strobe, with comp_en high, comp = (if_out > V_cmp) after 1 ns. comp_en low clears it.

While pd is high the output is zero, ready is low and every state is cleared. With rst_n low the sequencer holds
trim 16 and calibration off, so the model runs at the mid code as the transistor gain bench does. A testbench may
set ``offset_v`` and ``comparator_offset_v`` hierarchically before a wake-up.

Plusargs
--------

Every parameter is set at time 0 by a plusarg of its own name (``+gm_s=6.9e-3``). The model
stops with ``$fatal`` when a parameter has no plusarg, unless the run gives ``+typical``, which takes the values
written in rtl/mixer_model.sv for the parameters not given. It also stops on a plusarg that names neither a
parameter nor one of the testbench's own, which the testbench lists in the model's TESTBENCH_PLUSARGS. A misspelt
name (``+gm=3.0e-3``) therefore stops the run, as a missing ``gm_s`` or, with ``+typical``, as an unknown
plusarg.

- The model bench gives every parameter, in the file model.plusargs of its run folder.
- mixer_model_tb and logic_reset_tb run with ``+typical`` (benches/logic.sh), and so do the model tests in
  tests/test_mixer_model.py, which also check that a parameter left out, a misspelt name and an unknown plusarg each
  stop the model.
- The records pass the bench's model.plusargs file.

Parameters
----------

The model bench (benches/model.py, bench ``model`` in signoff/mixer.toml) derives every parameter at each corner
from short runs of the blocks through the corner's header and netlist, with the mixer core extracted. The leaves are
wired as in mixer_analog with ammeters between the quad collectors and the IF filter, and the logic's controls
tied to the reset state. The tt column is from ``signoff sim signoff/mixer.toml model --corner tt --out
/tmp/model/m1`` on the extracted core.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Run
     - tt
   * - gm_s
     - .ac at 915 MHz, quad held by 160 uA per side, half the collector current difference over the RF pin voltage
     - 6.911 mS
   * - quad_conversion
     - transient with the bench's LO and +-25 uA of DC at the quad emitters, fundamental at 905 MHz over
       20 periods, difference of both signs of drive over 4 x 25 uA
     - 0.6525
   * - if_resistance_ohm, if_pole_hz
     - .ac of a differential current into the quad collectors, first-order fit through 10 and 100 MHz
     - 806.6 ohm, 41.66 MHz
   * - post_amp_gain, post_amp_corner_hz
     - the same run, IF pins over quad collectors at 10 MHz, and its high-pass corner
     - 0.7909, 0.161 MHz
   * - post_amp_hold_corner_hz
     - the same run with fast_settle high, where the transfer reaches 3 dB under post_amp_gain
     - 5.39 MHz
   * - iip3_dbm
     - two-tone transients: the pair at 900 and 920 MHz, -15 dBm per tone, quad held, and the post-amplifier with
       10 and 12 MHz currents into the quad collectors, cascaded in phase
     - -1.18 dBm
   * - noise_density_v
     - the noise bench's estimate (benches/noise.py), run again in the model bench's folder
     - 3.01 nV/rtHz (13.59 dB)
   * - offset_v, dac_step0_v to dac_step4_v, dac_half_v
     - operating points with each trim bit and the half-LSB cell on alone; code 16 gives offset_v
     - -2.75 mV, -5.28 to -84.3 mV, +2.64 mV
   * - bias_tau_s
     - bias cell with its loads, supply ramp with pd high, then pd released; time to within 1% on ntail,
       vb_pair and vb_quad, over ln 100
     - 67.7 ns (0.312 us to 1%)

The typical values in rtl/mixer_model.sv are the tt column, rounded to four digits. The bench gives the rest from
the design, since no block run extracts them: comparator_offset_v 0, wake_delay_s 12 ns, comparator_delay_s 1 ns,
step_s 10 ps and noise_seed 1.

The runs use the sources and loads of benches/ports.sp, as the benches do. The logic's controls are tied through
1 kohm to the reset state, because the DAC runs switch them one at a time.

Agreement with the transistors
------------------------------

At each corner the bench runs the model in Icarus with the gain bench's stimulus (tb/mixer_model_run_tb.sv: a
-30 dBm tone at 915 MHz, the 905 MHz LO, logic in reset, awake from time 0), and also runs the transistor gain deck
benches/gain.sp as it stands. Its own deck holds only three includes: the corner's header, the corner's netlist and
benches/gain.sp, with ROOT set in the environment for the includes inside it. The transistor run is measured by
``python3 -m mixmeas gain`` at its defaults, as the gain bench is. The model run lasts as long as the transistor run
and is read over the same window, from WINDOW_START (0.3 us) to the end, with a polynomial of order DRIFT_ORDER (3)
fitted out of the IF, both taken from mixmeas/gain.py. The figure gain_error_db is the absolute difference, held to
0.5 dB by the row model_gain. Each row below compares the model with the extracted core netlist that
signoff/mixer.toml simulates.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model (dB)
     - Transistors (dB)
     - gain_error_db
     - Command
   * - tt
     - 8.918
     - 8.752
     - 0.166
     - ``signoff sim signoff/mixer.toml model --corner tt --out /tmp/model/m1``
   * - slow
     - 9.854
     - 9.472
     - 0.382
     - ``signoff sim signoff/mixer.toml model --corner slow --out /tmp/model/m_slow``
   * - fast
     - 7.584
     - 7.616
     - 0.032
     - ``signoff sim signoff/mixer.toml model --corner fast --out /tmp/model/m_fast``

The error moves with quad_conversion, which reads 0.671 at slow and 0.633 at fast. The DC drive at the quad emitters
sees no shunt capacitance at X/Y, while the RF current divides with C_X differently through each switching
transition, so the split of the conversion into a held-quad transconductance and a switched DC does not hold
exactly. Before the model started biased, and with the deck's sources and noise hold of the previous benches, the
clean-clone ``.ci/run`` at commit a162613 gave errors of 0.147, 0.394 and 0.079 dB. The bench takes about 2 minutes
at each corner on three processes (the gain deck and the noise estimate beside the block runs).

Trim range
----------

The bench prints trim_range_mv, the smaller of the two ends of the trim range at the IF pins. The mid code 16 is the
top bit alone, so the code-0 end is the top step and the code-31 end the sum of the four lower steps. The project row
trim_range holds it to at least 60 mV, which covers the offset before calibration, about 15 mV sigma, to 4 sigma.
The runs above give 78.8, 74.3 and 82.5 mV at tt, slow and fast, each on the code-31 side. The fault dac_unit_width
(tests/faults/dac_unit_width.patch) halves every DAC cell and must fail that row.

Calibration residual
--------------------

The bench also runs eight model wake-ups, with every parameter from the block runs except offset_v, which starts at
the block runs' offset at the mid code and steps by an eighth of an LSB (trim_lsb_mv, the bit-0 step). In each run
pd falls at 0.1 us, the RF is quiet, and the IF is averaged from 0.1 to 0.4 us after ready. The worst of the eight,
divided by the LSB, is cal_residual_lsb. The half-LSB cell centres the search, so with exact binary weights the
residual is at most half an LSB, and the project row model_cal_residual allows 0.75 LSB to leave room for the
weights' error. The figure is computed by the SystemVerilog model and its cal_fsm, so it is the model's row that a
circuit fault must move.

.. list-table::
   :header-rows: 1

   * - Corner
     - cal_residual_lsb
     - cal_residual_mv
     - LSB (mV)
   * - tt
     - 0.516
     - 2.72
     - 5.28
   * - slow
     - 0.524
     - 2.61
     - 4.98
   * - fast
     - 0.510
     - 2.82
     - 5.53

The figures are from the three runs of the table above. The worst run at each corner is the first, at the block
runs' own offset, which lands next to the top bit's carry, where the top step is 0.15 to 0.3 mV wider than the
four lower steps and one LSB together.

The fault dac_half_polarity (tests/faults/dac_half_polarity.patch) labels the drain of the half-LSB switch SHN outp
instead of outn. The half-LSB cell then lowers the IF during the search, and the residual lies between half an LSB
and one and a half LSB. The same bench on a patched copy of the worktree, after ``make netlists``, read 1.391,
1.399 and 1.385 LSB at tt, slow and fast (``signoff sim signoff/mixer.toml model --corner CORNER --out
/tmp/model/fault_CORNER`` in the copy), while trim_range and model_gain held.

Limits of the model
-------------------

- gm is taken at 915 MHz and held constant, so over the band only the IF pole and the post-amplifier's corner shape
  the gain. The pair's transconductance rises with frequency under capacitive degeneration, which the model leaves
  out.
- The quad converts by the sign of the LO and does not follow the LO level.
- The IIP3 comes from the pair with the quad held and tones 20 MHz apart, cascaded with the post-amplifier. The
  iip3 bench reads -0.28 dBm at tt on the schematic (as listed in the README), against the -1.18 dBm parameter
  of the model. The intercept is not compared with the transistors at each corner.
- The model does not carry the LO feedthrough, the IF ripple at twice the LO, or the reconnection step after
  calibration.

Records
-------

The long records run the model with the parameters of one model bench run at tt (``make model-parameters``, or the
file left by an earlier one), and write their pages in doc/ with date and commit, also when they fail:

- ``make model-band``: gain from 902 to 928 MHz (doc/model-band.rst, plot doc/model_gain_band.png).
- ``make model-linearity``: IIP3 from two tones at 915 and 917 MHz and P1dB from one tone, both stepped in level
  (doc/model-linearity.rst, plot doc/model_two_tone.png).
- ``make model-calibration``: 1000 wake-ups, each with a draw of the IF offset, the DAC cells and the comparator,
  with the offset after calibration and the worst draw (doc/model-calibration.rst).
- ``make model-wake``: spread of the wake-up time over the phase of pd against the clock (doc/model-wake.rst).

``make model-records`` runs the bench at tt, then every record and both plots (``make model-plots``).

The records now in doc/ were made with the parameters of the model bench at tt in the clean-clone ``.ci/run`` at
commit a162613, before the model took every parameter by plusarg and started biased, and have not been run again.
In brief, all from the model:

.. list-table::
   :header-rows: 1

   * - Record
     - Result
   * - model-band
     - 8.01 to 9.19 dB from 902 to 928 MHz, falling with the IF pole as the IF rises to 23 MHz
   * - model-linearity
     - IIP3 -1.55 to -1.33 dBm from -35 to -20 dBm per tone (lower levels sink into the floor of the run), input
       P1dB -10 dBm
   * - model-calibration
     - 1000 draws, offset before calibration up to 57.4 mV, after calibration at most 4.73 mV (draw 133), standard
       deviation 1.74 mV, none above 10 mV
   * - model-wake
     - 2.12 to 2.16 us over the phase of pd against the clock

Failures met while building the model
-------------------------------------

- The first quad run used one sign of DC drive and read a conversion of 0.660 at tt, above the 2/pi of hard
  switching. The LO couples to the quad collectors by itself through the devices' own capacitance, and that
  current added to the fundamental. The bench now takes the difference of both signs of drive, which gives 0.6525.
- The held-bases corner was first taken 3 dB under the peak of the held transfer, which lies near 600 MHz where
  the post-amplifier peaks, and read 324 MHz. It is now taken 3 dB under the gain in the band (post_amp_gain), which
  gives 5.39 MHz at tt.
- A wake-up from a testbench that sets pd and rst_n at time zero left the sequencer unknown, because its
  asynchronous clear saw no edge. The model now pulses the sequencer's pd input once at time zero, with its reset
  held off for that picosecond, so the sequencer starts cleared in any order of the testbench's settings.
- With the LO's sign taken at the samples alone, the 10 ps grid moved each LO crossing in whole steps, and LO
  harmonics near the step rate aliased onto the IF. The two-tone record read 2.3 dB more IM3 at 8 MHz than at
  14 MHz (IIP3 -2.35 against -1.23 dBm at -25 dBm per tone). The switching is now averaged over each step with the
  crossing interpolated, and the two sides agree within 0.1 dB.
- Once a run that starts awake started biased, the IF read 81.5 mV for the first 10 ps step at tt. That step came
  before the power-on pulse had cleared the sequencer, so the DAC saw code 0. The analog part now takes its first
  step after the pulse.
