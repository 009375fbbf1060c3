# Engine bits reversed in d_cosim

The first whole-macro trim run showed no activity at all: pd never fell, the codes of channels 2 to 4 sat at 0, 2 and 17, and int1 was high from the start. Those are the engine's reset values with every bit of its input and output vectors read back to front.

d_cosim with Icarus hands the first node of an instance's node list to the most significant bit of the Verilog vector, not to bit 0. A two-bit check deck had passed only because both of its vectors were reversed, so the swap cancelled.

The trim bench now writes both node lists from the most significant bit down, and the comment beside the instance says why.
