I/Q real-number model
=====================

The I/Q model (rtl/mixer_iq_model.sv) is two channels of the single macro's model on one RF input and one LO
input. Each channel is an instance of mixer_model with the parameter CHANNEL set to "i" or "q". With CHANNEL empty,
as in the single macro's model and every bench that uses it, mixer_model behaves as before: a 0.5 us gain run and a
wake-up run with ``+typical`` gave tables identical to the byte before and after the change.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - pd, clk, rst_n
     - input
     - as in the single macro's model
   * - rf, lo
     - input
     - differential RF and LO voltages at the pins (V)
   * - ifi_out, ifq_out
     - output
     - differential I and Q IF voltages at the pins (V)
   * - ready
     - output
     - high once both channels are calibrated
   * - trim_i, trim_q
     - output
     - trim codes, for observation

Channels
--------

Each channel runs the equations of the single model (design note "Real-number model", section "Equations"). Four
parameters are each channel's own and carry its name as a suffix. The rest are shared and keep their names.

.. list-table::
   :header-rows: 1

   * - Plusarg
     - Meaning
     - Typical
   * - quad_conversion_i, quad_conversion_q
     - IF current per RF current through the channel's quad
     - 0.6525
   * - iip3_dbm_i, iip3_dbm_q
     - the channel's intercept at the pins
     - -1.18 dBm
   * - lo_phase_deg_i, lo_phase_deg_q
     - lag of the channel's switching behind the LO at the pins, at quadrature_hz
     - 0 and 90 degrees
   * - noise_seed_i, noise_seed_q
     - seed of the channel's noise
     - 1
   * - quadrature_hz
     - LO frequency at which the lags hold
     - 905 MHz

The lag is applied as a delay of lo_phase_deg / 360 / quadrature_hz. Each channel stores the LO at every step and
switches on the delayed LO, interpolated between steps, because a delay rounded to the 10 ps step would move the
phase by up to 3.3 degrees at 905 MHz. A negative lag, or one longer than the 4096 stored steps, stops the run.

Each channel carries its own sequencer. Both see the same clock and pd, so their searches run side by side as the
I/Q logic runs them, and ready is the AND of both. Icarus 13 cannot pass a string parameter down through a module,
so a testbench with plusargs of its own sets each channel's TESTBENCH_PLUSARGS by defparam
(tb/mixer_iq_model_run_tb.sv does).

Parameters from block runs
--------------------------

The bench benches/model_iq.py derives the parameters at each corner from two groups of block runs.

- LO. The LO deck benches/lo_quadrature.sp runs as it stands behind the corner's header and netlist, with one more
  control block that writes the four quad bases of the run it has fitted. The bench prints the deck's figures and
  takes from the bases the DC level and the first 7 harmonics of each, over the deck's last 18 LO periods.
- Signal paths. Both channels of spice/mixer_iq.sp sit on one rf_input with the bias cell and the I/Q wire loads,
  and convert the gain bench's tone (-30 dBm at 915 MHz). Each quad base is driven by its own waveform rebuilt from
  the LO run, in place of the LO buffer and network. The IF across each channel's quad loads is read at 10 MHz over
  200 ns after 30 ns, and over the shared transimpedance of the loads it gives the IF current.

Each channel's complex IF current over the complex RF at the pins then sets its parameters:

- quad_conversion is the magnitude over the pair's gm_s.
- lo_phase_deg_i is 0 and lo_phase_deg_q is the lead of Q's IF over I's, from 0 to 360 degrees.
- iip3_dbm is the pair and post-amplifier two-tone runs cascaded through the channel's own conversion, as in the
  single bench.

Every other parameter comes from the single bench's block runs (small-signal, trim DAC, both two-tone runs and bias
start-up). The noise is off (noise_density_v = 0), as in the linearity record, so that one short run reads
differences of a few hundredths of a dB, and the noise bench is not run.

The bench runs its ngspice decks two at a time, one thread each. At tt the transistor I/Q deck runs beside them,
and the block runs then go one at a time.

Figures
-------

The model runs the gain bench's stimulus (-30 dBm at 915 MHz, the 905 MHz LO, logic in reset, 0.5 us) and a
two-tone run (915 and 917 MHz, -25 dBm a tone, read from 0.5 to 1.5 us with a drift fit of order 3). The first is
read as ``python3 -m mixmeas iq`` reads a transistor run, from WINDOW_START (0.3 us) to the end with a drift fit of
order DRIFT_ORDER.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - model_image_rejection_db
     - image rejection from the model's I/Q gain and phase errors
   * - model_gain_error_db, model_phase_error_deg
     - magnitude of the I/Q amplitude ratio in dB, and of the I/Q phase less 90 degrees
   * - model_gain_i_db, model_gain_q_db, model_quadrature_sign
     - each channel's gain, and +1 when Q leads I
   * - model_iip3_dbm
     - the lesser of the two channels' intercepts, for the row iq_iip3 at slow
   * - image_rejection_db, irr_difference_db
     - at tt only, the transistor deck benches/iq.sp read by ``python3 -m mixmeas iq``, and the magnitude of the
       model's figure less it, to be held within 3 dB

The bench also prints the LO deck's figures, each base's level and harmonics and every parameter, and writes the
parameters as plusargs to model_iq.plusargs in its folder.

Results
-------

With the present LO buffer (Sallen-Key filter and base stopper), the CI run at commit a15c9cf (bench iq_model at
tt, core extracted, other cells schematic) gave a model image rejection of 36.66 dB (gain error 0.169 dB, phase
error 1.26 degrees) against 39.80 dB from the transistor deck (gain error 0.097 dB, phase error 0.98 degrees), so
irr_difference_db reads 3.14 dB, over the 3 dB of iq_model_irr. The model puts the I/Q gain error 0.07 dB above the
transistors', which the model's channel runs take from the quad-base harmonics, and that is where the gap comes
from. The row stays in signoff/pending. The same bench read 2.73 dB on the buffer before the base stopper (sign-off
run in the main worktree, core extracted), and model_iip3_dbm read -0.22 dBm at tt in both.

The figures below are from the first buffer, before the Sallen-Key filter. Every figure in the table is from the
model except the transistor column, and every cell was its schematic (the
core was not extracted). Each row was made with the bench of commit 98707d8 by ``signoff sim CONFIG model_iq --corner CORNER
--schematic``, where CONFIG is a configuration outside the repository that includes signoff/mixer_iq.limits.toml,
lists the cells of the single macro's model bench with lo_buffer and lo_quadrature, and declares this bench. For
these runs spice/cal_logic_iq.sp and spice/cal_logic_iq_routed.sp were one-line stand-ins, and benches/iq.sp was
the copy then being written in the main worktree. None of the three is committed on this branch.

.. list-table::
   :header-rows: 1

   * - Corner
     - Image rejection (dB)
     - Gain error (dB)
     - Phase error (deg)
     - IIP3 (dBm)
     - Transistors (dB)
     - irr_difference_db
     - Bench time (s)
   * - tt
     - 21.48
     - 0.514
     - 9.03
     - 0.08
     - 24.45
     - 2.97
     - 379
   * - slow
     - 24.26
     - 0.357
     - 6.60
     - -3.34
     -
     -
     - 305
   * - fast
     - 22.77
     - 0.656
     - 7.11
     - 2.14
     -
     -
     - 278

At tt the transistor deck reads a gain error of 0.252 dB and a phase error of 6.65 degrees (I 8.63 dB, Q 8.88 dB,
27.2 mW). The model reads 3 dB less image rejection, just inside the 3 dB allowed, with both errors larger than the
transistors'.

The LO deck's fundamentals are close to ideal at tt (lo_balance_db -0.004 dB, lo_phase_error_deg -0.62 degrees),
and would give about 45 dB on their own. The image rejection is lost to the harmonics at the quad bases. The third
harmonic is 16% of the fundamental on both channels, and the polyphase network turns it the other way round, so
the zero crossings of the I and Q LO lie 70.3 degrees apart instead of 90 (a scratch run of the LO deck at tt that
wrote the bases). The common mode at twice the LO also differs, 4.4 mV on the I bases against 14.3 mV on the Q
bases. The circuit as it stands therefore misses the 30 dB of iq_image_rejection at tt, in the transistor deck as
well as in the model.

At slow the model's intercept is -3.34 dBm (I -3.09 and Q -3.17 dBm as parameters), under the -2 dBm of the
row iq_iip3. The pair alone reads -1.98 dBm there, and the cascade with the post-amplifier costs the rest. The
single model's cascade already reads about 1 dB under the transistors at tt (design note "Real-number model",
section "Limits of the model"), and the transistor iip3 bench reads -0.40 dBm at slow on the extracted core. The
row therefore needs that comparison at slow before the model's figure can judge it.

The bench time is set by the LO deck (40 ns of the whole analog part at 2 ps, 80 to 110 s) and the signal-path run
that waits for it (230 ns of both channels at 10 ps, about 190 s). The other block runs fit beside them, and at tt
the transistor deck runs beside the block runs and holds them to one at a time.

Image rejection over the IF
---------------------------

.. image:: model_iq_band.png

The plot is generated. ``python3 scripts/model_iq_band.py PLUSARGS --title tt`` drew it from the
model_iq.plusargs of the tt run above, with the IF stepped from 1 to 20 MHz (RF 906 to 925 MHz, LO at 905 MHz)
and each point read from 0.5 to 1.5 us. It took 72 s for 11 model runs, two at a time. All from the model, the
image rejection stays at 21.48 dB within 0.01 dB, because both channels share every IF parameter and the lags are
fixed at 905 MHz. The plot now in the datasheet was redrawn the same way from the model_iq.plusargs of the CI run at
a15c9cf, with the present buffer: 36.67 dB from 1 to 20 MHz within 0.01 dB.

Failures met while building the bench
-------------------------------------

Each attempt below was run at tt on the schematic and compared with the same transistor deck (24.45 dB).

- The first bench took the I/Q errors from the LO deck's fundamentals alone, with the quad's gain and phase slopes
  against LO amplitude from two quad runs (+-25 uA of DC at the emitters) driven by a sine at 0.5 dB on either
  side of the mean LO amplitude. The slopes were 0.265 dB/dB and 2.18 degrees/dB, and the model read 45.2 dB.
- The same quad run driven by each channel's differential LO waveform (7 harmonics) in a scratch run gave
  75.85 degrees between the channels and 0.85 dB between their conversions. The DC at the emitters sees no C_X,
  so it follows the zero crossings more closely than the RF current does.
- Both signal paths on one rf_input, each quad driven by its channel's differential waveform on vb_quad, read
  17.5 dB in the model (15.0 degrees, 0.37 dB). Driving each base with its own waveform, common mode included,
  brought the model to 21.5 dB.
- A sine source holds its DC value only at the operating point, so the first run with each base's own level put
  the bases at 0 V in the transient, and the model stopped on a silent channel. The level is now the sine's
  offset as well.

Limits of the I/Q model
-----------------------

- A lag is a fixed delay, which is right only at quadrature_hz. An LO moved away from 905 MHz would change the
  phase error in the model, while the polyphase network holds its quadrature.
- The channels share their IF parameters, offset and trim DAC, so a mismatch between the channels' IF paths is not
  in the model. The signal-path run has no mismatch either.
- The signal-path run takes the LO from a run with the RF quiet, so the RF does not act back on the LO at the bases.
- Two sequencers stand for the one sequencer with two searches of the I/Q logic.
