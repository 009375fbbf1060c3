# Unequal master loads skewed the /A and /B phases

The psi replicas tap mA and mB through small inverters. In the first cut only those two taps drove a dcde input and the taps on /mA and /mB were unloaded. The divider error was 0.65 ps at ss_cold and 0.63 ps at ss_hot (clkdiv4 testbench, schematic), with ph3 and ph4 late against ph1 and ph2. The slave x node charges from the master output through the pass gate, and the two master outputs no longer looked alike.

The /mA and /mB taps now drive a dummy inverter of the dcde input size. The divider error is 0.11 ps at ss_cold and 0.12 ps at ss_hot.
