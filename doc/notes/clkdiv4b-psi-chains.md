# psi fell under the next mckd rise at the slow corners

psi_n must fall at least 40 ps after the mckd fall that closes Q_n and at least 40 ps before the next mckd rise (Budgets in the architecture document). In clkdiv4_b every psi, fck and fckq comes from a master output through a copy of mckd_delay and a few inverters, so it follows the mckd path over the corners.

The first cut ended each replica chain in a 0.3/0.6 um inverter of 0.3 um length, as the earlier divider did, and took psi1 and psi4 from an inverted copy of the psi2 and psi3 chains. In the clkdiv4_b testbench (schematic, commit 874895b) psi fell too late at the slow corners, with margins before the next mckd rise down to -10.6 ps at ss_hot and -17.8 ps at ss_cold. The long-channel stage drove three inverters and slowed down more over the corners than the mckd path does.

Shortening that stage alone moved psi2 and psi3 earlier but left psi1 and psi4 late at ss_cold, because they fell on the opposite edge of the same chain, about 100 ps later than psi2 and psi3 at that corner.

Each master output now has its own chain, so every psi falls on a rising master output through the same devices, and the four falls lie within 14 ps of each other at every corner. Two small inverters ahead of each psi buffer, the first of them 0.3 um long, move the falls later. Small gates alone moved them by about 10 ps at ff_cold and 60 ps at ss_cold, which left 2.0 ps at ff_cold (commit 17afa99). The long first stage spreads less over the corners. fck and fckq have their own chains, ending in a 0.3 um stage and three small inverters ahead of their buffers. The clkdiv4_b testbench gives these least margins, each against its 40 ps (schematic, commit 338eb0b):

| Corner | psi after the closing mckd fall, ps | psi before the next mckd rise, ps | fck after the mckd fall of slot 4, ps | fck before the next mckd rise, ps |
|---|---|---|---|---|
| tt | 57.7 | 187.6 | 56.3 | 192.3 |
| ss_hot | 201.3 | 76.9 | 198.1 | 91.9 |
| ss_cold | 212.1 | 55.7 | 199.1 | 73.6 |
| ff_cold | 18.5 | 218.0 | 17.3 | 222.9 |

fck is timed against the mckd fall at the pulse gate input. The pulse gate's output falls 105 ps (ff_cold) to 251 ps (ss_hot) later than that, because mckd arrives there with a slow edge, so fck rises up to 64 ps (tt) before Q_4 has ended at the gate output.
