# The comparator took two frames to decide

The first StrongARM had a pmos input pair. With the capacitors near 0.6 V its pair had little gate drive, and at tt the outputs needed about 2 ns after the strobe to separate. At ss_cold with 1.08 V the pair would be nearly off. The strobe also pulled the internal nodes below ground and kicked both capacitors by about 75 mV before the outputs had moved.

The comparator now has an nmos input pair (8 um by 1.5 um) and outputs precharged high. It decides within about 0.6 ns at tt.
