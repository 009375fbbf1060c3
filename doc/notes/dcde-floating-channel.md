# DCDE units with a floating channel

The second bank tied each capacitor's gate to the bank and returned its channel to vss through an NMOS switch. When a unit was not selected its channel floated. The step came out at 2.58 ps at ss_hot and 3.68 ps at ss_cold (exploratory runs on the schematic), so the two slow corners differed by a factor of 1.43, while the budget needs both between 1.07 and 1.3 ps.

The likely cause is that an unselected unit still inverts into the small capacitance of its floating channel node, and how much charge it takes depends on where that node has settled, which moves with temperature.

Each unit's switch is now an inverter that holds the channel at vdd when the unit is not selected, so the unit cannot invert. The same exploratory runs then gave 2.01 ps at ss_hot and 1.98 ps at ss_cold, and the sizes were scaled from there.
