Design review table
===================

The table below holds the findings of the plan review (R1 to R8), of the
second review of the plan (S1 to S5) and of the review of the first landed
schematic (L1 to L8), the crossing runs (X1 to X3) and of the review of
the landed detector with its drawn core (D1 to D7) and of the detector on
the drawn core with the divider and comparator still schematics (T1 to T8),
and of the detector with the divider and comparator drawn (U1 and U2), in the
project's words. Figures come from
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
     - A change detector pulses the output stage's reset after any edge of I or J, which clamps vfvs to VSS and blanks VOUT, so VFVS settles from below; the settling time goes in the datasheet
     - code_change with row code_change_settle (at most 10 ms): 38.1 ms at ss_cold, open (L4)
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
     - The core is drawn (layout/fvs_core.py) and every row of the detector is simulated with its extracted netlist
     - ``signoff run signoff/fvs_core.toml`` (DRC, LVS, core_steps on the extracted core) and every row of ``signoff/chitre.toml``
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
     - M1 and M2 are self-cascodes, so the L = 2 um fingers that set the current see a nearly constant VDS and only a small share of the wide top's DIBL reaches VFVS. A follower that made M1's VDS constant was tried first and left 5.6 mV of spread (design failures, note 15). The fine MUX lost its PMOS, whose GIDL fed vsub (note 16)
     - fvs_steps with the own row vfvs_error (at most 2 mV): 0.93 to 1.35 mV in the design runs at ss_cold and ff_hot (schematic), steps 5.98 to 6.35 mV; sweep at ss_cold 0 errors; ``make steps-mismatch`` ran 30 samples at ff_hot, -40 C (schematic): 29 gave steps of 5.12 to 7.61 mV, and sample 24 was voided by an ngspice error in the poly resistor model (step mismatch record)
   * - L2
     - vcas has no headroom at ss_cold and is kicked above VDD at code edges
     - serious
     - With the self-cascodes M1's drain level no longer sets VFVS, so vcas comes from two diodes at 5 nA and sits at 0.86 to 1.26 V over the corners and temperatures, 0.36 V or more below VDD at 1.62 V; a 0.8 pF MIM capacitor holds it at code edges
     - core design runs at tt, ss and ff, -40 to 85 C (schematic); code_change
   * - L3
     - The default reltol gives false code-change transients
     - serious
     - ``reltol=1e-4`` in the configuration's spice options, for every bench
     - every bench
   * - L4
     - Code-change settling up to 29 ms at ss_cold
     - serious
     - VFVS now settles from below after every change of I or J (R4). The last millivolts follow an 11 ms time constant at ss_cold, which grows as the square of the pair's channel length, so 10 ms is out of reach there (design failures, note 17)
     - code_change with row code_change_settle: 38.1 ms at ss_cold, open
   * - L5
     - The reference is still settling when the hold releases at ss_cold
     - serious
     - ready with VBAT one step above the threshold at (8,0) and (8,5) over 25 ms. The bench found vfvs 0.17 V high after the ramp at ss_cold, mostly coupled in through the comparator's input gate. vfvs is now clamped to VSS while the output stage's timer reset is asserted, so it settles from below during the hold (design failures, note 13)
     - ready: 4.03 ms at ss_cold in the design run (schematic) and in the CI run of d458e82 (extracted core); the release was too early, see U1
   * - L6
     - A late VREF leaves vsub above its target after VREF arrives
     - minor
     - The same clamp holds vfvs at VSS until the output stage sees VREF, so vsub no longer floats or is kicked above its target when VREF arrives
     - startup_faults (VOUT at most 9.3 mV at ss_cold)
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
   * - X1
     - Crossings: ss at 85 C, ff at -40 C (both at 1.62 V), and passives against transistors
     - serious
     - Every block bench met its limits at the four crossing corners except thr_60l at ff, -40 C, which gave no value because of a false transient of the trapezoidal rule with the poly resistor model; the threshold benches now use the gear method, and thr_60l then met it (1798.8 mV, schematic)
     - ``make crossings``, recorded in the crossing runs document with the mended case in its section 2
   * - X2
     - The fine complement selects wired from the coarse selects (a copy slip in the decoder)
     - minor
     - The self-checking decoder bench compares every output with its own model
     - planted fault fine_complement_from_coarse, caught by logic_bench
   * - X3
     - The model must follow the transistors within 10 mV at 16 codes on both ranges
     - serious
     - The model takes VFVS gain and offset, divider ratio, tap leakage, comparator offset and hysteresis from block runs at the same corner
     - model bench with row model_agreement at every corner; planted fault divider_unit_short moves the fitted ratio and is caught by threshold_high
   * - D1
     - Sign-off run costs 251 CPU-minutes, over the budget of a 2-core machine
     - serious
     - Decodes with half a step of margin, bias mirrors with no inner node, a step bench without the idle blocks, a NOR3 decoder, step limits set by design runs and one code-change bench (design failures, notes 27, 33, 34, 37 to 39 and 42). KLU and device bypass gave false states and are not used (notes 36 and 41)
     - fresh-clone CI runs with the core, divider and comparator drawn (README): d754680 and 0c4b5ed on 8 cores in 25.2 and 28.9 minutes, 170 and 198 CPU-minutes; b128450 held to two cores in 96.1 minutes, 191 CPU-minutes
   * - D2
     - VOUT is forced low for the hold timer at every change of I or J
     - serious
     - A code change after the release starts a blank of about ten hold delays, timed from the hold capacitor's twin charged at about a tenth of the hold current by a 1:16 PMOS mirror, during which both Schmitt stacks are cut from the output node and a keeper, starved by the stage's own 5 nA and 10 nA sources, holds VOUT. Power-up and a missing VREF still force VOUT low
     - code_change (once the separate code_change_vout bench) with rows code_change_vout_high and code_change_vout_low at every corner
   * - D3
     - A third of the settling time constant is the self-cascode top's gate area
     - minor
     - Two further attempts with a smaller top (L = 0.35 um, W/L ratio 16 and 8): 32.5 and 32.1 ms at ss_cold against 38.1 ms, and with ratio 16 vfvs_error rose to 2.58 mV at -40 C. Not built; the row is out of reach with the records of attempts 3 to 5
     - code_change and fvs_steps at ss_cold (schematic), kept as the row's records
   * - D4
     - M1's isolated p-well diode is in no netlist
     - minor
     - The kit's p-well diode gives 57.6 to 62.3 pA at 85 C for 0.1 to 1.83 V of reverse bias (nonfet corner library); the same current injected into vsub moves VFVS by 0.05, 0.08 and 0.14 mV at ff_hot, tt and ss_cold at 85 C. Stated in the datasheet
     - ``make pwell-leak``, kept as the p-well leakage record (schematic core)
   * - D5
     - A planted fault's comment said it opened a fine PMOS switch, which the NMOS-only fine MUX no longer has
     - minor
     - The patch and the decoder comment say that the fault powers the subtractor named by I in place of J
     - planted fault fine_complement_from_coarse, caught by logic_bench
   * - D6
     - ``make`` stops on a fresh machine because matplotlib is missing
     - serious
     - ``make`` installs whichever of NumPy, gdstk and matplotlib Python cannot import
     - ``make`` on a fresh clone with an empty HOME: passed for commit 3a09417 in 5.4 minutes (README)
   * - D7
     - VDD ripple inside the supply range reaches VFVS through the deep n-well (513 fF to each vsub) and the comparator pair's drains through its n-well
     - serious
     - The deep n-well, its ring and strips are tapped to VREF, above every p-well inside it, and the pair's n-well is tied to its tail. VFVS swing at ss_cold fell from 18.3 to 0.79 mV peak-to-peak (extracted core). On the unmended design the bench saw no wrong VOUT edge either, with VBAT 21.6 mV below the measured threshold at ss_cold, so the row alone would not catch the coupling coming back; the reported swing would
     - supply_ripple with row supply_ripple at every corner, VFVS swing and mean shift reported
   * - T1
     - The sign-off run takes 201 CPU-minutes, over the 200 that a 2-core machine allows within its 120 minutes, before the divider and the comparator are drawn
     - serious
     - One code-change transient measures VFVS settling, the tap and VOUT through the blanks, in place of two benches that both stepped the code (design failures, note 42)
     - fresh-clone CI runs with the core, divider and comparator drawn (README): d754680 and 0c4b5ed on 8 cores in 25.2 and 28.9 minutes, 170 and 198 CPU-minutes; b128450 held to two cores in 96.1 minutes, 191 CPU-minutes
   * - T2
     - Row D1 ran to about 900 words
     - minor
     - Cut to its fix; its history is in the design failures, note 42
     - none (text)
   * - T3
     - VREF carries the deep n-well's leakage and capacitance, which no netlist holds
     - minor
     - The VREF current record gives the string current of the extracted core and the kit diode's leakage over temperature: at most 28.5 nA (ff, 85 C), of which 4.96 nA is the well. The datasheet's pin section gives VREF's load and at most 35 kOhm of source impedance for under 1 mV of drop
     - ``make vref-current`` (VREF current record)
   * - T4
     - The code-change row printed no figure at ss_cold: a range flip that turns the comparator left VFVS 1.7 mV off at the end of its 3 ms window
     - minor
     - The flips to and from the low range now sit at the end of the transient, at (1,7) with VBAT between the two thresholds, each with a 15 ms window
     - code_change at every corner in the fresh-clone CI run of commit d754680 (core, divider and comparator extracted): code_change_settle 2.68 ms at tt, 38.2 at ss_cold (open, out of reach) and 2.55 at ff_hot; after the range flips VFVS is back within 1 mV in at most 1.5 ms
   * - T5
     - VOUT rose within a blank with a 100 us step limit at ss_cold, cause untraced
     - minor
     - Traced at the output stage's nodes: numerical. In the step that crossed the comparator's own edge (which turned the right way), Newton settled on the other state of the keeper loop, a latch while the blank holds both Schmitt stacks cut; no current exists to start the node from the held state. The bench keeps 50 us, which holds by result; a flip reads as a failed code_change_vout_low row (design failures, note 40)
     - the keeper flip record (code_change_vout of commit e69022b at ss_cold with 100 and 50 us, extracted core)
   * - T6
     - The supply-ripple row would not see the well coupling come back
     - minor
     - Own row ripple_vfvs_swing: VFVS peak-to-peak in the supply_ripple bench at most 3 mV at every corner (the unmended coupling gave 18.3 mV)
     - supply_ripple with row ripple_vfvs_swing in the fresh-clone CI run of commit d754680 (core, divider and comparator extracted): 0.97 mV at tt, 0.85 at ss_cold and 0.61 at ff_hot
   * - T7
     - The 30-sample sigma moves with the device list by more than its figures show
     - minor
     - The datasheet gives the 30-sample sigma with its sampling uncertainty (one standard error about 13 %, and the 95 % interval) beside the model's 10,000-sample figure
     - thr_85h with 30 samples in the fresh-clone CI run of commit d754680: 10.35 mV, one standard error 1.36 mV, 95 % interval 8.24 to 13.91 mV (datasheet, Section 6); ``make yield`` (yield record, 9.50 mV)
   * - T8
     - With the divider drawn, its schematic's edge-capacitance loads (45 fF a segment) and route estimate go, and extraction must hold what they stood for
     - minor
     - Extraction leaves the edge part out. The kit's combined library, which the sign-off runs load, gives the poly resistor only its area capacitance (6.4 fF at each end of a segment at tt, 7.6 at ss_cold, 5.2 at ff_hot), and Magic adds only wire coupling (0.04 to 0.9 fF a pair); the edge part (55.27 aF/um a side in the kit's extraction rules) is in no netlist. The extracted lag is therefore optimistic by its difference from the schematic with the edge loads, 27.3 us at tt, 31.8 at ss_cold and 23.4 at ff_hot, and still within 70 us with them (55.4 us at worst). It stands in the open list. The top level keeps a 30 fF route estimate on the tap
     - ``make segment-cap`` (segment capacitance record, both kit libraries); divider_lag on the extracted divider (``signoff run signoff/divider.toml``) and on the schematic of commit 9b1b85d with its edge loads (divider lag record)
   * - U1
     - After power-up at -40 C, VOUT read VBAT one step below the threshold as good for up to 16 ms
     - serious
     - The hold also waits for a settle timer tracking the subtractor's current (design failures, note 45)
     - ready with row ready_low_battery, and make ready-cold; ready open at ss_cold
   * - U2
     - VOUT read a low battery as good after VDD dropouts and fast ramps at -40 C
     - serious
     - Settle timer held at VDD until the hold timer ends; larger capacitor (design failures, note 48)
     - power_cycle, and make power-cycle-cold
