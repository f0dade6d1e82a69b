Field scan tolerance
====================

The simulator's share of a unit's error must stay within 5 uV of Vn at every corner, on the
extracted array. ``make tolerance`` shows it: it runs the signoff scan at tt, ss and ff side by
side, once for each run below, and prints the largest per-unit shift of Vn and of the read
dCn/<C> against the chosen run. The settings are kept in the ``TOLERANCES`` table of the scan.

.. list-table::
   :header-rows: 1
   :widths: 16 16 68

   * - Run
     - Clock
     - Simulator options
   * - chosen
     - digital
     - trapezoidal, reltol = 1.25e-4, vntol = 1 uV, abstol = 1 pA, chgtol = 1e-14, trtol = 1
   * - half
     - digital
     - every value of the chosen run halved, trtol = 0.5
   * - analog_clock
     - analog
     - reltol = 5e-5, chgtol = 1e-15, otherwise as chosen, with the tester clock as a 1 ns ramp
       into the sequencer's input bridge

The half run covers the tolerance and the analog run covers the digital clock with its
breakpoints, the only other setting that saves time. The runs are kept in build/tolerance.

Record on the extracted core
----------------------------

``make tolerance`` ran at commit 514a8ce, with the array, the OTA, the buffer and the bias block
extracted (capacitance only) and the scan on ngspice's KLU solver, in a clean clone pinned to six
cores (``taskset -c 2-7``) while CI ran under ``taskset -c 0,1`` on the other two, so the CPU times
are those of a loaded machine. The chosen runs gave the same worst errors as the CI run of that
commit.

.. list-table::
   :header-rows: 1
   :widths: 12 14 12 14 12 18

   * - Corner
     - Run
     - CPU
     - Time points
     - Worst error
     - Largest shift of Vn against chosen
   * - tt
     - chosen
     - 424 s
     - 28,990
     - 0.0024 %
     - 
   * - tt
     - half
     - 706 s
     - 49,562
     - 0.0024 %
     - 1.34 uV (unit 1)
   * - tt
     - analog_clock
     - 1030 s
     - 96,127
     - 0.0024 %
     - 1.68 uV (unit 1)
   * - ss
     - chosen
     - 488 s
     - 29,704
     - 0.0026 %
     - 
   * - ss
     - half
     - 717 s
     - 50,534
     - 0.0024 %
     - 1.08 uV (unit 8)
   * - ss
     - analog_clock
     - 1049 s
     - 95,319
     - 0.0025 %
     - 0.98 uV (unit 11)
   * - ff
     - chosen
     - 410 s
     - 27,892
     - 0.0030 %
     - 
   * - ff
     - half
     - 673 s
     - 48,848
     - 0.0029 %
     - 3.67 uV (unit 2)
   * - ff
     - analog_clock
     - 1033 s
     - 95,137
     - 0.0028 %
     - 4.45 uV (unit 7)

The largest shift at half the tolerance is 3.67 uV (ff, unit 2) and the analog tester clock moves
no unit by more than 4.45 uV (ff, unit 7), so the simulator's share is within 5 uV at every corner
on the extracted core, with KLU.

Earlier record on the drawn array
---------------------------------

``make tolerance`` ran at commit fffe746 (the drawn array with the small top-plate switch,
extracted, capacitance only): three waves of ``signoff sim signoff/lifecapmonitor.toml scan
--corner tt,ss,ff --samples 0 -j 3``, one for each run of the table above. Five mismatch scans of
the mismatch record ran beside the first two waves, so up to eight simulations shared the eight
cores and the CPU times are those of a loaded machine.

.. list-table::
   :header-rows: 1
   :widths: 12 14 12 14 12 18

   * - Corner
     - Run
     - CPU
     - Time points
     - Worst error
     - Largest shift of Vn against chosen
   * - tt
     - chosen
     - 301 s
     - 30,165
     - 0.0024 %
     - 
   * - tt
     - half
     - 529 s
     - 51,488
     - 0.0024 %
     - 1.29 uV (unit 10)
   * - tt
     - analog_clock
     - 858 s
     - 97,082
     - 0.0025 %
     - 1.48 uV (unit 8)
   * - ss
     - chosen
     - 300 s
     - 30,786
     - 0.0024 %
     - 
   * - ss
     - half
     - 526 s
     - 52,160
     - 0.0022 %
     - 1.20 uV (unit 11)
   * - ss
     - analog_clock
     - 874 s
     - 96,247
     - 0.0023 %
     - 1.12 uV (unit 11)
   * - ff
     - chosen
     - 286 s
     - 28,843
     - 0.0030 %
     - 
   * - ff
     - half
     - 530 s
     - 49,934
     - 0.0029 %
     - 3.61 uV (unit 9)
   * - ff
     - analog_clock
     - 850 s
     - 95,950
     - 0.0028 %
     - 4.21 uV (unit 7)

The largest shift at half the tolerance is 3.61 uV (ff, unit 9) and the analog tester clock moves
no unit by more than 4.21 uV (ff, unit 7), so the simulator's share, and that of the digital clock
with its breakpoints, is within 5 uV at every corner on the drawn array.

The drawn array before the top-plate switch was made small (commit 614f584) gave at most 3.28 uV
at half the tolerance (ff, unit 7), from the same two runs made under the names candidate and
candidate_half in a working copy of commit 3cf59f6; the analog-clock run was not made on it.

The setting found first on the extracted array (reltol = 5e-4, chgtol = 5e-16) was run the same way
by ``make tolerance`` at commit a68aa0c on the same drawn array. Its half run moved unit 7 by
5.55 uV at ss, over the budget, and it took 423 to 428 s at the three corners under a similar load,
so it was replaced. The earlier drawn array of commit 103f798, with the same setting, had given at
most 3.35 uV (``make tolerance`` at commit 7f4b97a).

Charge tolerance on the extracted array
---------------------------------------

With the earlier setting (reltol = 2.5e-4, chgtol = 1e-14, trtol = 1) the extracted array's half
run at ss moved every Vn by -11.4 uV and unit 9 by +42.6 uV (``signoff sim
signoff/lifecapmonitor.toml scan --corner ss --samples 0`` with ``LIFECAP_SCAN_TOLERANCE`` set to
chosen and to half, commit 103f798, extracted array). Unit 9 read -0.021 % in the chosen run.

The cause was found in short slices of the same ss deck: the sequencer's select outputs were
reordered so that units 0, 8 and 9 were measured first, and the transient stopped after their
three pairs. The slice gave the same shifts as the whole scan (unit 9 +43.2 uV, units 0 and 8
-12.3 and -11.1 uV), so the shift belongs to the tile and not to its place in the scan.
Waveforms of unit 9's plates, the summing net and the OTA output, compared tick by tick, showed
that the whole difference arises in two ticks of each half:

- the tick where the feedback reset is released and the top-plate switch opens in the same
  nanosecond, after which the top plate is held by capacitors alone;
- the tick where the hold switch closes and the bottom plate moves to Vcm.

In unit 9's Vcm half the isolated top plate already sat 43 uV apart between the two runs before
the hold switch closed. The top-plate switch's gate drive kicks both plates by about 30 mV, and
the charge that stays on the floating plate depends on how finely that edge is integrated. Every
Vcm half of the other units moved by +16 uV at the transfer tick, against +4 uV for the Vref1
halves, which is the common shift.

The time step across that edge is set by the charge part of the truncation-error test. A charge
below chgtol gets an allowance proportional to reltol times chgtol, and nearly every charge in
the extracted array is that small: the 2,961 wiring capacitors are 1 aF to 0.6 pF, and the MIM
unit carries almost no charge in its Vcm half. The schematic carries only estimated wire loads,
which fits its half run having moved no unit by more than 0.34 uV at tt. Halving reltol
alone or chgtol alone, each of which halves that product, took unit 9 most of the way to the half
run (+46 and +50 uV), while the gear rule at the same tolerance left 11 uV. Lowering chgtol
twentyfold while doubling reltol cuts the charge allowance tenfold and loosens the Newton and
current tests, which are not what limits the step here.

Slices at ss, three pairs (units 0, 8 and 9), on a throw-away copy of the scan deck of commit
103f798 with the extracted array. The shift is the half run's Vn minus the run's, or where no half
run was made, the Vn of the last row's half run minus the run's. The CPU times are single runs
with four to eight other simulations on the machine. The slices ran by plain ngspice without the
start-up file that signoff gives its runs (``ngbehavior=hsa``), and their Vn lie about 5 uV from
those of the signoff scan, so slices are compared only with slices.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 30

   * - Options
     - CPU
     - Time points
     - Rejected
     - Shift of units 0, 8, 9
   * - trapezoidal, reltol 2.5e-4, chgtol 1e-14
     - 52 s
     - 5,739
     - 1,254
     - -12.3, -11.1, +43.2 uV
   * - gear order 2, reltol 2.5e-4, chgtol 1e-14 (four pairs)
     - 77 s
     - 9,478
     - 2,202
     - +0.1, +1.1, -11.2 uV
   * - trapezoidal, reltol 1.25e-4, chgtol 1e-14
     - 57 s
     - 6,927
     - 1,598
     - +0.8, +0.4, -3.0 uV
   * - trapezoidal, reltol 2.5e-4, chgtol 5e-15
     - 54 s
     - 6,593
     - 1,539
     - -4.3, -6.0, -7.7 uV
   * - trapezoidal, reltol 2.5e-4, chgtol 1e-15
     - 68 s
     - 8,855
     - 2,097
     - -1.0, +0.2, -1.8 uV
   * - trapezoidal, reltol 2.5e-4, chgtol 5e-16, trtol 2 (xtrtol)
     - 62 s
     - 7,963
     - 1,792
     - +0.8, -2.8, -1.1 uV
   * - trapezoidal, reltol 1e-3, chgtol 2.5e-16
     - 58 s
     - 7,204
     - 1,591
     - +0.8, -1.2, +4.1 uV
   * - trapezoidal, reltol 5e-4, chgtol 5e-16 (chosen)
     - 61 s
     - 7,962
     - 1,788
     - +0.2, -2.4, -1.6 uV

Every half run of these rows agreed with the last row's half run within 2.1 uV on each unit, so
they all converge on one answer. The gear row's half run is the gear setting halved, and the gear
rule left 11 uV on unit 9 for 30 % more time points. Once chgtol was low, a looser reltol lost
little accuracy, because the charge allowance sets the step in the switching ticks, but at
reltol 1e-3 unit 9 was already 4.1 uV away. The chosen setting keeps the product of reltol and
chgtol at 2.5e-19 C with reltol at 5e-4.

Schematic history
-----------------

On the schematic array the tolerance was chosen against the common shift of every Vn, which
the Newton iteration leaves in each charge transfer. Full scans at ss on the schematic gave these
shifts of the mean Vn against reltol = 1.25e-4 and trtol = 0.5, all at chgtol = 1e-14:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Options
     - Mean shift
     - CPU
     - Time points
   * - reltol 1e-3, xtrtol 7
     - -3.2 uV
     - 59 s
     - 10,266
   * - reltol 5e-4, xtrtol 3
     - -14.4 uV
     - 96 s
     - 15,886
   * - reltol 5e-4, trtol 1
     - -1.1 uV
     - 127 s
     - 19,519
   * - reltol 2.5e-4, trtol 1
     - -0.2 uV
     - 167 s
     - 29,270
   * - reltol 2.5e-4, trtol 0.5
     - -1.5 uV
     - 185 s
     - 31,292

With a trtol above 1 (through xtrtol) the shift did not shrink with the tolerance but jumped from
run to run. At reltol 2.5e-4 the schematic's half run moved no unit by more than 0.34 uV at tt
(``make tolerance`` at tt, commit d968809), which the extracted array did not repeat.
