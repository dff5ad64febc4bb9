Start-up overshoot of VB and VCM
================================

In the first chain runs with the transistor reference, ENV and THR started
near 0.8 V after enable and the threshold needed about 1.8 ms to reach its
idle level, so DOUT missed the first frame at 3 mV. The reference's start-up
kick pulls PG towards VSS for about a microsecond, and the PRE boost gate PB,
left floating in power-down, started near VSS. Together they lifted VB and
VCM to 1.75 V, the PRE switches passed that to the coupling nodes, and the
followers charged their hold capacitors, ENV and THR to the peak. The
detector and threshold nodes also floated in power-down.

hw_ref now holds VB and VCM at VSS for 12 to 23 us after its loop starts (a
2 pF timer discharged by one NB unit, doc/hw_ref.rst), holds PB at VDD in power-down, uses a
0.42/8 injector, and decouples VB and VCM with 2 pF each. hw_det and
hw_slicer clamp their hold, ENV and THR nodes to VSS while NB is at VSS. With these changes the startup bench at tt
(schematic) gives t_settle_us = 72.7 and t_ready_us = 108.7.
