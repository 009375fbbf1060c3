# Route skew at the slow corners

The route skew is set at tt through the cmim area. The DCDE range was budgeted on the assumption that a -8 ps route becomes -11.8 ps at ss_hot, as a pure rsil and cmim RC would. The route testbench gives -13.2 ps at ss_hot, -11.3 ps at ss_cold and -4.8 ps at ff_cold (dcde at code 16, schematic).

Part of the skew is the phase_driver's output resistance and the way the first gate-driver inverter answers a slower edge, and both scale like transistors. A wire of 830 ohm instead of 210 ohm only moved the ss_hot scaling from about 1.70 to 1.65.

The DCDE still covers it. At ss_hot the range up from code 16 is 18.1 ps against 13.2 + 3 + 1.2 = 17.4 ps needed, so the margin is 0.7 ps.
