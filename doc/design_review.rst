Design review table
===================

The findings of the plan review (R1 to R8) and of the second review of the
plan (cases S1 to S5), in the project's words. "Bench" names the run that
covers each; "open" means it is on the open list ``signoff/pending`` and was
not run.

.. list-table::
   :header-rows: 1

   * - Item
     - Failing case
     - Severity
     - Fix, or reason for none
     - Bench or run
   * - R1
     - Divider capacitance lags the tap and breaks the 200 us response at ss_cold
     - serious
     - Units 0.35 um wide; each unit is four segments with their area and edge capacitance at the nodes
     - delay_85h and delay_60l: open, benches not written
   * - R2
     - Default GMIN injects picoamperes into the subtractor source node
     - serious
     - ``gmin=1e-15`` in the configuration's spice options, for every bench
     - every bench runs with it; the recorded fvs_steps run at the default GMIN is open (``gmin_default``)
   * - R3
     - Missing or late VREF or IBIAS lets VOUT report VBAT above a zero threshold
     - serious
     - The output stage holds VOUT low until VDD is above its release level, VREF is present and an IBIAS-timed delay has run out
     - startup_vref_late and startup_no_ibias: open, benches not written; the output stage's block bench outstage_tran (schematic, design runs at three corners) gave VOUT at most 0.009 V without IBIAS and with VREF late
   * - R4
     - A code change leaves VOUT wrong for milliseconds
     - serious
     - Settling from below; the settling time goes in the datasheet
     - code_change: open, bench not written
   * - R5
     - Comparator mismatch line was low
     - minor
     - Input pair and load of 200 um2 or more, no lvt PMOS
     - mismatch rows, thr_85h with 30 samples in the CI run
   * - R6
     - Subtractor current window
     - minor
     - lvt pair W/L 220 (4 x 110 um by 2 um), window checked in design runs of the core alone (schematic)
     - currents: open, bench not written
   * - R7
     - VBAT pin current at ff_hot exceeds the typical-corner limit
     - minor
     - Stated from the model card in the datasheet
     - currents: open
   * - R8
     - VBAT or VREF present while VDD is off forward-biases PMOS junctions
     - minor
     - NMOS-only range switches
     - unpowered: open, run not written
   * - S1
     - Start-up rows pass with an unsettled or absent reference
     - serious
     - The startup bench is to run 25 ms at codes (8,5) and (8,0)
     - startup: open, bench not written
   * - S2
     - No row is shown with the extracted FVS core
     - serious
     - Binding benches are to be run with the extracted core once it is drawn
     - drawn_core: open, the core is not drawn
   * - S3
     - On a 1 s VDD ramp the hold releases below the working supply
     - serious
     - Release level between 1.35 and 1.5 V; the output stage's block bench outstage_tran on a 1 s ramp (schematic, design runs) released at 1.56 V (ss_cold) and 1.29 V (ff_hot), so it still misses
     - startup_slow: open, bench not written
   * - S4
     - Comparator kickback from a tail that follows a long ramp lifts vfvs
     - serious
     - Input pair n-well tied to VDD; delay ramps are to start at 0 V and 5.0 V
     - delay_85h, delay_60l: open, benches not written
   * - S5
     - Divider edge capacitance left out of the delay budget
     - serious
     - Edge capacitance (55.27 aF/um, Magic's sky130A technology file) added to the area capacitance at every segment node; the kit model carries area only
     - delay rows: open
