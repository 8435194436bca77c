* ----------------------------------------------------------------------------
* fixture.sp    Source impedances and VOUT load around the detector
* ----------------------------------------------------------------------------
* The bench owns every source. VBAT and VREF arrive through 10 kOhm, the code
* pins through 1 kOhm, and VOUT drives a kit inverter on its own supply so
* that the VDD source carries the detector's current alone.

.subckt fixture vdd vbat_source vref_source ibias code_i0 code_i1 code_i2
+ code_j0 code_j1 code_j2 code_rng vout vdd_load

* source impedances
rvbat vbat_source vbat 10k
rvref vref_source vref 10k
ri0 code_i0 i0 1k
ri1 code_i1 i1 1k
ri2 code_i2 i2 1k
rj0 code_j0 j0 1k
rj1 code_j1 j1 1k
rj2 code_j2 j2 1k
rrng code_rng rng 1k
cpins_i0 i0 0 20f
cpins_i1 i1 0 20f
cpins_i2 i2 0 20f
cpins_j0 j0 0 20f
cpins_j1 j1 0 20f
cpins_j2 j2 0 20f
cpins_rng rng 0 20f

* detector
xdut vdd 0 vbat vref ibias i0 i1 i2 j0 j1 j2 rng vout chitre

* VOUT load
xload vout 0 0 vdd_load vdd_load load_out sky130_fd_sc_hd__inv_1
cload vout 0 50f
.ends fixture
