Design review table
===================

The table below holds the findings of the plan review (R1 to R8), of the
second review of the plan (S1 to S5) and of the review of the first landed
schematic (L1 to L8), in the project's words. Figures come from
``signoff sim`` design runs on the schematic unless a row names the CI run
of ``signoff run signoff/chitre.toml``. "Open" means the item stands in the
open list ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Item
     - Failing case
     - Severity
     - Fix, or reason for none
     - Bench or run
   * - R1
     - Divider capacitance lags the tap and breaks the 200 us response at ss_cold
     - serious
     - Units 0.35 um wide, each drawn as four segments carrying their area and edge capacitance
     - delay_85h and delay_60l at every corner: 77.7 to 116.4 us, worst at ss_cold
   * - R2
     - Default GMIN injects picoamperes into the subtractor source node
     - serious
     - ``gmin=1e-15`` in the configuration's spice options, for every bench
     - every bench; ``make gmin-default`` runs fvs_steps at ss_cold with the default GMIN, where all seven coarse boundaries reverse at -40 C (smallest step -126.4 mV, error 146.6 mV at code (1,0)) against 4.85 mV and no reversal with the lowered GMIN
   * - R3
     - Missing or late VREF or IBIAS lets VOUT report VBAT above a zero threshold
     - serious
     - The output stage holds VOUT low until VDD is above its release level, VREF is present and an IBIAS-timed delay has run out
     - startup_faults with rows startup_vref_late and startup_no_ibias: VOUT at most 9.3 mV at every corner
   * - R4
     - A code change leaves VOUT wrong for milliseconds
     - serious
     - Settling from below where the design allows; the settling time goes in the datasheet
     - code_change: open, bench not written
   * - R5
     - Comparator mismatch line was low
     - minor
     - Input pair and load of 200 um2 or more, no lvt PMOS
     - mismatch rows, thr_85h with 30 samples in the CI run
   * - R6
     - Subtractor current window
     - minor
     - lvt pair W/L 220 (4 x 110 um by 2 um)
     - currents at tt; the ff_hot subtractor current is to be stated in the datasheet
   * - R7
     - VBAT pin current at ff_hot exceeds the typical-corner limit
     - minor
     - Stated from the model card in the datasheet
     - currents at tt (38.9 nA); unpowered reads 54.4 nA from VBAT at ff_hot with VDD off
   * - R8
     - VBAT or VREF present while VDD is off forward-biases PMOS junctions
     - minor
     - NMOS-only range switches
     - unpowered at every corner: under 1 fA out of the VDD pin
   * - S1
     - Start-up rows pass with an unsettled or absent reference
     - serious
     - startup runs 25 ms after the ramp at codes (8,5) and (8,0); ready puts VBAT one step above the threshold at both codes
     - startup met at every corner (VOUT at most 9.3 mV); ready open at ss_cold (L5)
   * - S2
     - No row is shown with the extracted FVS core
     - serious
     - Binding benches are to be run with the extracted core once it is drawn
     - drawn_core: open, the core is not drawn
   * - S3
     - On a 1 s VDD ramp the hold releases below the working supply
     - serious
     - The supply detector sets the release; VOUT must stay low through a 1 s ramp
     - startup_slow with row startup_slow: VOUT at most 5.4 mV at every corner, release at 1.41 V (tt), 1.56 V (ss_cold) and 1.29 V (ff_hot)
   * - S4
     - Comparator kickback from a tail that follows a long ramp lifts vfvs
     - serious
     - Input pair n-well tied to VDD; the delay ramps start at 0 V and at 5.0 V and are measured from the static trip points
     - delay_85h and delay_60l; at ss_cold vfvs moved by up to 1.2 mV over the ramp, about 4 mV at VBAT
   * - S5
     - Divider edge capacitance left out of the delay budget
     - serious
     - Edge capacitance (55.27 aF/um) added to the area capacitance at every segment node
     - delay_85h and delay_60l (R1)
   * - L1
     - VFVS reads high at the lowest coarse codes (DIBL of M1), so the coarse-boundary step shrinks
     - serious
     - Not fixed yet: M1's VDS must follow M2's over the codes
     - fvs_steps prints vfvs_error_mv (6.0 to 10.3 mV); sweep misses at ss_cold, open
   * - L2
     - vcas has no headroom at ss_cold and is kicked above VDD at code edges
     - serious
     - Not fixed yet
     - open, together with code_change
   * - L3
     - The default reltol gives false code-change transients
     - serious
     - ``reltol=1e-4`` in the configuration's spice options, for every bench
     - every bench
   * - L4
     - Code-change settling up to 29 ms at ss_cold
     - serious
     - Not fixed yet
     - code_change: open
   * - L5
     - The reference is still settling when the hold releases at ss_cold
     - serious
     - ready with VBAT one step above the threshold at (8,0) and (8,5) over 25 ms. The bench found vfvs 0.17 V high after the ramp at ss_cold, mostly coupled in through the comparator's input gate. Parking vfvs one string unit above its j = 0 level during the hold met the row (7.84 ms) but broke DC convergence and was taken back
     - ready misses at ss_cold, open
   * - L6
     - A late VREF leaves vsub above its target after VREF arrives
     - minor
     - VOUT stays low, which is safe; the figure is to go in the datasheet
     - startup_faults (VOUT at most 9.3 mV)
   * - L7
     - The divider comment understated its lag
     - minor
     - Comment corrected: the tap lags a 1 V/ms ramp by 35 to 55 us
     - delay_85h and delay_60l
   * - L8
     - Supply steps reach vfvs
     - minor
     - The output stage filters the comparator's short pulses; to be stated in the datasheet
     - not run as a bench
