# The mckd delay element is fast at the slow corners

mckd passes a dcde at code 16 that toggles at 1.6 GHz, while a channel dcde toggles at 400 MHz. The bank does not fully recover in half an MCK period at ss, so the replica dcde starts each rising edge from a lower bank voltage and is faster. Driven with ideal 40 ps edges at 50 % duty, the 1.6 GHz rising delay was shorter than the 400 MHz one by 4.2 ps at tt, 1.0 ps at ff_cold, 15.9 ps at ss_cold and 17.8 ps at ss_hot (standalone run, schematic).

In the divider the slope of the dcde input adds to this. With 0.6 um phase buffers mckd rose 52 ps before the channel 1 driver output at ss_cold and 53 ps at ss_hot. With 1.2 um buffers on the phases and on the replica the error is 34 ps at ss_cold and 37 ps at ss_hot, and within 1.5 ps at tt and ff_cold (clkdiv4 testbench, schematic).

This is still open. The error adds to the latency that the pulse gates see at ss, on top of the route latency in the phase latency note. It needs a dcde bank that recovers within about 200 ps at ss, or a replica that runs its delay element at the channel rate.
