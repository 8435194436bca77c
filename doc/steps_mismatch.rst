Step mismatch record
====================

The smallest VFVS step sat closest to its limit at ff_hot and -40 C before
the subtractor became a self-cascode, so ``make steps-mismatch`` runs 30
fixed-seed mismatch samples of the fvs_steps bench there, on the schematic
core. The run below was stopped after eight samples, to leave the machine
to the CI run, so the record is not complete.

.. list-table::
   :header-rows: 1

   * - Run
     - Smallest step
     - Largest step
     - Largest VFVS error
   * - nominal
     - 6.181 mV
     - 6.317 mV
     - 1.067 mV
   * - sample 1
     - 5.758 mV
     - 6.932 mV
     - 1.336 mV
   * - sample 2
     - 5.609 mV
     - 6.605 mV
     - 1.416 mV
   * - sample 3
     - 5.777 mV
     - 6.645 mV
     - 0.950 mV
   * - sample 4
     - 5.775 mV
     - 6.748 mV
     - 1.527 mV
   * - sample 5
     - 5.672 mV
     - 7.010 mV
     - 1.271 mV
   * - sample 6
     - 5.563 mV
     - 7.027 mV
     - 1.372 mV
   * - sample 7
     - 5.774 mV
     - 6.525 mV
     - 1.137 mV
   * - sample 8
     - 5.533 mV
     - 6.754 mV
     - 1.084 mV

Every step of the eight samples lies between 5.53 and 7.03 mV, against the
specification's 3.125 to 9.375 mV. The first review's run of the earlier
subtractor had 3 of 28 samples below 3.125 mV at this corner.
