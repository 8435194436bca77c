Crossing runs
=============

The sign-off corners pair each process with passives at the same extreme
and a supply that follows the process. Before the corners were taken as
closed, each block's shortest bench was run once at the crossings that the
specification's ranges allow. ``make crossings`` defines the four corners
below in a configuration under ``build/records`` and runs the benches one at
a time on the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Temperature
     - VDD
     - Resistors and capacitors
   * - ss_hot
     - ss
     - 85 C
     - 1.62 V
     - high
   * - ff_cold
     - ff
     - -40 C
     - 1.62 V
     - low
   * - ss_rlow
     - ss
     - -40 C
     - 1.62 V
     - low
   * - ff_rhigh
     - ff
     - 85 C
     - 1.98 V
     - high

1 Results
---------

The table gives the figures of one ``make crossings`` run on the circuits
of commit 857f4cd (schematic, before the core was drawn). Limits are the
specification's where one applies.

.. list-table::
   :header-rows: 1

   * - Block and bench
     - Figure
     - ss_hot
     - ff_cold
     - ss_rlow
     - ff_rhigh
     - Limit
   * - bias, bias_op
     - vbn, vbp, vcas
     - 0.402, 0.883, 1.030 V
     - 0.499, 0.633, 1.164 V
     - 0.534, 0.619, 1.265 V
     - 0.367, 1.255, 0.933 V
     - none
   * - bias, bias_op
     - VDD current less IBIAS
     - 8.0 nA
     - 9.4 nA
     - 7.8 nA
     - 9.8 nA
     - none
   * - comparator, comparator_dc
     - offset at 0.47 V
     - -0.04 mV
     - -0.06 mV
     - -0.13 mV
     - +0.03 mV
     - none
   * - comparator, comparator_dc
     - hysteresis at 0.47 V
     - 3.37 mV
     - 3.05 mV
     - 3.04 mV
     - 3.26 mV
     - none
   * - comparator, comparator_tran
     - rise and fall at 0.47 V
     - 59.9, 52.1 us
     - 43.6, 38.0 us
     - 52.3, 46.6 us
     - 50.5, 42.4 us
     - 200 us, whole detector
   * - outstage, outstage_tran
     - peak VOUT, worst of four start-up cases
     - 11.7 mV
     - 7.5 mV
     - 9.1 mV
     - 4.1 mV
     - 0.2 V
   * - outstage, outstage_tran
     - VDD at release on a 1 s ramp
     - 1.32 V
     - 1.52 V
     - 1.55 V
     - 1.29 V
     - below 1.62 V
   * - detector, thr_85h
     - threshold at (8,5) high
     - 4210.8 mV
     - 4212.0 mV
     - 4212.0 mV
     - 4210.8 mV
     - 4184 to 4254 mV
   * - detector, thr_60l
     - threshold at (6,0) low
     - 1798.6 mV
     - 1798.8 mV (section 2)
     - 1798.8 mV
     - 1798.8 mV
     - 1780 to 1820 mV
   * - fvs_core, fvs_steps
     - smallest and largest step
     - 6.10, 6.24 mV
     - 6.15, 6.31 mV
     - 6.09, 6.36 mV
     - 6.09, 6.24 mV
     - 3.125 to 9.375 mV
   * - fvs_core, fvs_steps
     - largest VFVS error
     - 1.35 mV
     - 1.05 mV
     - 1.30 mV
     - 1.18 mV
     - 2 mV (own row)

2 The mended case
-----------------

In that run the up sweep of thr_60l at ff_cold gave no threshold. A run of
the same deck with more nodes saved showed the divider string node above
the tap fall from 0.45 V to -1.1 V in one time step, just as the comparator
began to switch, and run away to -28 V while VBAT kept rising, so VOUT never
rose. Nothing in the circuit can hold a string node below ground while
VBAT is positive. The same deck run with ``method=gear``, with a 1 us
maximum step or with ``trtol=1`` met the crossing (VOUT rose, the tap never
fell below 0.378 V). The case is taken to be a false transient of the
trapezoidal rule with the xhigh-poly model.

Fix: the two threshold benches, thr_85h and thr_60l, now integrate with
``method=gear``, as the model bench's detector ramps already did. Both
benches were then run again at the four crossing corners, one
``signoff sim`` of each on the schematic (the configuration of
``make crossings``, on the circuits of commit abccf8e). They gave the same
figures as the table above to the printed digit, and thr_60l at ff_cold gave
1798.8 mV with 18.8 mV of hysteresis. The other rows of the table were not
run again.

The supply detector released at 1.55 V at ss_rlow, 70 mV below the lowest
working supply. It is met, and it is the smallest margin of these runs.
