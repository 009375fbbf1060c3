* Logic primitives for the skew detector

.subckt det_inv in out vdd vss wn=0.5u wp=1u l=0.13u
XMP out in vdd vdd sg13_lv_pmos w={wp} l={l} ng=1
XMN out in vss vss sg13_lv_nmos w={wn} l={l} ng=1
.ends det_inv

.subckt det_tg a b en enb vdd vss wn=1u wp=2u
XMN a en b vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMP a enb b vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends det_tg

.subckt det_nand2 a b out vdd vss wn=1u wp=1u
XMPA out a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XMPB out b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XMNA out a mid vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMNB mid b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends det_nand2

.subckt det_nor2 a b out vdd vss wn=0.5u wp=2u
XMPA mid a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XMPB out b mid vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XMNA out a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMNB out b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends det_nor2

.subckt det_nor3 a b c out vdd vss wn=0.5u wp=3u
XMPA m1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XMPB m2 b m1 vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XMPC out c m2 vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XMNA out a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMNB out b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMNC out c vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends det_nor3

* static master-slave flop on the rising clock edge, cleared to 0 by clr
.subckt det_dffr d clk clr q vdd vss
Xck1 clk clkb vdd vss det_inv wn=1u wp=2u
Xck2 clkb clki vdd vss det_inv wn=1u wp=2u

* master, open while clk is low
Xtm d a clkb clki vdd vss det_tg wn=1u wp=1u
Xnm a clr b vdd vss det_nor2 wn=1.5u wp=6u
Xim b af vdd vss det_inv wn=0.3u wp=0.3u l=0.2u
Xtmf af a clki clkb vdd vss det_tg wn=0.3u wp=0.3u

* slave, open while clk is high
Xts b c clki clkb vdd vss det_tg wn=2u wp=2u
Xns c clr q vdd vss det_nor2 wn=1u wp=4u
Xis q cf vdd vss det_inv wn=0.3u wp=0.3u l=0.2u
Xtsf cf c clkb clki vdd vss det_tg wn=0.3u wp=0.3u
.ends det_dffr
