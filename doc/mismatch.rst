Channel spread
==============

The channel spread is VO(sensor 2) - VO(sensor 1) at 0 krad and tt with device mismatch, which the
tester's per-channel calibration removes but which sets how far two channels of one die read apart
before calibration. The specification's limit is 3 mV at 1 sigma on the schematic, and
``channel_spread`` holds it on sign-off's 30 fixed-seed samples. ``make mismatch`` runs the same
bench on 200 of sign-off's own samples (``signoff sim signoff/alamon.toml mismatch --samples 200``),
so that the sigma has a useful confidence interval.

.. list-table:: ``make mismatch`` on the tree of commit e94d463, 200 samples, tt, extracted core
   :header-rows: 1

   * - Quantity
     - Value
   * - Mean of the spread
     - +0.04 mV
   * - Sigma of the spread
     - 2.17 mV
   * - 95 % interval of the sigma (chi-square, 199 degrees of freedom)
     - 1.97 to 2.40 mV
   * - Range of the 200 samples
     - -4.41 to +6.80 mV

The upper end of the interval is 0.6 mV under the limit. The 30 samples of the sign-off run gave
2.33 mV. The three sensors and the mux were simulated from their extracted layouts, so each sensor
instance has its own mismatch draw. The run took 75 minutes on three cores while other runs shared
the machine.
