Design failures
===============

Each failure met while designing, with its cause and fix.

1. **Threshold chatter in DC sweeps.** ngspice's ``.dc`` does not carry the
   comparator's hysteresis state from point to point, so sweeps chattered and
   tripped falsely (13 false trips and almost 5 minutes for one sweep, in a design run
   of a DC threshold sweep at tt on the schematic).
   Fix: the threshold benches ramp VBAT slowly in a transient (20 V/s) up and
   down. The detect bench keeps DC, because at 2 steps of overdrive the
   hysteresis is not bistable.
2. **Wrong mirror ratios at ss_cold.** Narrow long PMOS mirrors gave wrong
   current ratios. Fix: mirrors built from unit-width devices.
3. **Hold released at low VDD on a slow ramp at ff_hot.** The timer finished
   while VDD was still low. Fix: the supply detector gates the Schmitt stage
   directly. The release level still misses its window at ss_cold and ff_hot.
4. **Comparator too slow at a 10 nA tail.** Fix: 20 nA tail.
5. **Yosys Tcl name clash.** A Tcl ``proc`` clashed with a Yosys command.
   Fix: Yosys commands called with the ``yosys`` prefix.
6. **ABC mapping failed.** ABC needs a buffer in the Liberty it is given.
   Fix: the buffer cell is kept in the mapping library.
7. **Output assigned straight from an input.** ``rngh`` was a wire of RNG,
   which the netlister cannot write as a cell. Fix: a ``buf_1`` is inserted.
8. **Totals lost across operating points.** ngspice ``let`` vectors do not
   survive between ``op`` runs. Fix: one DC sweep of a code voltage.
9. **Core operating point failed.** The kit's p-well diode model (area in
   um2 with a 1e-6 scale) made every homotopy fail at coarse code 1.
   Fix: the diode is left out of the schematic; its leakage was 9.6 pA for
   600 um2 at ff_hot and 0.008 pA at tt, in a design run of the diode alone
   on the kit model.
10. **Drain-induced barrier lowering in the subtractor.** With L = 1 um and
    vcas at 1.0 V, VFVS erred by +6 mV at code 1 and -3.5 mV at code 59, in
    design runs of the core alone on the schematic (a code-sweep deck that was
    not kept).
    Fix: the pair at L = 2 um (4 x 110 um lvt) and vcas raised.
11. **Threshold low at tt with the real bias.** With two stacked diodes
    vcas was 1.01 V at tt and the thr_85h design run at tt (schematic) gave
    4190.8 mV, near the lower limit.
    Fix: a third, wide lvt diode raises vcas to 1.36 V at tt (1.61 V at
    ss_cold, 1.07 V at ff_hot, bias_op design runs on the schematic); the
    thr_85h design run at tt on the schematic then gave 4218.2 mV.
12. **VFVS high at the lowest coarse codes.** The sweep design run at
    ss_cold (schematic) raised VOUT at 539.7 mV for code (1,7) low, 61.5 mV
    above the ideal 478.1 mV and outside the 2-step window. The fvs_steps
    design runs (schematic) put VFVS 6 to 10 mV high at (1,7) and (1,0) at every corner,
    falling to under 1 mV near i = 8. Cause: M1's drain is held near one
    fixed voltage by the regulating device, so M1 runs at about 0.9 V of VDS
    at i = 1 while M2 runs at vsub (0.1 V). A design run of one 110/2 um lvt
    device (a deck that was not kept) showed 6.5 to 7.3 mV of VGS shift
    between 0.15 and 0.85 V of VDS, and still about 4 mV at L = 4 and 8 um,
    so a longer channel alone does not remove it. Fixed in note 15.
13. **Subtractor output kicked above its target at start-up.** In the ready
    design run at ss_cold (schematic), vfvs at code (8,0) ended the 100 us
    VDD ramp at 0.674 V against 0.502 V and rose to 0.73 V by 2 ms, then fell
    at about 5 mV/ms through M2's 14 pA, so VOUT was not valid 25 ms after
    the ramp with VBAT one step above the threshold ((8,5) took 16.7 ms).
    Cause, from probed design runs of the detector at ss_cold: the
    comparator's input gate couples the VDD ramp onto vfvs and, once the
    fine MUX closes, onto vsub (about 0.17 V). The slowly rising vcas then
    lifts M1's drain, which couples through its junction to the p-well tied
    to vsub (about 55 mV), and the fine taps lag their final values. About
    3 pF sits on vsub, most of it M1's gate-to-body capacitance.

    Attempt 1, a clamp of vfvs to VSS during the hold, was rejected, because
    vfvs then settles from below and VOUT reported a good battery 10.8 mV
    early at the release. Attempt 2 parked vfvs during the power-on hold on
    the string tap one unit above the j = 0 level of the selected coarse
    code, through a second coarse MUX and a gate timed by the hold. The
    ready design runs then gave 7.84 ms at ss_cold, 3.42 ms at tt and
    2.88 ms at ff_hot, and startup and startup_faults stayed at 9.3 mV. It
    was taken back, because the extra path made ngspice's DC operating
    points fail: the detect design run at tt gave 1 error, and two of the
    three fvs_steps temperatures at ff_hot fell back to a transient op (a
    nodeset on the hold lines did not help). Attempt 3 clamps vfvs to VSS
    while the output stage's timer reset is asserted (supply below its
    release level, or VREF absent), and lets it go when the timer starts,
    so vfvs settles from below during the hold delay. The clamp is off in
    every DC operating point. The ready design run at ss_cold (schematic)
    then gave 3.96 ms, with vfvs 3.9 mV above its target at (8,5) and
    16.9 mV below at (8,0) when the hold released. Kept.
14. **DC operating points fell back to a transient op.** With ``.option
    klu`` or ``gminsteps`` above 1, most of the 64 code points of the step
    sweep fell back silently to a transient operating point and read up to
    155 mV wrong (design runs at tt, schematic). Fix: the solver options
    stay at their defaults, and the step measurement refuses a run log that
    holds a transient op.
15. **DIBL of the subtractor at low codes, attempts.** Attempt 1 drove M3's
    gate from a PMOS follower of vref1, so that M1's drain followed vref1
    and M1 ran at a constant VDS of about 0.27 V. In design runs of the core
    alone at tt (schematic, a code-sweep deck that was not kept) VFVS then
    erred from +3.4 mV at (1,0) to -2.2 mV at (8,0) at -40 C, because M2's
    VDS still spans 0.1 to 0.5 V, and the follower's VSG fell with
    temperature so far that M1 left saturation at 85 C (-22 mV). M1's drain
    would have to sit at twice vsub, which no follower of the string can
    give. Attempt 2 made each device a self-cascode: the L = 2 um bottom
    fingers set the current and a wide L = 0.5 um top on the same gate takes
    the drain voltage, so only about 1/17 of the top's own DIBL reaches the
    current. With M1's drain back on the fixed vcas level (two long diodes
    at 5 nA, and M3 widened to 100/0.5 um so that M1 keeps 0.09 V or more of
    VDS at (8,0) at ff_hot) the same core runs gave at most 1.29 mV of error
    over tt, ss and ff at -40, 27 and 85 C, and the fvs_steps design run at
    ff_hot gave 0.93 to 1.11 mV with steps of 5.98 to 6.31 mV. Kept.
16. **GIDL of the fine MUX's PMOS.** In the same core runs VFVS read 2 mV
    higher at (1,0) than an isolated pair predicted at -40 C. M2 carried
    2.1 pA more than M1 (25.5 against 23.4 pA): the fine MUX's PMOS devices,
    with VDD on their gates and vsub or vfvs on their drains, fed GIDL
    current into the output. The MUX passes 0.1 to 0.5 V only, so it is now
    NMOS alone, and the error at (1,0) fell from 3.2 to 1.1 mV in that run.
17. **Code-change settling at ss_cold, attempts.** The code_change bench
    holds the detector at a code, changes I or J through the fixture's pins
    and measures the time until VFVS stays within 1 mV of the new code's
    operating point. Attempt 1, on the subtractor before note 15 (design run
    at ss_cold, schematic): 37.9 ms for (8,0) to (1,0), falling from above
    at M2's picoamperes, and 29.3 ms for (1,7) to (1,0), because an idle
    subtractor's drain discharges and kicks vsub 96 mV high when it is
    powered again. Attempt 2, with the self-cascodes and the clamp at
    power-up only: (8,0) to (1,0) was still 69 mV high after 50 ms. A core
    design run at ss, -40 C, code (8,0), put 4.45 pF on vsub behind
    2.51 GOhm (10 pA), a time constant of 11.2 ms. Attempt 3 adds a change
    detector that pulses the output stage's timer reset for 20 to 40 us
    after any edge of I or J. The pulse clamps vfvs to VSS and restarts the
    hold, so VOUT is blanked and VFVS settles from below: 18.6 ms for
    (8,0) to (1,0), 35.5 ms for (1,7) to (8,0) and 38.1 ms for (1,7) to
    (1,0) at ss_cold. The last millivolts still follow the 11 ms time
    constant. Because the capacitance grows as W x L and the current as
    W/L, only a shorter channel shortens it, and an L = 1 um lvt pair gave
    less current (3.91 GOhm) and 13.0 ms in the same core run.
    Attempts 4 and 5 shrank the self-cascode top, whose gate-to-body
    capacitance of 1.41 pF sits on vsub beside the 1.39 pF of the bottom.
    Attempt 4 kept the top's W/L ratio of 16 to the bottom at L = 0.35 um
    (431 um2 in place of 880 um2): 32.5 ms at ss_cold, but the top's own
    DIBL then reaches the current and vfvs_error rose to 2.58 mV at
    -40 C (limit 2 mV). Attempt 5 halved the ratio as well (216 um2):
    32.1 ms. Both are schematic runs of the code_change bench at ss_cold
    and are not built. The bottom pair, the M2 top's drain and the p-well
    keep about 3 pF on vsub behind 2.5 GOhm, and the fine tap voltage that
    sets the 10 pA cannot rise, because the coarse taps already reach VREF.
    The row stays open at ss_cold with 38.1 ms and carries the records of
    attempts 3 to 5 as out of reach.
18. **LVS counted too many device groups in the core.** Each M2 half had its
    own n2 node, so netgen saw 48 groups against 40. Fix: one n2 strap runs
    across the slice in the lower row.
19. **DRC faults in the first drawn core.** Single kit resistor cells at a
    0.83 um pitch left 0.26 um gaps in the p+ implant (psdm.1), the n-well
    strips between the isolated p-wells had no taps (nwell.4), 0.4 um via
    pads on 0.32 um metal-2 straps made notches (m2.2), and a via centred on
    a resistor pad fell off the 5 nm grid. Fix: one implant rectangle over
    the string, an n-tap column in every strip joined to the VDD tap, 0.4 um
    straps, and via centres snapped to 10 nm.
20. **Divider string ran away in a crossing run.** At ff, -40 C and 1.62 V
    (crossing run of thr_60l, schematic) the string node above the tap fell
    to -1.1 V in one time step as the comparator switched, and on to -28 V,
    so VOUT never rose. The same deck with the gear method, a 1 us step or
    trtol = 1 did not show it. Fix: thr_85h and thr_60l integrate with the
    gear method; thr_60l then gave 1798.8 mV at that crossing, and both
    benches repeated the other crossing figures to the printed digit
    (signoff sim runs, schematic).
21. **False swing in a model-bench ramp.** At ss_cold, code (7,6) low, one
    detector ramp of the model bench showed vfvs and vtap swing for one
    time step as the comparator switched, read as chatter. Fix: the model
    bench's detector deck runs with the gear method, and its ramps are
    centred on the threshold that the divider and comparator fits predict,
    so that a divider off by 1.6 % still trips inside the window.
22. **NaN from the compiled model.** OpenVAF's tanh returned NaN for large
    arguments, so the model's operating point failed. Fix: the arguments
    are clipped.
23. **The decoder flow stopped under make -j2.** In the CI run of commit
    a431bd7 the stock flow, started from ``make -j2 test``, joined the
    calling make's job server and stopped with no rule for its floorplan
    constraints. Fix: flow/run.sh clears MAKEFLAGS, MFLAGS and MAKELEVEL
    before it calls the flow (``make -j2 flow`` then passed, 66 s).
24. **The detect bench ran past its 30 minutes.** In the same CI run
    ngspice had not finished the 256 operating points of detect at tt
    after 30 minutes, because most of them need gmin stepping with the
    self-cascode subtractors (16 points took 58 s alone, 27 s before).
    The bench first had 60 minutes, and CI took about 54 minutes. A sweep
    in an order where neighbouring points differ by one step, a larger
    itl2, true gmin stepping alone, source stepping and an rshunt of 1e12
    to 1e15 Ohm each left every point to gmin stepping or made it slower
    (12-point trial runs at tt with the extracted core, 6 s a point at best). Fix: each point has
    one solution, so tools/detect_bench.py cuts the sweep into four pieces
    of 64 points that run side by side and joins their rows in order.
    Still open: CI's aim of 30 minutes. The fresh-clone ``.ci/run`` of
    commit 9584e15 took 31.0 minutes (28.2 of them the detector's rows,
    2.6 its planted faults), with no other work on the machine. A timing
    run of ``make -j2 test`` on a clone of commit 9e15a19 (8 cores, both
    sign-off runs side by side, a few trial runs beside it) took 52.5
    minutes: the detect pieces took 19 minutes from minute 25,
    but the last runs (start-up faults, slow ramp) ended at minute 49 and
    the planted faults took 3.4 minutes more, so the machine's throughput,
    not one long run, sets the time. Most of it goes to the 21 sweeps of
    64 codes (fvs_steps, core_steps and the model bench's core sweep), in
    which every code change needs gmin stepping. Trial runs of core_steps
    at tt on the extracted core (4 codes each) found no setting that avoids it: gmin of 1e-13
    and 1e-14, reltol of 1e-3, a larger vntol or abstol, gminfactor 3 or
    100, noopiter and the KLU solver (which fell back to a transient op
    on the whole detector) all still stepped at every code. Select lines
    ramped over 2 or 4 sub-steps between codes still stepped at most
    codes; over 20 sub-steps one code change went through without
    stepping, but took longer than stepping does. The same code repeated
    converged at once, so a change of code, not a tolerance, is what
    Newton cannot follow from the last point.

25. **A step mismatch sample voided by the resistor model.** In the
    30-sample run of ``make steps-mismatch`` (ff_hot, -40 C, schematic),
    sample 24 ran all 64 codes, but ngspice printed an error during one
    code's gmin stepping: the voltage-coefficient expression of a string
    unit's xhigh-poly model overflowed (1.99561e+162 squared), after
    warnings of a singular matrix at string nodes. An ngspice error voids
    the run, so the sample has no figures. Not mended: the record lists
    it, and the other 29 samples meet the step limits. A trial run of
    core_steps at tt (extracted core) with plain linear resistors in place of the kit's
    string units (6 codes, a trial only) still stepped at 5 of the 6
    codes, in half the time: the model's expressions cost time, but they
    are not why each code change needs gmin stepping (note 24).
26. **Two checks that could not judge.** The code-change settling row was
    first given an out_of_reach list of three attempts written as text;
    signoff takes each entry as the path of a record file, and the CI run
    of the detector reported the row as an error. Fix: the list was taken
    out, and the row stays open with its three attempts in note 17. The
    step mismatch target counted lines ``step_min_mv=`` in signoff's log,
    which prints the nominal run alone and a summary of the samples, so it
    could never have passed. Fix: the target now writes a record line for
    each run and counts the samples with figures in it.
27. **Sweeps converged at a wrong code under gmin stepping.** The sweep
    benches decoded the code number with ``floor()`` of arguments that
    land exactly on integers. The stepping's diagonal conductance put
    about 1e-14 V of error on those nodes, a bit flipped, dynamic gmin
    stepping converged at a wrong code and failed, and true gmin stepping
    followed at 52 to 59 of the 64 codes of fvs_steps. This was most of
    the 251 CPU-minutes of the CI run of commit cc13bcd. Fix: half a step
    of margin in every decode and ``noopiter gminfactor=100`` in the
    sweep decks. fvs_steps then took 145 s at tt in place of 433 s, with
    every VFVS within 3 uV (design runs, extracted core).
28. **VDD ripple coupled into vsub.** The deep n-well under the eight M1
    p-wells was tapped to VDD, which put 513 fF between each vsub and VDD,
    and the comparator pair's n-well sat on VDD beside its
    high-impedance drains. VFVS swung 18.3 mV peak-to-peak under 70 mV of
    10 kHz ripple at ss_cold (supply_ripple bench, extracted core). Fix:
    the deep n-well is tapped to VREF and the pair's n-well to its tail,
    and the swing fell to 0.79 mV.
29. **A power-flag latch flipped at a code change.** A first blank design
    kept a NOR latch that remembered whether the last reset came from the
    supply. While the hold ran, both of its states were stable, and in a
    40 ms transient at tt it fell into the wrong one at a code change, so
    the blank lasted only the 3.5 ms hold. Fix: no latch. The hold
    capacitor and its release are the memory, so a code change restarts
    the hold only while it runs and otherwise starts a separate blank
    timer.
30. **False keeper flips from the trapezoidal rule.** The code_change_vout
    bench rang at the change detector's pulse with the trapezoidal rule
    (values alternating from step to step), and the output keeper flipped
    in one false step, so VOUT rose to 1.99 V during a blank at ff_hot
    with the comparator output still low. Fix: the bench integrates with
    gear, as the threshold benches do, and then met both rows at ff_hot
    (0.6 and 0.04 mV).
31. **Planted faults gave no value with a narrowed ramp.** To save CPU,
    thr_85h ramped only from 4.151 to 4.279 V. The faults
    divider_unit_short and fine_tap_off_by_one move the (8,5) threshold to
    about 4.27 to 4.28 V, where VOUT no longer crossed half VDD within
    the ramp, so their reruns printed no threshold and signoff counted no
    catch (fresh-clone CI run of commit 9e43c7d). Fix: the ramp has its
    earlier span again, and the fault reruns then gave 4265.4 to 4282.2 mV
    against the limit of 4254 mV.
32. **VOUT turned at the start of a blank.** The first blank cut the
    Schmitt stage only once the blank capacitor had fallen through an
    inverter's threshold. The reference clamp pulls vfvs low at the change
    pulse, so the comparator could turn first, and VOUT rose 38 us after a
    change at ss_cold with VBAT one step below both thresholds
    (code_change_vout design run, extracted core, 100 us step limit).
    Fix: the change pulse itself cuts the stage through a NOR with the
    blank, and the row was then met at every corner (0.3 to 0.5 mV).
33. **A step sweep ran past its time limit.** To save CPU, the sweep decks
    allowed 1000 Newton iterations a gmin step (``itl2``), which made eight
    codes of the detect deck 2.3 times faster at tt (design runs, extracted
    core). In the fresh-clone CI
    run of commit 5432f34 the fvs_steps sweep at ff_hot and -40 C had done
    only 59 of its 64 codes when signoff stopped it at 30 minutes, so the
    step rows had no value there. A design run of the same deck (extracted
    core) took 596 s
    with 200 iterations, while with 200 the sweep at ss_cold and 85 C had
    done 17 codes after 8.5 minutes. Fix: fvs_steps keeps ngspice's default
    of 50; the detect, model core and core_steps sweeps keep 1000, with
    which they finished in that run and in the run of 6ade064.
34. **The blank timer made every operating point slow.** The first code
    blank charged its capacitor from fourteen PMOS hold sources in series.
    Their thirteen inner nodes carry picoamperes, or nothing while the
    capacitor is full, and every DC operating point of the detector took
    about three times as long as without them. Fix: a 1:16 mirror of
    w=1 l=20 PMOS units, fed by one w=1 l=20 NMOS on the bias line, charges
    the capacitor, with no inner node. Eight codes of fvs_steps at tt took
    23 s in place of 56 s with the same VFVS to 0.06 uV (design runs,
    schematic core), and the whole fvs_steps bench at tt 515 CPU-seconds
    for its three temperatures (design run, extracted core).
35. **A full-strength keeper flipped in a short time step.** The blank's
    keeper drove the output node from the rails through w=0.42 l=1
    devices, so the loop of the output node and VOUT could slew across the
    supply within a 30 ns time step. At ss_cold, with VBAT one step below
    both thresholds, ngspice failed to converge at the comparator's edge
    during a blank, cut its step from 20 us to 30 ns, and accepted the
    flipped state there: VOUT rose to VDD (1.66 V) through the blank
    (code_change_vout design run, schematic core, with the blank mirror of
    note 34). The same keeper had flipped at ff_hot with the KLU solver or
    a 50 us step, and there ended the blank after 0.23 ms. Fix: the keeper
    draws from the stage's own starved sources (5 nA up, 10 nA down), which
    still hold the node against picoampere leakage. code_change_vout then
    met both rows at every corner and held VOUT through every blank,
    including the change that flips RNG at ff_hot (design runs, extracted
    core).
36. **The KLU solver settled the detector in a false state.** The model
    bench's detector runs and the supply_ripple bench used ngspice's KLU
    solver to save CPU. In the fresh-clone CI run of commit 8b8b9e3 the
    model bench's ramp at code (1,0) high and tt had VFVS jump from
    150.6 mV to -153 mV as the comparator switched, and stay below ground
    for the rest of the ramp, so VOUT never fell and the bench gave no
    figure. The same deck with the default sparse solver kept VFVS within
    0.1 mV of 150.6 mV and crossed both ways (design runs of that deck,
    with and without KLU, extracted core). Fix: no bench uses KLU.
37. **The comparator's hysteresis stack slowed every operating point.**
    The hysteresis current came from three w=2 l=20 PMOS units in series
    at vbp, whose two inner nodes carry a fraction of a nanoampere. With
    the blank stack gone (note 34), eight codes of the fvs_steps deck still
    took 3,789 Newton iterations at tt; with the stack replaced by a single
    device they took 2,771, and with the comparator removed 1,938
    (diagnosis runs of that deck, schematic core). Fix: a 1:5 mirror of
    w=1 l=20 PMOS units fed by one w=1 l=20 NMOS on the bias line, with no
    inner node, as in the blank timer: 2,854 iterations, with the same VFVS
    to 0.01 uV at the eight codes. The mirror gives about a quarter less
    current than the stack, so the hysteresis at (8,5) high and tt fell
    from 33.6 mV in the fresh-clone CI run of 6ade064 to 25.2 mV in that of
    7231834 (extracted core).
38. **A wide Newton limit slowed the core sweeps once the stacks were
    gone.** The core_steps and model core sweeps allowed 1000 Newton
    iterations a gmin step (``itl2``), which had made the detect deck 2.3
    times faster with the fourteen-device blank stack. With the mirrors of
    notes 34 and 37 the same limit made them slower: core_steps at tt took
    43 s with 1000, 29 s with 200 and 24 s with the default of 50, and
    sixteen codes of the model core 12.5 and 9.4 CPU-seconds with 1000 and
    50, with the same levels to 0.02 uV (design runs, extracted core); the
    detect deck took the same time either way. Fix: core_steps and the
    model core keep the default; detect keeps 1000.
39. **Idle gates filled every operating point and time step.** With the
    sweep decodes mended (note 38) the fresh-clone CI run of f488405 still
    took 211 CPU-minutes. The CPU time of each ngspice run there put the
    step bench first among the DC sweeps: its nine runs took 1,665
    CPU-seconds, six times the core_steps bench on the same drawn core.
    Design runs of the step deck at tt (64 codes, extracted core) took 159
    CPU-seconds with the whole detector, 93 without the divider and the
    change detector, which are idle with VBAT at 0 V and a code held, and 44
    without the comparator too; VFVS agreed within 0.3 uV. The decoder alone
    was 278 of the detector's transistors, because Yosys mapped each select
    pair to inverted-input AND and OR cells of eight to ten transistors.
    Fix: the step bench leaves out the divider, the change detector and the
    output stage but for its clamp, and keeps the comparator as the load of
    VFVS, and the decoder maps to NOR3 gates with inverters (146
    transistors). The decoder's saving alone was not measured apart from
    other runs sharing the machine; the CI time that followed is in the
    README.
40. **VOUT rose within a blank with a 100 us step limit at ss_cold.** To
    save CPU time, code_change_vout was run with a 100 us step limit in
    place of 50 us. At tt the figures agreed within 1 uV, but at ss_cold,
    with VBAT one step below both thresholds, VOUT rose to VDD 3.6 ms
    after the change to (1,7) high and fell only when the blank ended, so
    code_change_vout_low read 1.62 V (design run, extracted core). With
    50 us the same run held VOUT below 0.3 mV. Cause, traced in the
    keeper flip record (the output stage's nodes saved around the flip):
    numerical. The flip came in the step that crossed the comparator's
    own edge, which turned the right way (VOUT low asked, VOUT low
    already); through it the blank held both Schmitt stacks cut and the
    change pulse and clamp were low, so no current could start the
    output node down. A 100 us step ending half-way down that edge was
    followed by a 15.9 us step in which Newton settled on the other
    state of the keeper loop, a latch while the blank runs: discharging
    the node's 50 fF by 1.6 V in that step needs 5 nA, which the
    keeper's 10 nA sink gives only in the flipped state. A step longer
    than about 8 us can admit that state. Fix: the bench keeps 50 us,
    which holds by result, not by margin; a flip reads as a failed
    code_change_vout_low row, never as a pass.
41. **Device bypass gave a false ready time at ss_cold.** To save CPU
    time, ngspice's device bypass (``.option bypass=1``, which keeps a
    device's last evaluation while its terminal voltages move less than the
    tolerances) was tried in the transient benches. A model ramp at tt ran
    in 11.5 CPU-seconds in place of 28.5, but a threshold run at tt saved
    only 17 % of its CPU time, and the figures moved: the ready time at
    ss_cold read 23.6 ms in place of 3.97 ms, the (8,5) high threshold and
    hysteresis at ss_cold moved by 0.4 and 0.8 mV, and the delays by up to
    2.3 us; VFVS jumped by 4 uV in the first time step of every run (signoff
    sim design runs and reruns of run-folder decks, extracted core, against
    the fresh-clone CI run of f466ba0). The
    picoampere nodes of the subtractor and the hold change by less than the
    tolerances between iterations and still matter. Fix: no deck sets
    bypass.
42. **CI ran over its CPU budget.** The fresh-clone CI run of 5432f34
    took 251 CPU-minutes, and after the mends of notes 27, 33, 34 and 37
    to 39 the runs of f488405 and c0b3052 still took 211 and 184. The
    kit's poly resistor carries its body as a voltage-dependent
    expression, which ngspice evaluates with its derivatives at every
    Newton iteration, about 8 us each: a chain of 134 kit resistors took
    6.0 s of load time over 4,014 iterations, and 0.05 s with a constant
    body (diagnosis runs). The core's string and the divider hold 134 of
    them, about two thirds of each detector iteration, so the CPU time of
    a bench follows its resistor segments more than its transistors. Step
    limits were set from design runs (start-up 20 us, where 50 us moved
    the ss_cold peak from 17.1 to 11.4 mV; ready, sweep and code change
    50 us; slow ramp 500 us; delay ramps 10 us; threshold and model ramps
    20 us, where 100 us moved the hysteresis by 1.8 mV), thr_85h ramps
    over 4.140 to 4.320 V only, and supply_ripple runs one detector a side
    with ``trtol=20``. Not kept: KLU (note 36), bypass (note 41), a 100 us
    step in the code-change bench (note 40), source stepping, iteration
    and pivot settings, and one threshold ramp up and straight back (2.6 mV
    on thr_60l's falling trip at ss_cold). Fix: the two code-change benches
    are one, and the CI time of each landing is measured in a fresh clone
    and kept in the README.
43. **The divider's edge capacitance was read from the wrong library.** An
    AC run of one divider segment in the library under ngspice's own folder
    gave 28.4 fF at each end at tt, of which 20.8 fF is the poly edge, and
    the drawn divider was taken to carry its edge capacitance through the
    kit model. The sign-off runs load the kit's combined library, whose poly
    resistor has only the area part, 6.4 fF at each end (segment capacitance
    record). The ideal edge loads had already left the divider's schematic,
    where LVS compares it with the layout. Fix: the record gives both
    libraries, and the edge capacitance that the extracted divider lacks
    stands in the open list with the lag of the schematic that carried it.
44. **A planted fault stopped applying when a comment changed.** The
    divider_unit_short patch held the first divider segment's line as
    context, with its old size comment. When the comment and the header of
    the divider's subcircuit were rewritten, the fresh-clone CI run of
    commit 44e05b0 could not apply the patch, and the detector's sign-off
    ended SIGNOFF FAIL with an error in its fault check, while the divider's
    and the comparator's own sign-offs passed. The unit tests had never
    applied the patches. Fix: the patch is written again against the
    present sources, and a unit test applies every planted fault with
    ``git apply --check``, so a stale patch fails before any sign-off run.
45. **VOUT reported a low battery as good after power-up at -40 C.** The
    power-on hold released VOUT 4.1 ms after the ramp at ss_cold, while
    VFVS was still rising from its clamp at VSS with the subtractor's
    11 ms time constant (note 17): 18 mV below its ideal value at (6,0)
    low and 26 mV at (8,0) high. With VBAT one step below the (6,0) low
    threshold, VOUT was high from 4.1 to about 17 ms (design run of a
    power-up deck, core, divider and comparator extracted). The ready
    bench missed it, because with VBAT one step above a low VFVS gives the
    right answer early, and note 13 had kept the release with VFVS 16.9 mV
    low at (8,0). Fix: the hold also waits for a settle timer whose
    capacitor is discharged by a copy of a finger of the subtractor's
    lower device on a fine tap, so it tracks the subtractor's current over
    process and temperature (note 46 gives its final form). The release
    moved to 26.3 ms at ss_cold and stayed at 3.4 and 2.9 ms at tt and
    ff_hot, and ready now also runs one step below the threshold at (8,0)
    high and (6,0) low, with its own row. A release within 10 ms cannot give a valid VOUT one
    step below, because VFVS needs about 20 ms to come within one step
    (ready attempt 2 held for 9.3 ms, and VOUT at (8,0) high stayed high
    until 20.0 ms), so ready misses its 10 ms at ss_cold.
46. **The settle timer released early at 1.98 V, -40 C.** Its first form
    (commit b70553c) discharged a capacitor to VSS through two copies on
    the j = 0 tap, recharged to VDD while the supply detector was low, and
    tripped an inverter at a share of VDD. On a ramp to 1.98 V the
    detector ends the recharge near 1.36 V, so the swing to the trip was
    about 40 % smaller than at 1.62 V. At tt, 1.98 V, -40 C the hold
    released 7.3 ms after the ramp, and VOUT one step below (8,0) high was
    high until 8.6 ms (make ready-cold, ready attempt 1). At ss, 1.98 V,
    -40 C VOUT one step above (8,0) high stayed low through the 35 ms run,
    and the cause was not traced because only VOUT was saved. Fix: the
    capacitor sits between vs and VDD, so vs follows the rest of the ramp,
    and the copy sits on the j = 7 tap, whose five-fold current lets a
    15 x 15 um MIM outweigh its drain junction. The cold crossings then
    released at 10.7, 11.4 and 28.2 ms with VOUT below 14 uV one step
    below, and both (8,0) runs at ss, 1.98 V became valid (ready
    cold-crossings record).
47. **CI ran over its aims again.** With the settle timer and the ready
    bench's four 35 ms power-ups, the fresh-clone CI runs of 3dabf29 and
    982994f took 33.2 and 31.5 minutes and 226 and 216 CPU-minutes on 8
    cores. The ready bench took 10.5 minutes of run time, about 7 more
    than its two 25 ms runs had, and the rest of the rise is within the
    spread between runs of the same work. Tried and not kept: threshold
    ramps at 40 mV/ms (the runs took only a fifth less time, because the
    operating points take much of it, and the hysteresis rose by 6 to
    7 mV), and a 40 us step limit in the model bench's ramps (about 45 %
    less CPU, but model_agreement at ss_cold moved from 1.25 to 5.1 mV),
    in design runs of thr_85h and thr_60l at tt and ss_cold and of the
    model bench at ss_cold. Not fixed: it stands in the open list as
    ci_time.
48. **VOUT read a low battery as good after VDD dropped out and returned.**
    The settle timer of note 46 was recharged to VDD only while the supply
    detector or the VREF detector was low. When VDD fell to 0 V, its
    capacitor to VDD pulled vs below VSS until xmsr's drain junction
    conducted. On the return the recharge devices had only about 1 V of
    gate drive at -40 C, and the power reset lasted about 1.5 us, so vs
    restarted 0.3 V below VDD and the timer ran short. On a 10 us ramp from 0 V, charge sharing with the same
    junction left vs at 1.34 to 1.39 V. At ss_rlow (capacitors low) the
    MIM is 20 % smaller while the subtractor is as slow as at ss_cold, so
    even a full timer released 0.17 ms after the comparator's decision.
    With VBAT one step below (8,0) high, VOUT was high for up to 7.9 ms
    after dropouts of 50 us and 2 ms at ss_cold, ss_rlow and tt, 1.62 V,
    -40 C (power_cycle settle-timer record; the power_cycle bench, first
    committed with the old circuit, missed at ss_cold with 1.62 V). No
    bench had let VDD fall and return, ramped it faster than 100 us, or
    fed VREF through more than 10 kOhm, and the crossing runs predate the
    timer. Fix: vs is held at VDD while the hold timer runs, by a PMOS
    whose gate is the hold timer's node, and the settle timer starts only
    as that node nears VDD, so each restart of the hold restarts it from
    a full VDD. The MIM grew from 15 x 15 to 16 x 16 um for margin at the
    low capacitor corner, where the release now comes 6.3 ms after the
    latest decision. The two timers now run one after the other, so ready
    moved to 5.7, 35.1 and 4.8 ms at tt, ss_cold and ff_hot (signoff sim
    of ready, core, divider and comparator extracted), and the ready runs
    last 40 ms.
49. **A mismatch sample's divider tap ran away to 144 V.** In the
    fresh-clone CI run of commit c1fc373, thr_85h at tt with mismatch seed
    30 crossed the comparator's edge in a 20 ns step that moved the tap
    from 0.469 to 1.21 V, and the tap then rose on its own to 144 V while
    VBAT stayed at 4.2 V: a solution of the poly resistor model's voltage
    coefficient, not of the circuit. VOUT rose and fell again, the post
    read chatter, and the mismatch row had no value, so the detector's
    sign-off failed. The sample's draws were new because the output
    stage's device list had changed. Fix: thr_85h runs with trtol=1, which
    kept the same run on the true branch with one trip at 4.2028 V and gave
    the corner thresholds of that CI run to 0.1 mV and all 30 samples
    (thr_85h sample-30 runaway record; signoff sim of thr_85h with 30
    samples at tt).
