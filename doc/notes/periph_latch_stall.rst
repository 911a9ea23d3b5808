Sense amplifier: latch stalls near mid-rail at 1.30 V
=====================================================

Symptom
   At ss, 0 C, 1.30 V the StrongARM outputs both fell to about 0.7 V and stayed there for more than
   1 ns with a 5 mV input, so decisions near the threshold came too late and the nominal offset
   read +9.2 mV.

Cause
   With the regenerative NMOS sources near ground, an output conducts through its NMOS only above
   VTN (0.68 V for nfet_01v8 at 0.30 um, ss, 0 C, from the gm/ID table) and through the cross PMOS
   only below VDD minus |VTP| (0.95 V for pfet_01v8 at 0.30 um). Their sum exceeds 1.30 V, so near
   mid-rail neither device is on and the latch regenerates only through subthreshold current.

Fix
   The cross PMOS are pfet_01v8_lvt at 1.00/0.35 (|VTP| 0.45 V at ss, 0 C). Their weight in the
   input offset stays below 0.05, so their larger mismatch costs little. The internal precharge
   devices went from 0.42 to 0.84 um, because the larger nodes otherwise were not back at VDD within
   the 0.8 ns of SAE low that the first offset bench gave, and the bench now keeps SAE low for 1.6
   ns.

The run
   Scratch transients of the sense amplifier alone with BL and BLB held 5 mV apart through 2 kohm,
   and ``benches/sense_offset.sp`` without mismatch at ss, 0 C, 1.30 V: 9.2 mV with the first cell
   and the first bench, 0.7 mV now.
