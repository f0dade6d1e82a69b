Repeatability with 64-sample averaging
======================================

Every figure on this page comes from the readout model, not from a transistor simulation.
The model ran field scans of the sixteen units set to the scrambled deviations of the scan
testbench, each unit's capacitance scaled by the stage's read-back unit at the corner, with
the block figures of the stage testbench at that corner and kT/C noise sized from the noise
testbench's terms at that corner. One result is the dCn/<C> of one CDS pair a unit, and an
averaged result takes the mean Vn of 64 consecutive pairs before the ratio.
Each corner ran 6400 scans with a fixed named seed, which give
6400 single results and 100 averaged ones a unit.
The noise testbench runs at 85 C, the temperature of its sign-off row, at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Noise testbench at
     - Noise terms per half (unit, summing node, hold low, hold high)
     - Noise per CDS result
     - Sigma of one pair, units
     - Sigma of the mean of 64, units
     - Worst bias of the mean of 64 against the set units
   * - tt
     - 85 C
     - 63.8, 77.8, 90.3, 90.3 uV
     - 191.2 uV
     - 0.0614 to 0.0634 %
     - 0.00703 to 0.00878 %
     - 0.00317 %
   * - ss
     - 85 C
     - 58.7, 68.9, 87.7, 87.6 uV
     - 178.1 uV
     - 0.0571 to 0.0595 %
     - 0.00632 to 0.00815 %
     - 0.00275 %
   * - ff
     - 85 C
     - 68.3, 86.9, 93.2, 93.2 uV
     - 204.5 uV
     - 0.0656 to 0.0680 %
     - 0.00690 to 0.00921 %
     - 0.00357 %

The bias column is the largest difference between a unit's mean over the averaged results
and its set deviation. It holds the stage's additive term and finite gain, which the model
carries, and the noise left in the mean of the 100 averaged results.

.. list-table::
   :header-rows: 1

   * - Unit
     - tt, one pair
     - tt, mean of 64
     - ss, one pair
     - ss, mean of 64
     - ff, one pair
     - ff, mean of 64
   * - 0
     - 0.0625 %
     - 0.00814 %
     - 0.0584 %
     - 0.00719 %
     - 0.0670 %
     - 0.00867 %
   * - 1
     - 0.0625 %
     - 0.00799 %
     - 0.0579 %
     - 0.00714 %
     - 0.0660 %
     - 0.00874 %
   * - 2
     - 0.0618 %
     - 0.00784 %
     - 0.0571 %
     - 0.00724 %
     - 0.0671 %
     - 0.00827 %
   * - 3
     - 0.0624 %
     - 0.00711 %
     - 0.0583 %
     - 0.00708 %
     - 0.0669 %
     - 0.00921 %
   * - 4
     - 0.0614 %
     - 0.00756 %
     - 0.0578 %
     - 0.00787 %
     - 0.0669 %
     - 0.00792 %
   * - 5
     - 0.0625 %
     - 0.00718 %
     - 0.0579 %
     - 0.00665 %
     - 0.0680 %
     - 0.00810 %
   * - 6
     - 0.0631 %
     - 0.00704 %
     - 0.0583 %
     - 0.00815 %
     - 0.0673 %
     - 0.00799 %
   * - 7
     - 0.0634 %
     - 0.00810 %
     - 0.0579 %
     - 0.00718 %
     - 0.0678 %
     - 0.00729 %
   * - 8
     - 0.0622 %
     - 0.00739 %
     - 0.0590 %
     - 0.00721 %
     - 0.0673 %
     - 0.00906 %
   * - 9
     - 0.0625 %
     - 0.00808 %
     - 0.0576 %
     - 0.00737 %
     - 0.0674 %
     - 0.00793 %
   * - 10
     - 0.0624 %
     - 0.00787 %
     - 0.0587 %
     - 0.00632 %
     - 0.0673 %
     - 0.00832 %
   * - 11
     - 0.0625 %
     - 0.00777 %
     - 0.0586 %
     - 0.00788 %
     - 0.0677 %
     - 0.00818 %
   * - 12
     - 0.0620 %
     - 0.00878 %
     - 0.0584 %
     - 0.00739 %
     - 0.0656 %
     - 0.00690 %
   * - 13
     - 0.0625 %
     - 0.00703 %
     - 0.0585 %
     - 0.00673 %
     - 0.0672 %
     - 0.00783 %
   * - 14
     - 0.0631 %
     - 0.00754 %
     - 0.0595 %
     - 0.00719 %
     - 0.0659 %
     - 0.00759 %
   * - 15
     - 0.0626 %
     - 0.00704 %
     - 0.0575 %
     - 0.00674 %
     - 0.0660 %
     - 0.00755 %

Made by ``make averaging`` on commit 19224fe: ``signoff sim`` of the stage and
noise testbenches at tt, ss and ff, then ``python3 -m lifecap.records averaging``, which
generated this file and build/records/averaging.csv. The plot doc/plots/repeatability.png
is drawn from that file by ``python3 -m lifecap.repeatability_plot``.
