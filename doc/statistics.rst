Mismatch and repeatability statistics
=====================================

Every figure on this page comes from the readout model, not from a transistor simulation.
The model read 300 arrays, each drawn with a fixed named seed from the kit's MIM
mismatch as the kit's combined ngspice model set gives it (sw_mm_cmim = 4.7e-3, which the
project's simulations use; the kit's other model set draws about six times more),
sigma(dC/C) = 4.7e-3/sqrt(area in um2), 0.0212 % for the
22.21 um unit, on the sixteen units and the feedback unit. It used the
stage testbench's block figures at tt and kT/C noise sized from the noise testbench at tt
(191.2 uV per CDS result, testbench at 85 C). Each
array's result is the mean Vn of 64 field scans, as in the averaging record.

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
     - Published ("A Precision Mismatch Measurement Technique for Integrated Capacitor Array Using a Switched Capacitor Amplifier", section III.B), 100 cycles averaged
   * - sigma of dCn/<C> across arrays, by unit index
     - 0.0204 to 0.0239 % read, 0.0190 to 0.0226 % true
     - 0.0067 to 0.013 % by capacitor index, over 50 chips
   * - sigma of dCn/<C> across the units of one array, mean over arrays
     - 0.0202 %
     - not given
   * - readout error at 64-sample averaging, all units of all arrays
     - sigma 0.00783 %, worst 0.02947 %
     - not given
   * - repeatability, sigma of the difference of two consecutive results of one array, 64 samples averaged
     - 0.00946 to 0.01316 % by unit (100 results)
     - not given
   * - the same, 100 samples averaged
     - 0.00749 to 0.01083 % by unit (50 results)
     - 0.0025 %, over 50 chips and 100 repetitions

The spread across arrays follows the kit's mismatch term for this unit, and the published
chip was made in another process with other units, so the first row is not expected to
agree. Both repeatability figures are the sigma of the difference of two consecutive
results of the same unit, as the publication defines it. The model's noise terms are those
of the noise testbench at 85 C, the temperature of its sign-off row.

Made by ``make statistics`` on commit 9ba8d50: ``signoff sim`` of the stage and noise
testbenches at tt, then ``python3 -m lifecap.records statistics``, which generated this
file and build/records/repeatability.csv.
