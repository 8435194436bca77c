* ----------------------------------------------------------------------------
* comparator.sp    Two-stage subthreshold comparator with hysteresis
* ----------------------------------------------------------------------------

.subckt comparator inp inn vdd vss vbp vbn out

* tail
xmt1   tail  vbp vdd  vdd sky130_fd_pr__pfet_01v8 w=2   l=4  ad=0.58 as=0.58 pd=4.58   ps=4.58   $ pmos unit, 5 nA
xmt2   tail  vbp vdd  vdd sky130_fd_pr__pfet_01v8 w=2   l=4  ad=0.58 as=0.58 pd=4.58   ps=4.58   $ second unit
xmt3   tail  vbp vdd  vdd sky130_fd_pr__pfet_01v8 w=2   l=4  ad=0.58 as=0.58 pd=4.58   ps=4.58   $ third unit
xmt4   tail  vbp vdd  vdd sky130_fd_pr__pfet_01v8 w=2   l=4  ad=0.58 as=0.58 pd=4.58   ps=4.58   $ fourth unit, 20 nA tail for the 100 us response

* input pair
* Both devices share one n-well on the tail. With the well on vdd, its drain
* junctions coupled VDD ripple straight into out1 and dio.
xmip   out1  inp tail tail sky130_fd_pr__pfet_01v8 w=100 l=2  ad=29   as=29   pd=200.58 ps=200.58 $ 200 um2 for mismatch, W/L 50 keeps the tail off the rail at 1.35 V
xmin   dio   inn tail tail sky130_fd_pr__pfet_01v8 w=100 l=2  ad=29   as=29   pd=200.58 ps=200.58 $ vfvs side, drain on the diode so it does not swing

* mirror load
xmld   dio   dio vss  vss sky130_fd_pr__nfet_01v8 w=10  l=20 ad=2.9  as=2.9  pd=20.58  ps=20.58  $ 200 um2 for mismatch, long for output resistance
xmlo   out1  dio vss  vss sky130_fd_pr__nfet_01v8 w=10  l=20 ad=2.9  as=2.9  pd=20.58  ps=20.58  $ matches the diode

* second stage
xms    out   out1 vss vss sky130_fd_pr__nfet_01v8 w=1   l=2  ad=0.29 as=0.29 pd=2.58   ps=2.58   $ same current density as the load, so no systematic offset
xmsp   out   vbp vdd  vdd sky130_fd_pr__pfet_01v8 w=2   l=4  ad=0.58 as=0.58 pd=4.58   ps=4.58   $ pmos unit, 5 nA pull-up

* hysteresis
* The hysteresis current comes from a 1:5 PMOS mirror fed by an NMOS unit
* on the bias line, a fraction of a nanoampere. The stack of three w=2 l=20
* units at vbp that it replaces gave about a third more current (33.6 mV of
* hysteresis at (8,5) high and tt in the fresh-clone CI run of 6ade064,
* against 25.2 mV in that of 7231834, extracted core), but its two inner nodes made every DC operating
* point of the detector take a third more Newton iterations (design
* failures, note 37). All mirror devices are w=1 l=20, as in the blank timer.
xmhn   hg    vbn vss  vss sky130_fd_pr__nfet_01v8 w=1   l=20 ad=0.29 as=0.29 pd=2.58   ps=2.58   $ feeds the diode from the bias line
xmhg   hg    hg  vdd  vdd sky130_fd_pr__pfet_01v8 w=1   l=20 ad=0.29 as=0.29 pd=2.58   ps=2.58 m=5 $ mirror diode, five units
xmh1   hys   hg  vdd  vdd sky130_fd_pr__pfet_01v8 w=1   l=20 ad=0.29 as=0.29 pd=2.58   ps=2.58   $ one unit, a fifth of the sink
xmhd   dio   outb hys vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42   ps=1.42   $ steers into the diode while out is high
xmho   out1  out  hys vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42   ps=1.42   $ steers into out1 while out is low
xmbn   outb  out vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42   ps=1.42   $ long to cut crossover current
xmbp   outb  out vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42   ps=1.42   $ long to cut crossover current

.ends
