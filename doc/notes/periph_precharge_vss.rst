Precharge: release compensation needs VSS
=========================================

Symptom
   With the precharge ports PCH_N BL BLB VDD there is no way to drive a compensation device on the
   opposite phase of PCH_N. Without one, the released bitlines settle 57 mV above VDD at ff, 85 C,
   1.98 V, where the idle stress limit equals VDD.

Cause
   Every passive coupling from a rising PCH_N lifts the bitline, so only a device whose gate falls
   as the precharge PMOS turn off can take charge back. That gate needs an inverter, and an
   inverter needs a ground.

Fix
   ``enabis_precharge`` has VSS as a fifth port, after VDD. Inside it a small inverter pair buffers
   PCH_N, the second inverter has a weak pull-up so the precharge gate rises slowly, and a third
   inverter with a high trip point drives two 1.00/0.15 PMOS dummies (source and drain on the
   bitline) once the precharge devices are off. The macro netlist and every bench that places the
   precharge must connect the fifth port to VSS.

The run
   Scratch transient of the precharge alone with 22 fF on each bitline, one line starting at 0 V,
   PCH_N from a kit buf_4 loaded with 30 fF. Released lines settled at these offsets from VDD:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Supply
        - No dummy
        - Dummy 0.42 um
        - Dummy 1.00 um
      * - tt, 27 C
        - 1.80 V
        - +49.0 mV
        - +19.3 mV
        - -17.6 mV
      * - ss, 0 C
        - 1.30 V
        - +28.4 mV
        - +12.9 mV
        - -6.3 mV
      * - ff, 85 C
        - 1.98 V
        - +56.9 mV
        - +22.6 mV
        - -23.3 mV
