# Cascode gate levels were pumped by the drivers

The cascode gate drivers discharge each gate into vcp and charge each sink gate from vcn. With 2 pF of decoupling and 40 uA diode branches, vcp rose by 80 mV and vcn fell by 140 mV over a window at tt, the sink cascode dropped out of saturation, and the two capacitors drifted upward together by more than 200 mV.

A smaller effect remained after the levels were held. A channel 2 pulse follows the channel 1 pulse by one slot, so it meets the rail disturbance of that pulse while channel 1 meets an older one. With 4 pF this alone gave Cs_a - Cs_b = -27 mV at zero skew. With a very large decoupling (60 pF, trial only) it fell to -5 mV, the residual of the pump itself.

We now decouple each level with forty 10 um by 10 um MOS capacitors (about 40 pF) and carry 50 uA in each branch. With these, every pulse step in a tt window lies within 1 mV of the same run with ideal levels.
