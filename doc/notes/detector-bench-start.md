# The offset bench started with its latches at mid-rail

The DC operating point of the offset bench left the retiming flops of the detector between their states. Until the first fck edge the select was half on, the steering drivers conducted, and vcm rose by 60 mV. The capacitors were then reset to a vcm that was still settling, and the window ran about 60 mV above the level the pump was biased for.

The bench now sets initial conditions on the slave node of each retiming flop and on the SR latch, as a power-down would leave them. vcm stays within 1 mV through the reset frames.
