# Clock gate duty cycle and the mckd high time

The delay element in the mckd path runs at 1.6 GHz and its output high time grows faster than its input high time at the slow corners. A standalone run at ss_cold gave 422 ps out for 374 ps in, against 238 ps out for 254 ps in. Any duty error of the divider clock is therefore amplified in mckd.

With a 0.6 um pull-up in the clock gate, mck_b rose slowly, clk stayed high for 341 ps at tt and 359 ps at ss_cold, and mckd for 332 ps and 399 ps. A 1.5 um pull-up overshot to 290 ps and 275 ps for clk. A variant with two-stage phase buffers, which moved the matched edge onto the pass-gate NMOS, stretched the mckd high time to 371 ps at tt, and at ss_cold mckd stopped toggling. We kept one-stage buffers and a 0.8 um pull-up, which gives an mckd high time of 295 to 307 ps at all four corners (clkdiv4 testbench, schematic).
