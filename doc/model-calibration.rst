Model calibration over mismatch draws
=====================================

Wake-ups of the model, each with its own draw of the IF offset (15 mV sigma), the comparator offset (0.9 mV sigma) and the trim DAC cells (2% sigma for one unit cell, falling as the square root of the unit count). The first two sigmas are the architecture's estimates, and the 2% is an assumption of this record, not a kit figure. The RF input is quiet and the LO off, the model's time step is 1 ns, and the offset is read 0.3 us after ready.

Made by ``make model-calibration`` on 2026-12-23 at commit b31f662, which ran::

    python3 scripts/model_records.py calibration --parameters build/records/model/bench/spec/model/tt/model.plusargs --out build/records/model

The model's parameters come from build/records/model/bench/spec/model/tt/model.plusargs, the model bench at tt on the extracted core. Every figure below is from the model.

Over 1000 draws (seed 1) the offset before calibration spans 0.00 to 57.40 mV and after calibration 0.001 to 4.730 mV. The worst draw is number 133, with 4.730 mV after calibration from -22.19 mV before it (comparator 2.121 mV, code 11).

Signed offset after calibration: mean 0.005 mV, standard deviation 1.741 mV. 0 draws end above the specification's 10 mV, and 0 wake-ups never reached ready.

Codes at the ends of the range: 0 draws at 0 and 0 at 31.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - offset before calibration, largest
     - 57.40 mV
   * - offset after calibration, largest
     - 4.730 mV (draw 133)
   * - offset after calibration, standard deviation
     - 1.741 mV
   * - draws above 10 mV after calibration
     - 0
   * - wake-ups without ready
     - 0

The record took 1 model runs.
