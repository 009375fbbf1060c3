# The channel 1 pass gate widened its pulse less

With the two pulse paths built alike, a tt run that sent one pulse down each path from the same capacitor voltage still gave the channel 2 path about 1 % more charge than the channel 1 path. The pulse gate outputs matched within 0.01 ps, but after the select the channel 2 pulse was 0.9 ps wider. The pass gate enables of channel 1 came from two minimum inverters, while those of channel 2 came from a NAND and an inverter of other sizes. The pulse kicks the enable nodes through the pass gate capacitance, and the weaker driver let its pass gate close earlier.

Every channel now has the same NAND and inverter driving its enables, with one NAND input tied high for channel 1, and the pump input clamps have their own inverters. The width difference after the select fell to 0.13 ps, and the charge difference between the paths to about 0.2 %.
