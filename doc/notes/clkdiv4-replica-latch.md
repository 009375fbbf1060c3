# mckd replica latch ran ahead of the slaves

An early mckd replica had an output inverter on rep only. Its rep node rose 3 ps before a slave x node at tt and 17 ps before it at ss_cold (clkdiv4 testbench, schematic). Without the inverter load rep_b fell faster, the keeper flipped sooner and pulled rep up early. Giving each pass gate its own source inverter alone did not change this.

Both replica nodes now carry an output inverter with the junctions of a master pass gate, as a slave output does, and the separate source inverters stay so that each replica input looks like a master output. The replica node now rises within 3 ps of a slave x node at tt, ss_cold and ff_cold.
