# Divider masters settled just before the slave edge

With the master pass gates clocked by clk and clkb, the master opened two gate delays after MCK fell. At ss_cold the master B output crossed 50 % only 35 ps before clk rose again and reached 95 % 21 ps after it (clkdiv4 testbench, schematic), so the slave sampled an edge that was still moving.

The master NMOS pass devices now take mck_b, the clock gate output, which is one stage ahead of clk and two ahead of clkb. In the final divider at ss_cold the mA output crosses 50 % 114 ps and 95 % 69 ps before the slave edge. The masters close earlier at the rising edge too, so hold only improves.
