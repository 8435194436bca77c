Chitre battery-voltage detector
===============================

1 Description
-------------

Chitre compares a divided copy of VBAT with VFVS, a programmable reference
made by fine voltage-step subtraction (Someya et al., fine voltage-step
subtraction, Section III-A), and drives VOUT high while VBAT is above the
programmed threshold. The coarse code I and the fine code J select one of
64 thresholds on each of two ranges:

* VFVS = (i + 2 - j/8)/12 x VREF, with i = I + 1 (1 to 8) and j = J (0 to 7)
* high range (RNG = 1): threshold = 9 x VFVS, 0.956 to 4.5 V in 56.25 mV steps
* low range (RNG = 0): threshold = 4.5 x VFVS, 0.478 to 2.25 V in 28.125 mV steps

The threshold is the midpoint of the rising and falling trip points. The
macro is built on SKY130 and is untrimmed.

2 Pins
------

The macro has the pins below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - VBAT
     - input
     - battery, 0 to 5.0 V, into a 108 MOhm divider
   * - VREF
     - input
     - 0.6 V reference, powered with VDD
   * - IBIAS
     - input
     - 10 nA bias current into the macro
   * - I[2:0], J[2:0]
     - input
     - coarse and fine code, VDD logic levels
   * - RNG
     - input
     - range, 1 for the high range
   * - VOUT
     - output
     - high while VBAT is above the threshold

VREF feeds the core's string and the deep n-well under the subtractors.
The table below gives its load, from ``make vref-current`` (the VREF
current record beside this datasheet). The string current comes from the
extracted core at codes (1,0) and (8,0), which agree within 1 pA. The well's
leakage and capacitance at 0.6 V come from the kit's deep n-well diode in
the nonfet corner libraries (91,096 um2 and 1,247 um of edge as drawn),
because extraction gives the well no diode, so no bench simulates them.
ngspice drops the poly resistor's temperature coefficient, so the string
current moves only with the process corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - String current
     - Well leakage at -40, 27, 85 C
     - Well capacitance
     - Largest VREF current
   * - tt
     - 20.0 nA
     - under 0.001, 0.004, 4.96 nA
     - 5.8 pF
     - 25.0 nA
   * - ss_cold (ss)
     - 17.4 nA
     - under 0.001, 0.004, 4.96 nA
     - 6.9 pF
     - 22.4 nA
   * - ff_hot (ff)
     - 23.5 nA
     - under 0.001, 0.004, 4.96 nA
     - 4.7 pF
     - 28.5 nA

A source impedance of at most 35 kOhm keeps the drop at VREF under 1 mV
(28.5 nA at ff, 85 C), which is 7.5 mV at the highest threshold. With a
reference of 1 MOhm output impedance, the well's leakage alone would lower
VREF by 5 mV at 85 C.

3 Operation
-----------

VBAT is divided by nine identical poly units, and an NMOS switch takes the
tap at 1/9 (high range) or 2/9 (low range). VREF drives a string of 96
identical poly units. A coarse MUX takes the tap of I, and eight subtractors
each subtract one fine tap, 16 to 23 units from the bottom. Each subtractor
is a pair of matched subthreshold followers that carry one current, so the
upper device's source sits one fine tap below the coarse tap. Both devices
are self-cascodes, so the drain voltage of the upper device does not reach
VFVS. Only the selected subtractor is powered, and an NMOS MUX passes its
output to the comparator. The comparator has about 3 mV of built-in
hysteresis at its input, and a current-limited Schmitt stage drives VOUT.

VOUT is held low after power-up until VDD has passed the supply detector's
release level (release_level row of Section 4), VREF is present, a delay timed from IBIAS
has run out and then a settle timer that tracks the subtractor's current has
run out (Section 5). During the same reset VFVS is clamped to VSS, so it
settles from below, where the subtractor follower is fast. A change of I or
J clamps VFVS to VSS for 20 to 40 us, so VFVS again settles from below,
and starts a blank of about ten hold delays. VOUT follows the new
comparison 33.6 ms after the change at tt, 33.0 ms at ss_cold
and 33.3 ms at ff_hot (follow_ms of the code_change bench, CI run
named in Section 4). During
the blank VOUT keeps the level it had before the change, and when the
blank ends it follows the new comparison. A change during the power-on
hold restarts the hold instead. A change of RNG is not blanked.

The deep n-well under the subtractors is tied to VREF and the comparator's
input pair sits in an n-well tied to its tail, so ripple on VDD does not
reach VFVS or the comparator's high-impedance nodes through well
capacitance.

4 Electrical characteristics
----------------------------

The table below gives every row of the specification and the project's own
rows at the three sign-off corners: tt (27 C, 1.8 V), ss_cold (ss, -40 C,
1.62 V, resistors and capacitors high) and ff_hot (ff, 85 C, 1.98 V,
resistors and capacitors low). The ext columns come from the fresh-clone
CI run of commit a982382 (``signoff run signoff/chitre.toml``), with the
FVS core, the divider and the comparator extracted from their layouts and
the other blocks as schematics. ``make schematic-run`` (every block as a
schematic) was not repeated on these circuits, so the table has no sch
columns. The extracted divider carries no
poly edge capacitance (Section 8). A row with several temperatures shows its
worst value, and a reported row shows its range. The hysteresis rows come
from VBAT ramps of 20 mV/ms and include the response lag at that rate, so
on a slowly moving VBAT the hysteresis is smaller. Rows at the typical
corner alone show no value elsewhere. Figures of the model_agreement row
compare the Verilog-A model with the transistors. The logic and flow rows
come from event simulation and from the OpenROAD flow of the decoder, with
no process corner.

.. include:: characteristics.rst

5 Settling
----------

After power-up, VFVS is clamped to VSS until VDD has passed the supply
detector's release level and VREF is present, and then rises toward its
value. Its last millivolts follow the subtractor's time constant, about
11 ms at ss, -40 C. The power-on hold therefore runs two timers, one after
the other: a delay timed from IBIAS, and then a settle timer whose
capacitor is discharged at the subtractor's own current density. The
settle timer's capacitor is held at VDD while the first timer runs, so
every restart of the hold (a power-up, a return of VDD after a dropout, a
late VREF, or a code change while the hold runs) starts it again from a
full VDD, however fast VDD fell or rose. Its capacitor is sized at the low
capacitor corner. In design runs of the power_cycle deck with the core,
divider and comparator extracted (power_cycle settle-timer record), VFVS
was within 0.5 mV of its settled value at the release at ss_cold and
1.1 to 1.3 mV below it at ss_rlow (ss, 1.62 V, -40 C, resistors and
capacitors low), where the release came 6.3 ms after the comparator's
latest decision at (8,0) high with VBAT one step below, and VFVS was then
3.1 to 3.4 mV above the divider tap, against a hysteresis half-width of
about 1.5 mV.

The ready row gives the time from the end of a 100 us VDD ramp until VOUT
is valid in four runs: VBAT one step above the threshold at (8,5) and
(8,0) high, and one step below at (8,0) high and (6,0) low. The
ready_low_battery row gives the largest VOUT after the ramp in the two
runs below. In these runs VREF, IBIAS and the code pins rise with VDD and
VREF arrives through 10 kOhm. The power_cycle_low_battery row gives the
largest VOUT once VDD is back in the power_cycle bench, with VBAT one step
below the (8,0) high and the (6,0) low thresholds, VREF through 35 kOhm,
and VREF, IBIAS and the code pins powered from VDD (VREF and IBIAS at full
value from VDD = 1.2 V on): a 100 us ramp from 0 V, then VDD at 0 V for
50 us and for 2 ms with 10 us falls and returns and 40 ms after each
return, and in a separate run a 10 us ramp from 0 V. The three row columns
come from the CI run named in Section 4 (core, divider and comparator
extracted). The time until VFVS is within 1 mV of its settled value was
read from the start-up bench's VFVS waveform (VBAT at 90 % of the
threshold) against the fvs_steps value of the same code, corner and
temperature, in the fresh-clone CI run of commit c0b3052 (extracted core).

.. list-table::
   :header-rows: 1

   * - Corner
     - ready (row)
     - ready_low_battery (row)
     - power_cycle_low_battery (row)
     - VFVS within 1 mV, code (8,5)
     - VFVS within 1 mV, code (8,0)
   * - tt
     - 5.67 ms
     - 0.0001 mV
     - 5.3 mV
     - 3.1 ms
     - 2.9 ms
   * - ss_cold
     - 35.1 ms, misses 10 ms
     - 0.0005 mV
     - 0.50 mV
     - 6.0 ms
     - not within 25 ms (2.4 mV low at 25 ms)
   * - ff_hot
     - 4.76 ms
     - 0.55 mV
     - 11.0 mV
     - 1.0 ms
     - 1.0 ms

The times are counted from the end of the ramp. At ss_cold ready misses
its 10 ms limit. A release within 10 ms would report a battery one step
below the threshold as good until VFVS has risen to within about one step,
20 to 22 ms after the ramp at -40 C on the slow corner, so VOUT is held
longer instead. Until VFVS has settled, the threshold lies below its
settled value by 9 times (high range) or 4.5 times (low range) the
remaining shortfall.

Power-ups and power-downs that were run, and what holds in them:

* 100 us VDD ramps with VREF and IBIAS rising with VDD and VREF through
  10 kOhm: the startup, ready and startup_faults benches at tt, ss_cold
  and ff_hot (CI run named in Section 4), and the ready bench at the cold
  crossings, tt at 1.62 and 1.98 V and ss at 1.98 V, all at -40 C
  (``make ready-cold``, ready cold-crossings record; core, divider and
  comparator extracted, as in every run of this list). VOUT stays low during
  the ramp, and one step below the threshold it stays below 0.6 mV
  after it. ready reads 16.6 ms at tt, 1.62 V and 19.7 ms at tt, 1.98 V. At ss,
  1.98 V the release comes after the deck's 40 ms runs, so make ready-cold
  reads it as never ready; a copy of the deck with 60 ms runs gave 40.7 ms
  there (60 ms ready record, a design run). VOUT one step above stayed low in all
  of these runs until the release.
* The power_cycle bench above at tt, ss_cold and ff_hot (CI run named in
  Section 4) and at ss_rlow and at tt, 1.62 V, -40 C (``make
  power-cycle-cold``, power_cycle cold-crossings record): VOUT one step
  below the threshold stays below 11.1 mV once VDD is back.
* A 1 s VDD ramp (startup_slow), a VREF that arrives 20 ms after VDD and an
  absent IBIAS (startup_faults), at tt, ss_cold and ff_hot with VBAT at
  90 % of the (8,5) high threshold: VOUT stays low. At ss_cold the late
  VREF run ends before the release that follows it.

Not run: VDD dips that stop above 0 V, dropouts other than 50 us and 2 ms,
ramps faster than 10 us, the power_cycle bench at 1.98 V or at the hot
crossings, and mismatch samples of any power-up bench. None of the runs
above reads a battery one step below the threshold as good. ready fails
its 10 ms limit at ss_cold and at all three cold crossings named above.

After a change of I or J, VOUT keeps its level through the blank and VFVS
settles from below. The code_change_settle row gives the worst time to
within 1 mV over the transitions of the code_change bench: (8,0) to (1,7),
(1,7) to (8,0), (8,0) to (1,0), (1,0) to (1,7), (1,7) to (1,0), (1,0) on
the high range to (1,7) on the low range, and the range flips at (1,7) in
both directions. At ss_cold the last millivolts after (1,7) to (1,0) follow
the subtractor's time constant of about 11 ms, so a change takes up to
38.3 ms there (CI run named in Section 4), which misses the project's
own 10 ms limit. A change of RNG is not blanked and does not clamp VFVS:
the divider tap settles within 0.15 ms, and the comparator's turn
kicks VFVS, which is back within 1 mV after at most 1.5 ms (the
range flips at (1,7), same run).

A VREF that arrives late keeps VOUT low and VFVS clamped to VSS until the
output stage sees it. A VDD dip below the release level re-arms the hold.

6 Yield
-------

``make yield`` draws 10,000 samples of the model from block mismatch runs
at the typical corner (VFVS, divider ratio and comparator offset). Its
record, the yield record text beside this datasheet, gives 100.00 % of the samples within
4.219 V +- 110 mV at code (8,5) high, with a mean of 4217.4 mV and a sigma
of 9.50 mV (seed 20261222). The record was made on the circuits of commit
9c90450 and was not repeated after the comparator's hysteresis source and
the output stage changed.

The transistor mismatch row draws 30 samples of the whole detector at tt
(thr_85h, code (8,5) high, fixed seed). Its sigma is itself uncertain:
with 30 samples one standard error is sigma/sqrt(58), about 13 %, and the
95 % interval of the true sigma (chi-square with 29 degrees of freedom)
runs from 0.796 to 1.344 times the sample's figure. The CI run named in
Section 4 (core, divider and comparator extracted) gives 9.85 mV
(1.29 mV standard error, 95 % interval 7.84 to 13.24 mV), and ``make
schematic-run`` on the circuits of commit c187ed3 gave 9.98 mV (1.31 mV,
7.95 to 13.42 mV). Earlier runs with the same seed gave 10.53, 10.16,
11.40, 8.37 and 10.35 mV over commits that hardly touched the matched
devices, which is within this spread; the draws move when the device list
changes. The model's 10,000-sample figure of
9.50 mV lies inside the interval of each of these runs.

7 Figures
---------

Each figure below was generated by tools/datasheet_plots.py from the CI
run named in Section 4 (core, divider and comparator extracted).

.. figure:: vfvs_code.png

   VFVS against code, and its distance from the ideal value, at the three
   corners and -40, 27 and 85 C.

.. figure:: threshold_error.png

   Transistor threshold minus its ideal value at codes (1,0) to (8,7) on
   both ranges, from the model bench.

.. figure:: vout_vbat.png

   VOUT against VBAT at code (8,5) high, rising and falling, with the
   hysteresis, at the three corners.

.. figure:: startup.png

   Start-up: VDD ramp, VOUT and VFVS at code (8,5) with VBAT at 90 % of
   the threshold.

.. figure:: fvs_core_layout.png

   The drawn FVS core (398.1 x 351.0 um), generated by layout/fvs_core.py
   with KLayout.

.. figure:: divider_layout.png

   The drawn divider (40.0 x 444.0 um): 36 segments in one row between
   two dummies, each 12 MOhm unit's segments centred on the row, and the
   range switches beside their taps, generated by layout/divider.py with
   KLayout.

.. figure:: comparator_layout.png

   The drawn comparator (131.0 x 50.6 um): the common-centroid input pair
   in its own n-well, the common-centroid load pair, the tail units, the
   hysteresis mirror and the second stage, generated by
   layout/comparator.py with KLayout.

8 What was not run
------------------

* The FVS core, the divider and the comparator are drawn, and every
  detector row simulates them extracted from their layouts (capacitance
  only). The output stage, bias, change detector and the decoder's
  placement in the macro are schematics with estimated wire loads, and the
  top level is not drawn; the decoder alone went through the OpenROAD
  flow.
* The divider's poly edge capacitance (about 45 fF a segment) is in no
  netlist: the kit's combined library gives the resistor only its area
  part, and extraction adds only wire coupling. The extracted divider's lag
  is optimistic by 23 to 32 us against the schematic that carried the edge
  loads (divider lag record). The delay rows lack the same load; the CI
  run of commit c0b3052, whose schematic divider carried it, gave delays
  of at most 114.8 us.
* At ss_cold the startup_vref_late run ends 25.1 ms after VREF arrives,
  and the hold, whose two timers restart when VREF arrives, runs about
  35 ms there, so that run ends before the release. VOUT after a release
  at ss_cold is seen in the ready and power_cycle runs only.
* The cold crossings of the ready bench (tt at 1.62 and 1.98 V, ss at
  1.98 V, all at -40 C) and of the power_cycle bench (ss_rlow, and tt at
  1.62 V, -40 C) were run once with ``make ready-cold`` and ``make
  power-cycle-cold``, outside CI (Section 5).
* Noise was not simulated. ngspice devices are silent in transient.
* The deep n-well diode on VREF is in no netlist (Section 2 gives its
  load from the kit's diode model).
* The isolated p-well diode of each M1 is in neither the schematic nor the
  extracted netlist, because the kit's continuous library gives it no
  current. The nonfet corner library gives 57.6 to 62.3 pA at 85 C for 0.1
  to 1.83 V of reverse bias, and the same current injected into vsub
  moves VFVS by 0.05, 0.08 and 0.14 mV at ff_hot, tt and ss_cold at 85 C
  (p-well leakage record, schematic core).
* The supply_ripple bench drives one ripple pattern (1.70 V with 30 mV at
  1 MHz for 1 ms, then 70 mV at 10 kHz for 2 ms, each burst from the
  operating point) at code (8,5) high only.
* Of the 30-sample step run at ff_hot and -40 C (``make steps-mismatch``,
  schematic), sample 24 gave no figures: an ngspice error in the poly
  resistor model's expression voided it. The other 29 samples have steps
  between 5.12 and 7.61 mV (step mismatch record, section 1).
* Supply steps and dips (design review L8) were seen in design runs only:
  a 360 mV step in 1 us moved VFVS by about 38 mV at tt and VOUT by at
  most 5 mV, and a dip below the release level re-arms the hold.
* The VBAT pin current at ff_hot is above the typical-corner limit of
  50 nA (54.4 nA with VDD off, unpowered bench); the limit applies at the
  typical corner.
