# psi fell under the next mckd rise at the slow corners

psi_n must fall at least 40 ps after the mckd fall that closes Q_n and at least 40 ps before the next mckd rise. In clkdiv4_b every psi, fck and fckq comes from a master output through a copy of mckd_delay and a few inverters, so it follows the mckd path over the corners.

The first cut ended each replica chain in a 0.3/0.6 um inverter of 0.3 um length, as the earlier divider did, and took psi1 and psi4 from an inverted copy of the psi2 and psi3 chains. In the clkdiv4_b testbench (schematic, commit 874895b) the least margin before the next mckd rise was -10.6 ps at ss_hot and -17.8 ps at ss_cold. The long-channel stage slows down more over the corners than the mckd path does.

With that stage at 0.13 um (commit 219da2d plus the change of the next commit) psi2 and psi3 fell only 3.3 and -1.9 ps past their 40 ps at ff_cold, while psi1 and psi4 still missed at ss_cold by 38 ps less than psi2 and psi3 did. psi1 and psi4 fell on the opposite edge of the same chain, which is about 100 ps slower at ss_cold.

Each master output now has its own chain, so every psi falls on a rising master output through the same devices. The last stage is 0.23 um long, which puts the falls near the middle of the mckd low time at every corner. fck and fckq have their own chains with a 0.13 um stage, because fck must also rise before the next mckd rise behind its buffer for nine flop inputs.
