* Flop and timing pass gate of the chopped detector

* static master-slave flop on the rising clock edge, cleared to 0 by clrb low
* The clock pair comes from a shared gate in chop_retime, which holds clkb low
* (slave open) while pd is high, so a cleared flop stays cleared.
.subckt chop_dffr d clkb clki clrb q vdd vss

* master, open while the clock is low
Xtm d a clkb clki vdd vss det_tg wn=1u wp=1u
Xnm a clrb b vdd vss det_nand2 wn=1.5u wp=1u
Xim b af vdd vss det_inv wn=0.3u wp=0.3u l=0.2u
Xtmf af a clki clkb vdd vss det_tg wn=0.3u wp=0.3u

* slave, open while the clock is high
Xts b c clki clkb vdd vss det_tg wn=1u wp=2u
Xis c q vdd vss det_inv wn=1u wp=2u
Xik q cf vdd vss det_inv wn=0.3u wp=0.3u l=0.2u
Xtsf cf c clkb clki vdd vss det_tg wn=0.3u wp=0.3u
.ends chop_dffr

* pass gate on a timing edge, pmos at 0.2 um for its length mismatch
* Two fingers with b as the shared drain halve the junction on b.
.subckt chop_tg_timing a b en enb vdd vss
XMN b en a vss sg13_lv_nmos w=4u l=0.13u ng=2
XMP b enb a vdd sg13_lv_pmos w=8u l=0.2u ng=2
.ends chop_tg_timing
