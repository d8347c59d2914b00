Amplitude 10% low once the buffers loaded the ring
==================================================

With the detector's source resistors at 15 kohm the ring held 197 mV of differential peak alone,
but only 172 to 181 mV with the six phase buffers, the bias cell and the lane loads attached. The
loop regulates the rectified mean, and the loaded waveform carries more of it for the same peak.
The source and replica resistors were first raised to 16.5 kohm, which scales the detector's gain
against the fixed 10 uA target by the same ratio. They went back to 15 kohm when the band capacitors
and varactors became slvt devices and the loaded amplitude was read again, and 15 kohm is what the
netlist holds.
