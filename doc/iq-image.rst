Image rejection of the I/Q macro, measured directly
===================================================

The iq bench run with its tone at 915 MHz and again at the image, 895 MHz. The direct figure is read in the sideband that the receiver keeps; image_rejection_db is the figure from the gain and phase errors of the 915 MHz run.

Made by ``make iq-image`` on 2026-12-24 at commit f226001, which ran::

    signoff sim records/iq.toml iq_image --corner tt,slow,fast -j 3 --out build/records/iq-image

signoff sim ended with exit code 0; its last line was: Not a sign-off. Schematic of sg13g2_tielo, sg13g2_tiehi, sg13g2_buf_1, bias, rf_input and 7 more; runs in build/records/iq-image/spec

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - tt
     - slow
     - fast
   * - iq_image_rejection_direct
     - at least 30
     - dB
     - 38.89 (schematic)
     - 32.04 (schematic)
     - 42.15 (schematic)

The mixer core is its extracted layout in these runs, as in CI. The image rejection measured directly in the kept
sideband reads 38.9, 32.0 and 42.2 dB at tt, slow and fast. The figure from the gain and phase errors of the same
915 MHz runs, as the iq row computes it, reads 39.8, 32.6 and 44.6 dB in the CI run at 3cfad4e, so the direct
figure is 0.6 to 2.5 dB lower. The direct run also carries what differs between the wanted and the image tone
(the RF input and the pairs at 895 MHz against 915 MHz), which the figure from g and phi at one frequency can't
show. Both stay over the 30 dB of iq_image_rejection at every corner.
